# Drawn leaves

Every leaf of the modulator is drawn by a short script, `layout/<cell>.py`: ota, frontend, bias,
comparator, retime, dac and clkbuf. `make layout` runs each one and writes `build/layout/<cell>.gds`
(never committed). A script has KLayout make the kit's PCells one at a time (`layout/pcell.py`, cached
in `build/layout/pcells`), places them with gdstk and draws every wire as a rectangle at a coordinate
that it computes itself. Its size table repeats the sizes of `ip/<cell>.spice` and must be edited with
it; LVS fails when they differ. The pictures are generated: `make doc/<cell>_layout.png` renders the
GDS through `layout/render.py`, 420 pixels wide.

Where the figures come from: each size is the one its script prints when it writes the GDS (`make
layout`); the area is width times height of the written cell's bounding box; the capacitances and
floating nets are read from `build/extracted/<cell>.spice`, written by `signoff extract
signoff/<cell>.toml <cell>` (Magic, capacitance only). All of them were made on the work tree before commit da3324b, whose
scripts and schematics draw the same cells (the CI run of d608ce5 printed the same sizes and areas).

| block | script | size (um) | area (um2) | floating nets in the extraction |
|---|---|---|---|---|
| ota | `layout/ota.py` | 71.6 x 157.8 | 11,298 | 2 |
| frontend | `layout/frontend.py` | 136.2 x 631.9 | 86,069 | 26 |
| bias | `layout/bias.py` | 182.6 x 27.4 | 5,010 | 3 |
| comparator | `layout/comparator.py` | 15.7 x 48.8 | 766 | 0 |
| retime | `layout/retime.py` | 56.9 x 30.6 | 1,741 | 0 |
| dac | `layout/dac.py` | 11.1 x 13.1 | 145 | 0 |
| clkbuf | `layout/clkbuf.py` | 9.8 x 8.4 | 83 | 0 |

The seven cells add up to 105,112 um2, 82 % of it the front end's passives.

## What no script does

- No router. Every wire is a metal1 stub, a metal2 track or a metal3 column (in the front end also
  metal4, metal5 and topmetal1 buses) at a place the script computes from its own table. There is no
  shared generator library: each script holds its own copy of the few helpers it needs (the PCell
  call, rectangles, via stacks).
- No top level. The seven leaves are not placed together and nothing is wired between them, so the
  loads between cells stay estimated in `ip/modulator.spice`: CK and CKB 10 fF each, Q and QB 5 fF,
  BIT and YB 15 fF, TP and TN 10 fF, IB 5 fF, CM 3 fF, CHOP 5 fF, CH and CHB 20 fF. The dummy of 5 fF
  on YB, standing for the controller's input, stays too.
- No guard rings and no fill: substrate and well ties are strips across or beside the rows.
- No wire resistance in the modulator's benches: `signoff/khulomb.toml` takes every leaf's layout with
  parasitics "c", capacitance only.

## OTA

![OTA layout](ota_layout.png)

`layout/ota.py` (`make layout`), 71.6 x 157.8 um. `doc/ota_layout.md` describes it row by row. Seven
transistor rows, five PMOS over two NMOS, with the Miller caps and zero resistors at the foot. The input
pair is one diffusion, AABBBBAA, with a dummy at each end; the fold sinks (ABBAAB) and the top sources
(ABBAABBA) are interdigitated; the two CMFB pairs share one diffusion; every P-side device, track and
column has its N-side copy mirrored about the pair's axis, the two choppers' halves included. CH and
CHB have their columns at the cell's two sides, so each couples alike to both sides' chopped nodes.

Not done: the zero resistors are one strip each, with no dummies beside them, and set the cell's
height.

Checks: signoff/ota.toml in the clean-clone CI run of d608ce5: SIGNOFF PASS, DRC clean, LVS matched, ota_alone's DC gain met at every corner; its planted fault (the
Miller caps' top plates without their via) caught by LVS.

## Front end

![Front-end layout](frontend_layout.png)

`layout/frontend.py` (`make layout`), 136.2 x 631.9 um. It holds rin, rref and cint of both sides
(`ip/frontend.spice`): 24 rppd units 2 um wide and 386.6 um long (the last unit of each rref 378.8
um), and eight cap_cmim units of 51.6 um.

