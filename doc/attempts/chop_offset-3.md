# chop_offset, attempt 3

Changed: as attempt 2 with the units wider still, w=3u: l=578.8u a unit (49.986 kOhm at res_typ in
the one-resistor deck) and 567.2u for the last Rref unit a side (48.985 kOhm).

Sizing: 0.039 % sigma a unit (0.036 % sheet, 0.014 % width, 0.001 % length), so 13.9 uV sigma of
residue from the resistors by the model, against 21.5 uV at w=2u. Body capacitance 185.6 fF a unit,
1.48 pF for Rref's eight units a side; 1736 um^2 of body a unit, about 83,000 um^2 for the 48 units
against 37,000 um^2 at w=2u and 9,300 um^2 at w=1u (the integrating capacitors are 21,300 um^2).

Run: on the tree of commit 102930b (git archive) with this change uncommitted, extracted OTA:
`signoff sim signoff/khulomb.toml chop_offset --corner tt --samples 30 -j 1`.

Figure: mean - 3 sigma = -62.2 uV against +/-100 uV (mean -3.9 uV, sigma 19.5 uV, samples from -52.3
to +23.8 uV). Met. Nothing else was run on this variant: not full_scale, the counts or chop_dynamic.

Reading: the three widths (-163.7, -85.1 and -62.2 uV on the same 30 seeds) fit a common part plus
the resistors' part scaled by the model's ratios: 47.9 uV sigma for the resistors at w=1u (46.7 uV
by the model) and 10.3 uV sigma, mean -1.4 uV, for the rest (the OTA's residue and the dac's gates),
which no resistor size moves: about 32 uV at 3 sigma, as the 30.8 uV with ideal resistors in attempt
1. The resistors' part falls only as 1/sqrt(area). The common mode does not offer more: the ratio
errors act on the summing node's 67 mV less the input's 25 mV and on the 0.15 V reference mid-level
less it, both fixed by the bench's references and Rin/Rref; pulling the summing node to the best
level, (8 x 25 mV + 0.15 V)/9 = 39 mV, would cut the resistors' part only to 0.82 of it and needs
another element whose own mismatch acts on a larger difference (a resistor to VSS carrying Rref's
0.31 uA of common-mode current acts through Rin on 62.5 mV). w=2u (attempt 2) meets the row with 15
uV to spare and is the one kept; w=3u buys 23 uV more at 2.25 times the area and twice the body
capacitance on Rref, which would need full_scale, the counts and chop_dynamic again.
