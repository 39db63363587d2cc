# chop_offset, attempt 2

Changed: the front end's Rin and Rref rppd units widened from w=1u to w=2u at the same resistance a
unit: l=386.6u in place of 194.3u, and the last Rref unit a side l=378.8u in place of 190.4u
(ip/modulator.spice, frontend). Rin stays 200 kOhm and Rref 2 Rin - 1 kOhm; the OTA, the dac and the
bench are as before.

Sizing: the kit's rppd model (r3_cmc with its mismatch switch on) varies each unit by
smm_rsh/sqrt(w l) in sheet resistance (1.5 %um), smm_w/sqrt(l) in width and smm_l/sqrt(w) in length
(0.01 um^1.5 each). A unit's relative sigma is then 0.129 % at w=1u l=194.3u (0.108 % sheet, 0.072 %
width, 0.005 % length) and 0.060 % at w=2u l=386.6u (0.054 %, 0.025 %, 0.002 %). With the summing
nodes at (2 x 25 mV + 0.15 V)/3 = 66.7 mV, the ratio error of Rin acts on 41.7 mV (summing node less
the input's common mode) and that of Rref on 83.3 mV times Rin/Rref = 41.7 mV, so the residue's
sigma from the resistors is 41.7 mV x sqrt(2) x sigma_unit x sqrt(1/4 + 1/8): 46.7 uV at w=1u, 21.5
uV at w=2u. A unit's length came from a one-resistor ngspice deck at res_typ (ngspice-only, in the
scratch run folder, not committed): 49.989 kOhm at w=1u l=194.3u, 49.993 kOhm at w=2u l=386.6u;
48.987 and 48.985 kOhm for the last Rref unit. A unit's body capacitance to its bulk (same deck, ac
at 1 MHz) grows from 27.4 fF to 89.2 fF, 0.71 pF for Rref's eight units a side.

Run: on the tree of commit 102930b (git archive) with the change above uncommitted and build/layout
copied from the project's build (extracted OTA): `signoff sim signoff/khulomb.toml chop_offset
--corner tt --samples 30 -j 2`. The same command on the unchanged tree gave -163.66 uV, the CI
figure of 40ef7ea.

Figure: mean - 3 sigma = -85.1 uV against +/-100 uV (mean -5.0 uV, sigma 26.7 uV, samples from -71.3
to +30.9 uV). Met.

Also run on the same tree, extracted OTA, at tt unless named:
- frontend_null (the full_scale row), no mismatch, at tt, ss_cold and ff_hot: 150.27, 150.18 and
  150.28 mV against 150.0 to 150.5 mV, as in the CI run on 40ef7ea (150.26 mV at tt, 150.18 to
  150.28 mV over the corners).
- chop_dynamic, 3 samples: mean + 3 sigma = 41.4 uV (samples 32.4, 23.2 and 26.2 uV, mean 27.3 uV)
  against 42.8 uV (22.6, 26.0 and 32.9 uV, mean 27.2 uV) in the CI run on 40ef7ea, whose circuit is
  that of 102930b: the larger units' capacitance did not move it. The row stays unmet, as before.
- count_p135: count 122, error +0.40 counts, as in the CI run on 40ef7ea. Its first try ran past the
  bench's 20 minutes beside chop_dynamic on a loaded machine; the scratch tree's configuration was
  given patience = 2 and it took 20.7 minutes.
- offset (and offset_extremes), 30 samples at tt, ss_cold and ff_hot: 4.53 mV at ff_hot, the worst,
  against 9 mV (4.54 mV in the CI run on 40ef7ea).
- model (python from the project's venv): inl 13.7 ppm, inl_offset 13.9 ppm, noise_stretch 5.25 ppm,
  against 13.3, 12.2 and 5.2 ppm at tt in the CI run on 40ef7ea; all within their limits.
Not run for this change: the other corners of the count rows, count_m135, count_p40, the power-up
benches, model_agree, chop_edges and the crossings.

Reading: the resistor part fell as the model says. Fitting the 30 samples of w=1u, 2u and 3u
(attempt 3) as a common part plus the resistors' part scaled by the model's ratios gives 47.9 uV
sigma for the resistors at w=1u (46.7 uV from the model) and 10.3 uV sigma, mean -1.4 uV, for the
rest (the OTA and the dac's gates); at w=2u the resistors still give about 22 uV of the 26.7 uV.
