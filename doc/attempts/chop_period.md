# The chop half-period h, chosen with the loop model

All INL and swing figures here are from the model (model/loop.py with the chop-edge term
a y[n-1], a = h e / FS), not from transistors. e is from the schematic-and-extracted transistors.

## What was run

- e: bench chop_dynamic at h = 4 without mismatch, every leaf extracted, on the tree of commit
  3d4b92b (`signoff sim signoff/khulomb.toml chop_dynamic --corner C --samples 0`, the post run again
  by hand with the venv's python): e = +7.55 uV at tt, +9.90 uV at ss_cold, +4.97 uV at ff_hot.
  Static part +1.33, +0.61, +2.70 uV; edge_term_error_uv +0.05, +0.31, -0.22 uV.
- The loop model on one parameter file, tests/cases/model_parameters.txt (a recorded model_agree
  run at tt on the schematic: gain 82.8 dB, eps 1.70e-5, step 23.4 mV), with each corner's e planted
  at h = 4 (so the charge a edge, 4 e / FS, is the same for every h), for h = 4, 8 and 16: the
  chopped INL over 2^18 clocks at the 41-point grid and dense points at every p/q with q <= 2h
  (428, 1472 and 5864 inputs), with no OTA offset and with +9 and -9 mV; the largest |v + c d| over
  2^14 clocks at 41 inputs with 0 and +9 mV. A second pass set eps to 5.9e-5 (the 72 dB the plan
  designs for) in the same file. The corners' own block parameters were not used: the model bench
  was not run at any corner (see below). The script ran from the run folder and is not committed; it
  set figures.CENTRES to ratios(2h) and passed half = h to figures.packet.
- Time on one core: 3 s (h = 4), 8 to 9 s (h = 8) and 33 to 38 s (h = 16) for the three sweeps and
  the swing runs of one e.

## Figures (model)

INL in ppm of 150 mV, worst of the inputs, at 0 / +9 / -9 mV of OTA offset.

| eps | e from | h = 4 | h = 8 | h = 16 |
|---|---|---|---|---|
| 1.70e-5 | none | 13.5 / 10.9 / 11.8 | 14.2 / 12.2 / 12.7 | 14.0 / 13.9 / 15.0 |
| 1.70e-5 | tt, 7.55 uV | 25.6 / 24.9 / 25.0 | 26.0 / 25.5 / 24.9 | 25.9 / 25.0 / 25.2 |
| 1.70e-5 | ss_cold, 9.90 uV | 25.1 / 30.1 / 30.8 | 25.1 / 26.2 / 25.4 | 25.5 / 24.7 / 25.3 |
| 1.70e-5 | ff_hot, 4.97 uV | 27.5 / 25.2 / 20.7 | 25.6 / 25.5 / 25.0 | 21.1 / 20.4 / 21.0 |
| 5.9e-5 | tt | 59.6 / 60.8 / 66.7 | 52.3 / 51.7 / 52.4 | 30.3 / 46.9 / 48.5 |
| 5.9e-5 | ss_cold | 66.0 / 62.0 / 67.1 | 59.2 / 58.6 / 66.7 | 43.4 / 48.1 / 49.8 |
| 5.9e-5 | ff_hot | 57.8 / 53.3 / 52.3 | 45.1 / 36.6 / 38.6 | 29.7 / 41.4 / 41.5 |

Swing, the largest |v + c d| with 0 and +9 mV of offset: 2.85, 2.91 and 3.37 steps at h = 4, 8
and 16, the same for every e; 66.7, 68.2 and 78.9 mV at the file's step of 23.4 mV (tt). The mV at
ss_cold and ff_hot need each corner's step and were not computed. At h = 16 the +/-9 mV worst
points at eps 5.9e-5 sit near full scale (+141 and +150 mV), where the p/q up to 32 crowd.

1/f: the chopped first stage's input noise in the same file is 123 nV/rtHz at 10 kHz, 94.5 at
30 kHz and 87.9 at 62.5 kHz (its floor), so its 1/f corner sits near 10 kHz: f_chop = 250, 125 and
62.5 kHz at h = 4, 8 and 16 all lie above it, h = 16 by about six times.

Dead zones: the dense points cover every p/q with q <= 2h; their widths were not searched here.

## Choice

h = 16. At the file's gain every h keeps the INL near 25 ppm, and only h = 4 goes past 30 ppm (30.8
with ss_cold's e). At eps 5.9e-5 h = 16 is lowest at every e (29.7 to 49.8 ppm, against 36.6 to 67.1
at h = 8 and 52.3 to 67.1 at h = 4), none meeting 30 ppm with offset. The cost is the swing (3.37
steps against 2.85) and a chop 6 times above the 1/f corner instead of 25.

