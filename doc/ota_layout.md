# OTA layout

![OTA layout](ota_layout.png)

The picture is generated: `make doc/ota_layout.png` renders build/layout/ota.gds through
layout/render.py. `make layout` writes that GDS from layout/ota.py, which places the kit's PCells
(made by KLayout one at a time, cached in build/layout/pcells) and wires them at coordinates the
script computes from its size table. The table repeats the sizes of ip/ota.spice and must be edited
with it; LVS fails when they differ.

The cell is 66.2 um wide and 136.6 um tall (9042 um2). Seven transistor rows are stacked under one
another, five PMOS rows in one n-well at the top and two NMOS rows below, with the Miller caps and
zero resistors at the foot. The axis of the input pair is the axis of the whole cell, and every
P-side device, track and column has its N-side copy mirrored about it.

| row | devices | arrangement |
|---|---|---|
| 1 | xtopp, xtopn; xcmdiode, xcmload; xpcas | top sources ABBAABBA on the axis, CMO diode and load DLLDDLLD beside them |
| 2 | xcaspp, xcaspn | four fingers each, mirrored |
| 3 | xsrcp, xsrcn, xdiode, xmirn, xmirc, xmirr | second-stage sources mirrored, bias copies between them |
| 4 | xinp, xinn | one diffusion, AABBBBAA (ABBA of two-finger units), a dummy at each end |
| 5 | xtail | ten fingers on the axis |
| 6 | xcasnp, xcasnn, xcsp, xcsn, CMFB pairs, xncas, xvref | CMFB pairs as one diffusion, sense, reference, reference, sense |
| 7 | xsinkp, xsinkn, xcmtaila, xcmtailb, xnbias, xpcassink | fold sinks interdigitated ABBAAB, all 5 um fingers at l = 4 um |

Every gate points the same way and is contacted below its active, and source and drain strips are
strapped above it, so each row has its gate tracks under it and its strip tracks over it, in metal2.
Metal3 columns join a net's tracks across rows. The nets of the signal path (tail, fold, top and
stage nodes, outputs and CMO) have columns inside the cell next to their devices, because their wire
capacitance costs phase margin. The other nets' columns stand at the two sides. Well and substrate
ties stand at both ends of every row, so the pair has one on each side, and run across the cell
above, between and below the two blocks. The pair's dummies have gate, drain and source on the tail,
which holds them off, and LVS drops them.

Every port is labelled on metal2 in the top cell, CMO and CMI as separate nets. The inner nets are
labelled too, so benches can probe them on the extracted netlist (v(xota.tail), v(xota.foldp)).

## Checks

`signoff run signoff/ota.toml` (build/runs/layout/full4) passed DRC with the kit's KLayout deck
(density and antenna rules are not run for the block) and LVS, and the extracted OTA alone, biased
with 5 uA from the bench, had a DC gain of 81.7 dB at tt, 84.0 dB at ss_cold and 78.4 dB at ff_hot.
Its planted fault, the top-plate via of the Miller caps left out, is caught by LVS.

The OTA in its integrator, extracted (`signoff sim signoff/khulomb.toml ota_ac cmfb_ac`, run
build/runs/layout/ext_final2, the other blocks as schematics):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| DC gain (dB) | 81.7 | 85.1 | 77.8 |
| unity-gain frequency (MHz) | 27.7 | 22.2 | 33.8 |
| phase margin (deg) | 77.1 | 77.7 | 72.9 |
| CMFB phase margin (deg) | 68.8 | 71.1 | 65.3 |
| least Vds - Vdsat (mV) | 86 | 101 | 67 |

On the schematic the same run gave phase margins of 79.4, 80.0 and 75.2 degrees and CMFB phase
margins of 70.5, 72.8 and 67.2 degrees (run build/runs/layout/sch_ac).