The 24 units stand in one row at a 3 um pitch, a dummy strip at each end, 26 strips in all. The row
is mirror-symmetric about its centre, so rin p (4 units), rin n (4), rref p (8) and rref n (8) each
have their centroid there and linear gradients cancel in every ratio. The four groups are mixed along
the row, no more than two alike side by side. Each resistor's units run in series alternately down
and up, joined by metal2 tracks over the row (top heads) and under it (foot heads). The chains end on
the summing nodes one position short of mirror images (XP at units 22 and 24, XN at 4 and 2). The two
short rref units are the last of their chains, at positions 24 (rref p) and 2 (rref n), whose mirror
positions hold full units: that moves each rref's length-weighted centroid by 0.03 of a pitch, 0.09
um (from the positions and lengths in the script). The dummies' heads are on the substrate ties beside
them.

cint stands above the row as two columns of four, XP and XN units in a checkerboard, so both sides
share one centroid. The summing nodes' buses run up the channel between the columns on topmetal1 (XN
left, XP right); each cap's top plate reaches its bus on a short leg, and a cap whose bus is across the
channel passes under the other bus on metal5, so each bus has two direct legs and two crossings. The
bottom plates leave on metal5 to the outer sides, to metal4 buses joined over the caps, OUTP inside
OUTN.

In the extraction, XP has 30.7 fF to VSS and XN 30.5 fF; OUTP 119.2 fF and OUTN 120.3 fF. Across the
sides OUTP couples 2.31 fF to XN and OUTN 1.50 fF to XP.

Not done: the row is not interleaved in two dimensions (one row, its centroid on one axis), and no
dummy stands beside the cap columns.

Checks (DRC, LVS against `ip/frontend.spice`, full_scale from bench frontend_fs) in the clean-clone CI run of d608ce5: SIGNOFF PASS, DRC clean, LVS matched; full scale
150.38 mV at every corner; the planted cint checkerboard fault caught by LVS.

## Bias

![Bias layout](bias_layout.png)

`layout/bias.py` (`make layout`), 182.6 x 27.4 um. One row of transistors over the core's resistor,
which, 179 um long, sets the cell's width.

The row holds the PMOS groups in their well on the left and the NMOS groups on the right. The PMOS
mirror's three copies (xp1, xp2, xp3, two fingers each) share one diffusion, side by side; the two
start-up pull-ups share theirs in series. On the NMOS side xn1 sits in one diffusion with xsense and
xcasfoot on one side and the five fingers of xout on the other, all at l = 4 um; xn2 (eight fingers),
xoutcas (five), xcasgate and xstart are groups of their own. The resistor, 1 um wide, runs along the
cell under the row between a dummy strip above and below it, both dummies' heads on VSS; its res head
is at the left end under the metal3 columns, its VSS head at the right on a metal1 bar to a substrate
tie.

Not done: the 1:4 pair xn1 and xn2 is in two separate diffusions, not interdigitated or common
centroid, and the mirror's copies are side by side, not interleaved; no transistor group has dummies.

Checks (DRC, LVS against `ip/bias.spice`, bias_start from bench bias_alone) in the clean-clone CI run of d608ce5: SIGNOFF PASS, DRC clean, LVS matched; 5.00 uA at tt,
3.10 uA at ss_cold, 7.53 uA at ff_hot; the planted resistor-via fault caught by LVS.

## Comparator

![Comparator layout](comparator_layout.png)

