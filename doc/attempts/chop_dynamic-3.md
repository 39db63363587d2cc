# chop_dynamic, attempt 3

## Change

On top of attempt 2 (input pair 16u/0.5u), the CH and CHB columns of layout/ota.py move from inside
the cell (x = -9.2 and +9.2 um, beside the P-side and N-side signal columns) to the two sides, the
first column outside the rows on each side. No circuit change.

Reason, from the extracted netlist of attempt 2: a column inside crossed the tracks of its own side's
chopped nodes only (CH the gatep and foldp tracks over the input chopper and fold sink row, CHB the
gaten and foldn ones). At a chop edge CH and CHB move the opposite way, so the chopped nodes take a
charge whose sign turns with the chop. In the chopped domain that does not average out. The
unchopped measure is (C(CH,p) - C(CHB,p)) - (C(CH,n) - C(CHB,n)):

| nodes | inner columns (attempt 2) | side columns |
|---|---|---|
| gatep/gaten | 0.079 fF | -0.001 fF |
| foldp/foldn | 0.304 fF | 0.061 fF |
| firstp/firstn | 0.050 fF | -0.003 fF |

At the gates, 0.079 fF x 1.2 V = 0.095 fC an edge is about 9.5 uV at 100 uV a fC. The fold nodes'
charge is divided by gm1 and comes to about 1 uV. The cell grows from 70.4 to 71.6 um wide.

## Runs and figures

Tree: scratch tree of commit 102930b with the changes of attempts 2 and 3 (ip/ota.spice,
layout/ota.py, doc/ota_layout.md), `make layout`, then:

- `signoff sim signoff/khulomb.toml chop_dynamic --corner tt --samples 3 -j 2`: mean + 3 sigma =
  24.1 uV against +/-15 uV (samples 15.60, 7.61 and 7.66 uV, mean 10.29, sigma 4.6), down from 29.6
  (attempt 2) and 42.8 uV (CI on 40ef7ea). Unmet.
- `signoff run signoff/ota.toml -j 1`: SIGNOFF PASS (DRC, LVS, ota_alone gain 81.7 / 83.5 / 78.6 dB at
  tt / ss_cold / ff_hot, the planted top-plate fault caught).
- `signoff sim signoff/khulomb.toml ota_ac` and `cmfb_ac` at tt, ss_cold and ff_hot, all met: phase
  margin 97.0 / 95.9 / 91.5 deg (CH phase), 95.3 / 94.2 / 89.8 deg with chsel altered to 0 by hand;
  CMFB 81.0 / 81.9 / 77.7 deg; pair Vsd 331.6 / 399.0 / 250.5 mV; margin 86.7 / 80.7 / 68.5 mV.
  `signoff sim crossings/crossings.toml ota_ac --corner sf_hot`: pair Vsd 206.0 mV, phase margin
  94.5 deg.
- `signoff sim signoff/khulomb.toml offset --corner tt`: -6.78 mV (mean - 3 sigma of 30 samples)
  against +/-9 mV, met; it was 4.9 mV with the 32u/1u pair.
- chop_edges at tt on the tree of attempt 2 (retime unchanged, no OTA in the bench): 11.1 ps, met.

Not run: the count rows, chop_offset, offset_extremes, the model rows and the other crossings with
the new pair.

Ideal CH and CHB (two pulse sources on the retime's edge, 40 ps edges, no skew, schematic OTA of
102930b, no mismatch): 17.22 uV against 17.35 uV with the retime's CH and CHB. Their timing plays no
part.

## What remains

- The gates' recharge of attempt 2, 2 Cg times the summing node's ramp-driving voltage at each chop
  edge. It is 6.6 uV on the schematic without mismatch and grows with the extracted gate wiring
  (about 14 fF a gate). It scales with Cg Cc / gm1, and with the bit before each chop edge: in this
  bench, as at a zero input, every chop edge meets the same bit.
- The mismatch spread, sigma 4.6 uV over the 3 samples. In the seed-1 draw on the schematic, the
  output chopper's switches carry about 2.9 uV and the input chopper's about 1.6 uV.
- The extracted samples stay 4.5 uV (seed 1) above the schematic ones.

To meet 15 uV at 3 samples, sigma must fall under about 3 uV and the mean must fall too. The phase
margin is now above 89 deg at every corner that was run. That leaves room to make the output
chopper's switches smaller (their charge mismatch lands unchopped, divided by gm1). The recharge
would need the gates pre-set before each swap, or chop edges that do not all meet one bit. The
second is a controller change. A make-before-break overlap of CH and CHB was considered and not
tried: for its length it joins the summing nodes through two switches, and that charge
(2 x 0.3 mV x 0.4 ns / 1 kOhm, 0.2 fC) is larger than the one it would save.

## With the front end's w=2u units

On the tree of commit 90ae271 (front-end rppd units at w=2u) with the changes of attempts 2 and 3,
`signoff sim signoff/khulomb.toml chop_dynamic --corner tt --samples 3 -j 3`, extracted OTA:
sample 1 stopped at 6.12 us in the run with CH held (timestep too small at node refp). The deck now
caps the step at 5 ns instead of the 1 ns that its step of 1n set; with it the three samples read
15.53, 7.97 and 7.79 uV, mean + 3 sigma = 23.7 uV against +/-15 uV. Unmet; this is the best figure.
Samples 2 and 3 with the 1 ns cap read 7.54 and 7.66 uV (the cap moves them by 0.44 and 0.13 uV).

## Afterwards: every leaf extracted

With every leaf drawn and extracted (signoff/khulomb.toml gives each its layout), the CI run of d608ce5
on a clean clone read chop_dynamic at mean + 3 sigma = 13.44 uV (samples 9.02, 5.54 and 8.63 uV, mean
7.73 uV, 3 samples at tt), inside the 15 uV budget, where the same bench with only the OTA extracted
read 23.7 uV (15.5, 8.0 and 7.8 uV). No change was made to the chopper for it: the drawn retime,
comparator, dac, bias and front end replaced their schematics and estimated loads, and the row's
pending entry left signoff/pending. Which of their parasitics moved the first sample from 15.5 to
9.0 uV was not isolated.
