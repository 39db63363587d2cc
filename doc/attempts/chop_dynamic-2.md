# chop_dynamic, attempt 2

## Separation

Tree: a scratch tree of commit 102930b (`git archive`), no other change. The bench's deck and cells as
`signoff sim signoff/khulomb.toml chop_dynamic --corner tt --samples 3` writes them were copied and run
by hand with ngspice (its start-up file as signoff writes it), with the OTA as a schematic
(ip/ota.spice in place of the extracted netlist) and measured with measure/chop_dynamic.py. Without
mismatch: the kit's typical libraries in place of the mismatch ones. Ideal switches: ngspice `sw`
elements switching at 0.6 V on CH or CHB, 1 kOhm on for the input chopper, 5 kOhm for each output
transmission gate. For a mismatch draw, the chopper's transistors stay in the netlist on nodes of their
own, so every other device keeps its draw (taking them out changed the OTA's offset in the draw).

| run (schematic OTA, tt) | injection_uv |
|---|---|
| no mismatch, as drawn | 17.35 |
| no mismatch, input chopper ideal | 17.36 |
| no mismatch, output chopper ideal | 16.30 |
| no mismatch, 0.3 pF more on each of the pair's gates (to ground) | 36.31 |
| seed 1, as drawn | 22.68 |
| seed 1, input chopper ideal | 21.10 |

The ideal CH and CHB run (two pulse sources on the retime's edge, 40 ps edges, no skew) was started
later and is reported in attempt 3. In the drawn circuit CH and CHB cross mid-supply within 8 ps of
each other.

Reading: the part without mismatch is not the switches' charge. It grows with the capacitance of the
pair's gates: 0.3 pF more a gate added 19 uV, so about 0.27 pF a gate gives the 17 uV. The summing
nodes carry the OTA's input that drives the integrator's ramp, about Cc/Cint times the DAC's current
over gm1 (0.3 mV), and its sign follows the bit. Each chop edge swaps the gates between the summing
nodes, and the summing nodes recharge them by 2 Cg times that voltage. The sign of that charge follows
the bit before the edge, not the chop, so it does not average out. With the DAC alternating and the
chop every 4 clocks, every chop edge meets the same bit. At 100 uV a fC at the summing node
(Rin / (2 us between chop edges)), 2 x 0.27 pF x 0.3 mV = 0.16 fC makes 16 uV. This is also the bit
pattern of a zero input. The Miller caps went from 0.8 to 1 pF between attempt 1 (13.4 uV) and this
commit (17.35 uV), which is the ratio Cc predicts. In the mismatch draw the input chopper's switches
carry 1.6 of its extra 5.3 uV.

## Change

The input pair goes from 32u/1u to 16u/0.5u (ng=4 each, ip/ota.spice and the size table of
layout/ota.py): a quarter of the gate area at the same W/L and current density (0.62 uA/um, gm/id 17 at
l=0.5u in pmos_tt.csv), so gm1 stays. Its offset sigma rises from 0.64 to 1.3 mV (3.6 mV um over
sqrt(8 um2)); the chop takes it out of the null, and the plain-mode offset row keeps its limit.

## Runs and figures

Schematic, by hand as above: no mismatch 6.56 uV, seed 1 11.10 uV (8.24 uV with the output chopper
ideal). The output chopper's switches carry about 2.9 uV of that draw.

Extracted, `make layout`, then `signoff sim signoff/khulomb.toml chop_dynamic --corner tt --samples 3
-j 2` on the scratch tree of 102930b with this change: mean + 3 sigma = 29.6 uV against +/-15 uV
(samples 21.62, 13.48 and 15.16 uV, mean 16.75, sigma 4.3), down from 42.8 uV. Unmet.

The extracted samples sit about 10 uV above the schematic ones (seed 1: 21.6 extracted, 11.1
schematic; at 102930b 32.9 and 22.7). The extracted netlist shows CH coupling more to gatep and CHB
more to gaten (attempt 3).

Other rows on the same tree, extracted OTA, tt: ota_ac gain 81.7 dB, unity gain 33.4 MHz, phase
margin 97.0 deg, pair Vsd 331.6 mV, margin 86.7 mV (all met); offset 3 sigma of 30 samples -6.78 mV
against +/-9 mV (met; sigma 2.1 mV); chop_edges 11.1 ps (met; retime unchanged).