`layout/comparator.py` (`make layout`), 15.7 x 48.8 um. Four rows: the latch and its buffers in the
outer two, the StrongARM core in the inner two, so outp and outn run short between the core's PMOS and
NMOS halves. Each row is mirrored about the axis, and every device right of it is its left twin's
mirror image (the kit's PCell is drawn mirrored, since it is not symmetric in itself). The core's NMOS
row has the tail on the axis, the input pair beside it and the regenerative pair outside; the PMOS row
has the output resets on the axis, the regenerative pair beside them and the resets of the fall nodes
outside. The cross-coupled gates' two crossings lie between CK and a second CK track with no landings,
outp's nearer in the PMOS row and outn's in the NMOS row. Q and QB have their columns outside the rows,
beside the supplies, and QB goes on down to its 2 x 2 um preset cap under the block.

In the extraction, outp has 11.252 fF of wire and outn 11.254 fF, 3.191 and 3.190 fF of it to CK; INP
and INN have 0.585 and 0.584 fF; Q has 10.81 fF and QB 11.62 fF.

Not done: the input pair is one finger of 2u/0.5u each, side by side, with no common centroid and no
dummies.

Checks (DRC, LVS against `ip/comparator.spice`, comparator_resolve from bench comparator_alone)
in the clean-clone CI run of d608ce5: SIGNOFF PASS, DRC clean, LVS matched; 1.83 ns at tt, 3.48 ns at ss_cold, 1.30 ns at ff_hot.

## Retime

![Retime layout](retime_layout.png)

`layout/retime.py` (`make layout`), 56.9 x 30.6 um. One PMOS row over one NMOS row, one device pair a
slot of 1.17 um, the gates between the rows. Left to right: the Y flip-flop, the clock inverters that
feed both Y and YB flip-flops, the YB flip-flop, the chopper's own clock inverters (their second stage
twice as wide for the phase's wire) and the chopper's flip-flop, whose YB buffer is drawn at its other
end as the mirror image of its Y buffer. The three flip-flops are drawn alike, each output buffer at
the same place in its slice and each output column as far from its buffer's drain, so Y, YB, CH and
CHB were drawn for equal wires. A clocked gate's PMOS and NMOS halves take opposite phases, so every
clocked NMOS gate has its contact 0.5 um aside, and each phase has one track across the block, with a
free track between ckp and ckn. Inside a flip-flop, columns of nets that move together stand at one
pitch, complementary ones two apart or more, and no column runs over a clocked gate's contact. Metal2
and metal3 are 0.2 um wide, their minimum. Five preset caps of 1.4 um hold the flip-flops' power-up
state: m of each Y and YB flip-flop, and m and s of the chopper's, on VSS under the block; sb of the
chopper's on VDD over it.

In the extraction, Y has 2.81 fF of wire, YB 2.79 fF and CH 2.78 fF, but CHB 4.19 fF, 1.55 fF of it
to chckp. The spacing rule holds inside each slice, not across a slice's edge: the first column of
the slice after a clock pair stands 0.57 um from that pair's ckp column (from the script's column
offsets), CHB's beside chckp and DB's beside ckp. DB carries 1.57 fF to ckp, where D carries 0.03 fF.
The retime's clock phases carry 12.87 fF (ckp) and 11.58 fF (ckn), 3.09 fF of it between them; the
chopper's, 11.10 fF (chckp) and 9.44 fF (chckn).

Not done: CHB's wire is not equal to the other three outputs', and D and DB do not see the same
clock coupling.

Checks (DRC, LVS against `ip/retime.spice` flattened, retime_edges from bench retime_alone)
in the clean-clone CI run of d608ce5: SIGNOFF PASS, DRC clean, LVS matched; 6.7 ps at tt, 10.7 ps at ss_cold, 7.5 ps at ff_hot.

## DAC

![DAC layout](dac_layout.png)

`layout/dac.py` (`make layout`), 11.1 x 13.1 um. Four transmission gates, every device 4u/0.13u in two
fingers of 2 um. Each side is one diffusion of four fingers in each row, NMOS below and PMOS above,
the PMOS strips straight over the NMOS strips, so that a strip joins its twin by one metal1 strap. The
TN side is the TP side mirrored about the axis with REFP and REFN exchanged. Between the rows, TP's
and TN's tracks run between the two references' tracks, so TP runs beside REFN as far as TN runs beside
REFP. The gate tracks lie under the NMOS row and over the PMOS row, joined by metal3 columns at both
ends, Y inside YB.