## Not run

The model bench (inl, inl_stretch, inl_offset) and model_agree at any corner with the term, the
chop_dynamic rows at h = 16 (10 samples at tt, 3 at ss_cold and ff_hot, and without mismatch), the
count rows and the flow with the 16-clock chop, the OTA's swing and the comparator's input range at
ff_hot with 9 mV of offset at h = 16. inl_stretch is not shown met at any corner.

## At each corner's own parameters

The model bench then ran at tt, ss_cold and ff_hot (`signoff sim signoff/khulomb.toml model`, every
leaf extracted, in scratch runs of an uncommitted work tree between commits 432a1bc and 37e2c8b whose
chop_dynamic deck chopped every 4 clocks), and the same sweeps ran on each corner's parameter file
with its own e (+7.67, +10.26 and +4.98 uV at 4 clocks) and eps (1.93e-5, 1.10e-5 and 3.70e-5).
INL in ppm of 150 mV at 0 / +9 / -9 mV of OTA offset, model:

| corner | h = 4 | h = 8 | h = 16 |
|---|---|---|---|
| tt | 21.4 / 25.7 / 27.5 | 22.8 / 26.3 / 27.3 | 28.1 / 27.1 / 28.3 |
| ss_cold | 20.9 / 31.6 / 27.2 | 19.8 / 21.6 / 20.8 | 21.9 / 22.1 / 21.7 |
| ff_hot | 44.9 / 44.5 / 37.9 | 34.6 / 35.6 / 35.8 | 26.4 / 29.2 / 29.5 |

Only h = 16 keeps every figure under inl_stretch's 30 ppm; ff_hot, with the least gain (77.7 dB), is
the corner that decides. The swing with 9 mV of OTA offset, the largest |v + c d| over 2^14 clocks at
41 inputs, is 3.38 / 3.49 / 3.28 steps at h = 16 (79.0, 68.0 and 93.7 mV differential at the
corners' steps of 23.37, 19.50 and 28.51 mV), against 3.08 / 3.27 / 2.97 steps at h = 4. At ff_hot
that is +/-47 mV on each OTA output about its 0.59 V common mode and +/-94 mV between the
comparator's inputs; no transistor run was made at that swing. Bench ota_swing later held the
OTA's outputs at +/-115 mV, above these figures at every corner: DC gain 81.6 / 85.1 / 77.2 dB and
least margin out of triode 73.0 / 63.5 / 79.2 mV at tt / ss_cold / ff_hot, the same at either sign
(signoff sim on commit ad0366c, every leaf extracted). The comparator was not run at that swing then;
comparator_tran later decided 1 mV right after +/-115 mV at 0.54 and 0.60 V, with the right polarity,
in at most 4.13 ns at ss_cold (signoff sim on commit c25ed31, every leaf extracted).

These h = 16 figures take e measured at 4 clocks, a = 4 e / FS at each edge. chop_dynamic chopping at
16 clocks later read e = +0.80 uV at tt without mismatch, where 4 e / 16 gives +1.92 uV
(doc/failures.md), so the charge an edge at h = 16 is smaller than the sweep above assumed and
its h = 16 column is pessimistic. The model bench now takes e from chop_dynamic at 16 clocks, and
the final figures are those of the sign-off run.
