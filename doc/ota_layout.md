# OTA layout

![OTA layout](ota_layout.png)

The picture is generated: `make doc/ota_layout.png` renders build/layout/ota.gds through
layout/render.py. `make layout` writes that GDS from layout/ota.py, which places the kit's PCells
(made by KLayout one at a time, cached in build/layout/pcells) and wires them at coordinates the
script computes from its size table. The table repeats the sizes of ip/ota.spice and must be edited
with it; LVS fails when they differ.

The cell is 71.6 um wide and 157.8 um tall (11,298 um2). Seven transistor rows are stacked under one
another, five PMOS rows in one n-well at the top and two NMOS rows below, with the Miller caps and
zero resistors at the foot. The axis of the input pair is the axis of the whole cell, and every
P-side device, track and column has its N-side copy mirrored about it. The two choppers follow the
same rule: each is split into the half that drives the P-side node and the half that drives the
N-side node, and the two halves stand mirrored about the axis.

| row | devices | arrangement |
|---|---|---|
| 1 | xtopp, xtopn; xcmdiode, xcmload; xpcas | top sources ABBAABBA on the axis, CMO diode and load DLLDDLLD beside them |
| 2 | xcaspp, xcaspn | four fingers each, mirrored |
| 3 | xsrcp, xsrcn, xdiode, xmirn, xmirc, xmirr | second-stage sources mirrored, bias copies between them |
| 4 | xinp, xinn | one diffusion, AABBBBAA (ABBA of two-finger units), a dummy at each end |
| 5 | xtail; output chopper, PMOS | ten tail fingers on the axis; beside them xoutpasspp and xoutcrosspp (left), xoutcrosspn and xoutpasspn (right) |
| 6 | output chopper, NMOS; xcasnp, xcasnn, xcsp, xcsn, CMFB pairs, xncas, xvref | chopper halves next to the axis, xoutpassnp and xoutcrossnp (left), xoutcrossnn and xoutpassnn (right); CMFB pairs as one diffusion, sense, reference, reference, sense; xncas and xvref (0.33u/1u each) side by side on one diffusion, sharing their VSS strip |
| 7 | input chopper; xsinkp, xsinkn, xcmtaila, xcmtailb, xnbias, xpcassink | chopper halves next to the fold sinks, xinpass1 and xincross2 (left), xincross1 and xinpass2 (right); fold sinks interdigitated ABBAAB, all 5 um fingers at l = 4 um |

Each chopper half is one diffusion of two fingers whose shared middle strip is the node it drives
on its own side: the pair's gate (gatep, gaten) for the input chopper, the cascodes' drain (firstp,
firstn) for the output chopper. The stage nodes sit on the outer strips, where the Miller caps make
the extra junction capacitance harmless; the cascodes' drains see only the small middle strips,
since their capacitance with the output chopper's resistance is a pole inside the Miller loop. For
the same reason the firstp and firstn columns stand away from the pair's gates (capacitance between
them would be multiplied by the first stage's gain), and in rows 5 and 6 the tracks of the cascodes'
drains do not run beside the stage nodes' tracks. CH and CHB have columns of their own at the two
sides of the cell, outside every row, and reach the three chopper rows only. Inside, next to the signal
path, each of them crossed the tracks of its own side's chopped nodes only (CH the gatep and foldp
tracks, CHB the gaten and foldn ones), so each chop edge put a charge on the chopped nodes that turned
with the chop and did not average out: the pair's gates took 0.08 fF more from CH than from CHB, against
the other gate, and the fold nodes 0.30 fF. From the sides every CH and CHB track crosses both sides'
columns alike: 0.001 fF at the gates, 0.06 fF at the fold nodes and 0.003 fF at the cascode drains in
the extracted netlist, and chop_dynamic fell by 6 to 7.5 uV in each of its 3 samples
(doc/attempts/chop_dynamic-3.md).