In the extraction, TP and TN have 4.973 fF of wire each, 2.045 fF of it to the reference they take at
Y = 1 and 1.858 fF to the other. Y has 8.70 fF and YB 10.11 fF: YB's tracks and columns are the outer
ones, nearer the ties (2.45 fF to VSS against Y's 1.06 fF).

Not done: Y and YB do not carry equal wire.

Checks (DRC, LVS against `ip/dac.spice`, dac_ron from bench dac_ron) in the clean-clone CI run of d608ce5: SIGNOFF PASS, DRC clean, LVS matched; 0.32 kOhm at tt,
0.68 kOhm at ss_cold, 0.24 kOhm at ff_hot.

## Clock buffer

![Clock-buffer layout](clkbuf_layout.png)

`layout/clkbuf.py` (`make layout`), 9.8 x 8.4 um. One column a stage, NMOS below and PMOS above with
its strips straight over the NMOS's: the CKB path (two inverters) left of the receiver, the CK path
(the held-on gate, then one inverter) right of it. Each column is the mirror of its twin, with the same
sizes, the same strips and the same metal1 wire to the next stage, so CK and CKB see alike loads. The
held gate's NMOS and PMOS gates reach the far rails on metal2.

In the extraction, CK has 0.630 fF of wire and CKB 0.620 fF.

Not done: the wires from CK to the comparator and from CKB to the retime are not drawn; they stay
estimated in `ip/modulator.spice`, 10 fF each.

Checks (DRC, LVS against `ip/clkbuf.spice`, clkbuf_skew from bench clkbuf_alone) in the clean-clone CI run of d608ce5: SIGNOFF PASS, DRC clean, LVS matched; 4.1 ps at
tt, 1.3 to 1.5 ps at the other corners.

## Floating nets in the extracted netlists

Three extracted netlists hold nets that no device touches, each tied to node 0 through 1e15 Ohm
(lines `Rfloat... 1e15`): 26 in the front end, 3 in the bias and 2 in the OTA. They are the bodies of
the rppd strips. Magic extracts each strip as a resistor between its two heads, and gives the
capacitance of its poly body to a net of its own, named after the strip's origin in um (net_0_0 for
the front end's first strip at x = 0, y = 0; `n` stands for a minus sign).

The counts match the strips drawn. The front end has 24 units and 2 dummies, 26 strips at x = 0, 3,
... 75 um, which are net_0_0 to net_75_0. Each has 88.8 to 98.8 fF to VSS: the two short units
(net_6_0, net_72_0) 88.8 and 89.2 fF, the two dummies at the row's ends, with a neighbour on one side
only, 98.7 and 98.8 fF, the other 22 from 90.65 to 91.15 fF. Neighbouring bodies couple 4.5 to 4.6 fF.
The bias has its resistor's body (net_n4_6_n21, 29.1 fF to VSS) and the two dummy strips beside it
(32.4 and 34.7 fF); the OTA has the bodies of its two zero resistors (7.94 fF each).

They do not change a simulation, as far as the netlists show; no bench was run to show it. No current
flows in them, and the body's capacitance is not lost by leaving them apart: the kit's rppd model puts
its own at the two heads, to the body terminal (VSS here), for the extracted devices as for the
schematic's. From its fixed capacitance of 90 aF/um2 of area and 25 aF/um of perimeter, each head
taking half the strip, that is 89.2 fF for a 2 x 386.6 um unit (87.4 fF for the 378.8 um one), 25.2 fF
for the bias's 1 x 179 um resistor and 6.6 fF for each 1 x 46 um zero resistor, near what Magic finds
on the bodies. So the extracted netlist neither doubles nor drops that capacitance. (`doc/ota_layout.md`
says the extracted netlist leaves the zero resistors' body capacitance out; the model holds it, lumped
at the heads.) The real nets' coupling onto the floating bodies reaches VSS through the bodies' own
capacitance and so adds at most that much to VSS: 0.48 fF on rinp1 (which has 2.9 fF of wire and
89 fF at the heads of its two units), 0.27 and 0.28 fF on XP and XN (76 fF of wire each), 0.18 fF on
res (27 fF of wire), 0.40 fF on each Miller node (11.7 fF of wire, beside its 1 pF Miller cap) and
0.14 fF on each stage node (33 fF of wire). What neither the schematic nor the extracted simulation
holds is the coupling between neighbouring bodies (4.5 to 4.6 fF in the front end, 2.1 fF in the bias)
and the spread of the body capacitance along each strip, which the model lumps at the heads; no bench
here measures what that changes.

## Checks

`signoff/<cell>.toml` (kind analog) judges each leaf alone: the kit's DRC deck, LVS against
`ip/<cell>.spice`, and one row from the extracted leaf. The front end and the bias each carry a
planted layout fault that LVS must catch: one cint unit of the checkerboard drawn on the other side,
and the resistor's res head left without its via. In the clean-clone CI run of d608ce5 all seven ended SIGNOFF PASS (density and antenna rules are
not run by signoff for these blocks). signoff/khulomb.toml simulated every leaf from its extracted
netlist in the same run, and its notes named no cell as simulated from its SPICE netlist.