Every gate points the same way and is contacted below its active, and source and drain strips are
strapped above it, so each row has its gate tracks under it and its strip tracks over it, in metal2.
The choppers' 0.13 um gates are narrower than a contact's poly enclosure, so each gets a poly pad
under its contact. Metal3 columns join a net's tracks across rows. The nets of the signal path (tail,
the pair's gates, fold, top, cascode drain and stage nodes, outputs and CMO) have columns inside the
cell next to their devices, because their wire capacitance costs phase margin. The other nets'
columns stand at the two sides. Well and substrate ties stand at both ends of every row, so the pair
has one on each side, and run across the cell above, between and below the two blocks. The pair's
dummies have gate, drain and source on the tail, which holds them off, and LVS drops them.

Every port, CH and CHB included, is labelled on metal2 in the top cell, CMO and CMI as separate
nets. The inner nets are labelled too, so benches can probe them on the extracted netlist
(v(xota.tail), v(xota.foldp)).

The zero resistors are 46 um long, longer than the 25.8 um caps beside them, so they set the cell's
height; they are drawn as one strip each, as in ip/ota.spice.

## Two floating nets in the extracted netlist

The extracted netlist holds two nets that no device touches, net_2_n154_78 and net_n3_n154_78, each
tied to ground through 1e15 Ohm, with 8.66 fF each (7.94 fF of it to VSS, 0.36 fF to the Miller
node beside it). They are the bodies of the two zero resistors: Magic extracts each rppd strip as a resistor
between its two heads and gives the capacitance of the poly body to a net of its own, named after the
body's lower-left corner (x = 2 and x = -3 um, the resistors' origins). Their capacitance grows with
the strip's length, 0.173 fF per um: 5.35 fF at the earlier 31 um, 8.66 fF at 46 um. In the circuit
that capacitance sits spread along each 12 kOhm resistor between its Miller node and its output. The
extracted netlist does not lose it: the kit's rppd model, which the extracted netlist keeps for each
resistor, puts its own body capacitance at the two heads, 3.3 fF at each (read from the model card,
no simulation), so the floating nets only duplicate what the model already holds and change no
simulation. Spread along the resistor, rather than at its heads, it would make a pole near
1/(2 pi 12 kOhm 8.7 fF / 2) = 3 GHz, a hundred times the loop's crossover, so leaving it out does
not move the phase margin.

## Checks

### Bias diodes 0.33u/1u (commit 972096e)

xncas and xvref went from 0.2u/0.5u to 0.33u/1u: three times the area for matching, and the cascodes'
length, so the fold drains follow the cascodes' Vgs over the corners (ip/ota.spice gives the reasons).
The cell keeps its size and its rows; only the two fingers of that group changed. `signoff run
signoff/ota.toml` on commit 972096e: SIGNOFF PASS, DRC clean, LVS matching ip/ota.spice, ota_alone's
gain 81.7 dB at tt, 83.9 dB at ss_cold and 78.6 dB at ff_hot (extracted), its planted fault caught by
LVS. ota_alone now starts its servo at the expected null: with the new diodes its operating point at
ss_cold fell back to a transient one from 0 V.

The OTA in its integrator, every leaf extracted (`signoff sim signoff/khulomb.toml ota_ac cmfb_ac`,
commit 972096e, chopper in the CH phase):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC gain (dB) | 81.7 | 85.2 | 77.3 |
| unity-gain frequency (MHz) | 27.6 | 21.8 | 32.2 |
| phase margin (deg) | 92.3 | 91.0 | 87.3 |
| CMFB phase margin (deg) | 79.4 | 80.2 | 76.1 |
| output common mode (V) | 0.559 | 0.555 | 0.592 |
| least Vds - Vdsat (mV), no mismatch | 83.1 | 79.0 | 81.9 |
| least Vds - Vdsat (mV), 10 samples | 75.2 to 94.0 | 9 of 10 ran, see below | 70.9 to 84.3 |
| pair source-drain voltage (mV) | 335.1 | 425.6 | 228.8 |

With 0.2u/0.5u the same ff_hot samples gave 47.5 to 82.5 mV (sigma 11.2 mV), always at the fold
sinks; now 70.9 to 84.3 mV (sigma 5.0 mV), at the NMOS cascodes, which share the room with the sinks.
At the ff_wcs crossing (`signoff sim crossings/crossings.toml ota_ac --corner ff_wcs`, commit 972096e,
extracted) the least margin is 68.7 mV without mismatch and 58.3 to 71.5 mV over 10 samples, against
32.6 to 62.4 mV before. At ss_cold one of 10 draws (sample 7) lost its operating point to a transient
one in ota_ac's fixture, as one draw (sample 3) did with the old diodes (doc/failures.md). From the
schematic (DC figures equal the extracted ones to 0.01 mV), the other crossings without mismatch: sf_hot
73.5 mV with the pair's Vsd at 204.4 mV, ff_hot_low 73.5, fs_cold 60.4, tt_wcs 75.1, tt_bcs 87.5,
ss_bcs 89.3, ss_cold_typical 83.8 mV. Two fingers of 0.33u/1u at 10 uA each narrowed the ff_hot
samples to 73.6 to 83.9 mV but left ff_wcs at 60.0 to 70.4 mV, where the sinks' and cascodes' own
mismatch sets the spread, so the diodes stay at one finger and 5 uA.

### Earlier checks

`make layout`, then `signoff run signoff/ota.toml`, on a scratch tree of commit 102930b with the
input pair of 16u/0.5u and the CH and CHB columns at the sides: SIGNOFF PASS. DRC is clean with the
kit's KLayout deck (density and antenna rules are not run for the block), LVS matches ip/ota.spice,
and the extracted OTA alone in bench ota_alone, biased with 5 uA from the bench and its chopper held
in the CH phase, has a DC gain of 81.7 dB at tt, 83.5 dB at ss_cold and 78.6 dB at ff_hot. Its planted
fault, the top-plate via of the Miller caps left out, is caught by LVS.

The OTA in its integrator (`signoff sim signoff/khulomb.toml ota_ac` and `cmfb_ac`, the other blocks
as schematics), with the chopper held in the CH phase as the benches hold it, and again in the CHB
phase (the bench's chsel source altered to 0, run by hand outside the configuration), on the same
scratch tree; the schematic rows are from the earlier drawing (32u/1u pair, commit 40ef7ea) and were
not rerun:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC gain (dB), extracted | 81.7 | 84.9 | 77.7 |
| unity-gain frequency (MHz), extracted | 33.4 | 25.7 | 39.3 |
| phase margin (deg), extracted, CH phase | 97.0 | 95.9 | 91.5 |
| phase margin (deg), extracted, CHB phase | 95.3 | 94.2 | 89.8 |
| CMFB phase margin (deg), extracted | 81.0 | 81.9 | 77.7 |
| least Vds - Vdsat (mV), extracted | 86.7 | 80.7 | 68.5 |
| pair source-drain voltage (mV), extracted | 331.6 | 399.0 | 250.5 |
| phase margin (deg), schematic, either phase (32u/1u pair) | 89.4 | 89.6 | 82.8 |
| CMFB phase margin (deg), schematic (32u/1u pair) | 81.5 | 82.5 | 78.1 |

The two phases differ on the extracted netlist only: the coupling between a cascode drain and the
stage node on its own side is shorted by the chopper in the CH phase and sits across the full
differential swing in the CHB phase.

The Miller caps are 1 pF. With the 32u/1u pair, at 0.8 pF the crossing of ss transistors at -40 C
with bcs passives left 58.1 deg (CH phase, extracted): the smaller bcs caps raise the crossover to
32.6 MHz, and the output chopper's on-resistance costs about 9 deg of it. That resistance is about 12 kOhm for the 4u/8u gates at the stage nodes' 0.52 V (a scratch deck on the kit's ss models at 1.08 V and -40 C); this page gave 30 kOhm, the figure of 2u/4u gates, and the 9 deg were not worked out again. With
1 pF that crossing gives 68.4 deg in the CH phase and 66.4 deg in the CHB phase at 28.6 MHz
(crossings/crossings.toml); the crossings were not rerun with the 16u/0.5u pair.
