# Design failures

Each failure met while building the circuit, with its cause and the fix that stands.

## BIT never moved in the first modulator run
The first count run, in a scratch deck with a behavioural stand-in for the OTA, showed the integrator
switching every clock while BIT sat at 0 and the controller never armed. The modulator's BIT port was
not connected: the retime output was an internal net named Y. The retime output is now the BIT net
itself, and the DAC's Y input takes it.

## CMFB phase margin read 434 degrees
The first OTA, with a 1 um tail, gave cmfb_ac a phase that rose through the crossover. With the CMFB
broken at CMO/CMI, a second common-mode path from the outputs through Cint to the summing nodes and
the tail's output conductance had a gain of about 1.6. The tail is now 74u/4u, about 2.5 times less
output conductance, which leaves the outer path below unity gain, and the phase falls normally.

## Servo operating point fell back to a transient op
With a linear bench servo of gain 1e4, the offset bench's operating point failed at one mismatch
sample (gmin and source stepping both failed), and the post script rejected the run as it should. A
tanh-bounded servo then failed ota_ac at ss_cold the same way and settled 0.36 V away from balance,
since a servo capacitor cannot charge in a transient op. The servo now starts from a preset of
+/-150 mV that follows the held DAC state, adds a gain of 100 on OUTP - OUTN, and has its pole at
1e-6 Hz. Every corner and all 30 offset samples converge with residues below 0.05 mV.

## Count measurement found no vectors
ngspice writes wrdata headers with the case of the deck's names (v(VALID), v(xmod.OUTP)), and the
count measurement looked for lower case names. The reader now keeps every name in lower case and looks
names up the same way, as ngspice itself does.

## Comparator hysteresis above 1 mV
In comparator_tran at tt, +1 mV read as Q = 0 right after a 0 decision. The NAND latch's gates loaded
the StrongARM's two output nodes differently depending on the latch's state, so the side that won last
was favoured. Each output now drives two small inverters before the latch, and these sit in the same
state on both sides during reset.

## The count runs at +/-135 mV ended before the first result
count_p135 and count_m135 gave no valid strobe. At +/-135 mV the bit changes once in 20 clocks, so
arming after the 64-clock blank can take 20 clocks, and the window then ended after the run's 136 us.
The runs now end at 150 us.

## count_p40 stalled at ss_cold during the supply ramp
At ss_cold the count run stopped at 6.7 us with "timestep too small". During the ramp, before the
clock starts, the comparator's SR latch powers up with both NAND inputs high, and the symmetric latch
sat at mid-rail (Q = QB = 0.355 V) until the simulator could not resolve it. A 6 fF cmim on QB now
makes Q win at power-up. The retime samples the latch half a clock after it switches, so the slower QB
edge costs nothing.

## OTA current sources at the edge of triode
With the first sizes, the OTA's CMFB tails sat 25 to 29 mV inside triode (Vds - Vdsat) at tt, ss_cold
and ff_hot, and the fold sinks 1 to 3 mV inside, read from ngspice's operating point in ota_ac. The
fold drains sat at the difference of two near-equal gate voltages (xncas and the NMOS cascodes, both
at long channels), and the CMFB pairs at 1u/1u took 0.39 to 0.43 V of gate voltage from a 0.55 V output
common mode. The cascode-gate and common-mode diodes are now short-channel devices (0.2u/0.5u), whose
higher threshold raises the fold drains to 0.24 V at ss_cold and the outputs to 0.56 V, and the CMFB
pairs are 4u/1u (0.29 V of gate voltage at tt). The sinks, CMFB tails and the PMOS cascode's sink run
at 1 uA/um, and the PMOS cascodes and top sources are wider. The least margin is now 67 mV at ff_hot
(the fold sinks), 86 mV at tt and 101 mV at ss_cold on the schematic (ota_ac), and ota_ac prints it as
margin_mv.

## Integrator phase margin fell to 50 degrees
Narrowing the second-stage NMOS (2.5u to 1.5u at l=0.5u) to lift the stage nodes for the NMOS
cascodes lowered gm2 to 200 uS at tt, and ota_pm fell to 50 to 55 degrees. The 5 kOhm nulling
resistor was then below 1/gm2, which puts the Miller zero in the right half plane. The resistor is
now 8 kOhm (rppd l=31u), and the phase margin is 75 to 80 degrees at the three corners on the
schematic (ota_ac).

## CMFB phase margin fell to 48 degrees at ff_hot
Widening the top sources and the CMO diode to 30u/2u, for a lower Vdsat, quadrupled the gate
capacitance on CMO and brought its pole near the CMFB loop's 10 MHz crossover: cmfb_pm read 47.8
degrees at ff_hot. The top sources and the CMO diode and its load are now 30u/1u, the same 30 um2,
and cmfb_pm is 67.2 degrees at ff_hot on the schematic.

## Bias output moved with supply
The bias cell's output mirror took its ratio partly from channel-length modulation: its drain sat at
the OTA diode's voltage, 0.35 V above xn1's, so IB rose 4% from 1.08 to 1.32 V on top of the core's own
8%. The output mirror now has a cascode whose gate is xn1's voltage plus one gate voltage at the
cascode's density, so its drain sits at xn1's and its ratio is 2.50 at every supply. The resistor is
46 kOhm, which keeps IB at 5.0 uA at tt (bias_start, schematic).

## Operating-point listing cut device names short
ngspice's 'show' prints devices in columns 21 characters wide, so n.xota.xcmsensep.nsg13_lv_nmos came
out as n.xota.xcmsensep.nsg1 and two devices could not be told apart. The ota_ac deck sets altshow,
which prints one device a block under its whole name.

## Magic's extraction of the drawn OTA hung
In the first drawing the wells' tap beside the tail and pair rows was placed against the PMOS
active, so the two diffusions merged and Magic recognised a pnpMPA there. Its ext2spice step then
ran for more than 12 minutes on 65 transistors without finishing, and the LVS of that run never
reported. A tap in one row had no gap to its group because the row's placement added the group
spacing only between groups. The taps now keep 1.2 um from the nearest group in every row, and
extraction takes about a second.

## Dummies of the input pair were not dropped by LVS
With their gates on VDD and drain and source on the tail, the pair's two dummies came out of the
layout as one more PMOS than the schematic has (netgen merges the two). A dummy is dropped only when
gate, drain and source share one net, so their gates now go to the tail, which also holds them off.

## Phase margins fell 4 to 6 degrees on the extracted OTA
The first routing took every net that crosses rows through metal3 columns at the block's two sides.
The stage nodes then carried 48 fF of wire and the outputs 45 fF, and on the extracted OTA ota_pm fell
from 75.2 to 69.3 degrees and cmfb_pm from 67.2 to 63.2 degrees at ff_hot (runs build/runs/layout/
sch_ac and ext_ac). The stage nodes, outputs, CMO and the tail now have columns inside the block next
to their devices, the stage nodes land right over their caps' top plates, and the zero resistors are
turned so that the output end faces the block. The fold, top and output nodes have columns inside
the block too. The stage nodes carry 20 to 21 fF, the fold nodes 18 fF and the outputs 15 fF, and
ota_pm is 72.9 and cmfb_pm 65.3 degrees at ff_hot, extracted (run build/runs/layout/ext_final2).

## count_p135 stalled at ss_cold during the supply ramp, in the retime
After the OTA repairs, count_p135 at ss_cold stopped at 6.69 us with "timestep too small", at 0.72 V of
supply and before the clock starts. The master latch of the retime's Y flip-flop sat at mid-rail (m at
0.47 V, mb at 0.24 V): with CKB high during the ramp the master holds, was never written, and its
power-up state is a race between two nearly equal nodes. The same run with the earlier OTA and bias
sizes passes, so the new sizes only tipped that race. The run finishes with M = 122 (+0.40 counts) when
a 3 fF capacitance sits on the master's m node. Each master now has a 3 fF cmim from m to VSS, which
makes it start low, as the comparator's latch already did; retime_tran's edge and overlap figures
moved by less than 0.3 ps.

## The count runs' operating point failed at ss_cold on the drawn OTA
With the retime mended, count_p135 at ss_cold ran to its end but the post script rejected it: the
operating point at t = 0, where the supply is still 0 V, failed in gmin and source stepping and fell
back to a transient one. With no supply, the drawn OTA's inner nodes are held by leakage alone, which
at -40 C leaves the solution nearly singular; the schematic OTA happened to converge. The count benches
now start the transient from the zero state (uic), which is the true state of a circuit whose supply
ramps from 0 V, and count_p135 at ss_cold gives M = 122, +0.40 counts, on the drawn OTA.

## One offset sample lost its operating point at ss_cold
With the drawn OTA, sample 12 of the offset run at ss_cold converged in the first operating point but
not at the first point of the DC sweep over the DAC state: gmin and source stepping failed, the
transient operating point stalled, and the run gave no value. Newton started the servo's capacitor
node from 0 V, 150 mV away from its preset. The fixture now gives that node a .nodeset at the preset,
and all 30 samples converge at tt, ss_cold and ff_hot (run offset_all2, extracted OTA).

## Input pair Vsd 1.5 mV under its budget at sf 85 C
At the crossing sf_hot (sf, 1.08 V, 85 C, vcm 0), ota_ac on the drawn OTA gives vsd_pair_mv = 198.5
against the 200 mV that the pair_vsd row holds, while gain (76.7 dB), phase margin and the OTA's
triode margin (65.5 mV) are met there. The corner pairs fast PMOS, whose lower threshold brings the
pair's common source down, with the summing node at its lowest, over a slow NMOS fold. The OTA as it
stood before its repairs gave 280.5 mV at the same crossing (a scratch run), so the new fold and
cascode sizes took about 80 mV from it. Not mended yet; the crossing is listed in doc/crossings.md
(run build/runs/corners/final).

## Over range rose one clock late
The first controller raised ovr_o only after 1025 equal samples of the bit, and after 1024 when the
bit had been 0 since reset, because it counted repeats against a last bit that reset set to 0. In
the controller bench (logic_tb) a run of exactly 1024 equal clocks left ovr_o low. The controller now
counts the run of equal samples itself, starting at 1 on the first sample after reset and on every
change, and raises ovr_o on the clock the run reaches 1024. The bench holds the bit for 1023 clocks
(ovr_o stays low) and for 1024 (ovr_o rises and falls on the next change).

## The model's noise run named a plot that did not exist
The model's front-end deck wrote its input noise from plot noise1, and ngspice stopped with "no such
plot named noise1", because plots are numbered across every analysis of the run, so the noise
spectrum was noise2 after the two ac runs. The deck now selects the plot before the integrated noise
with setplot previous, which holds whatever analyses come first.

## Parameter lines in the model's log were read as figures
The first model bench logged its parameters as 'full_scale = 0.15034', and signoff took every such
line for a figure, corner = tt among them. The log now writes 'full_scale: 0.15034 V' with its source,
and only the bench's figures are printed as 'name = number'. The parameter file keeps the '=' form,
since only the model reads it.

## Controller placement failed in the clock tree step
The first flow run of the controller, on a 140 um core, stopped in the clock tree step with "Detailed
placement failed" on 13 instances. Synthesis gives 924 cells and 13,800 um2 (122 flip-flops), 73% of
that core before any buffer, and the hold repair then added 197 delay cells. Of these, 155 sat on
paths between registers, because the clock uncertainty of 0.2 ns applied to hold as well as setup,
39 on n_i and 3 on rst_n. The core is now 200 um square in a 240 um die, which leaves the power ring
20 um inside the die, and the uncertainty is 0.2 ns for setup and 0.05 ns for hold, since both ends
of a hold check see the same clock edge. The hold repair then adds 43 cells, and the flow routes with
no violation (run build/runs/logic/flow2).

## The first planted fault for the model moved INL too little
The planted circuit fault that inl must catch had to make the packet differ between rise and fall.
A slip inside the retime's flip-flop can't do that, because Y and YB come from two copies of one
subcircuit, so the loop stays odd-symmetric and no tent appears in the transfer. A DAC NMOS gate 40u
wide moved the static packet, not its transitions: a scratch deck with the clock buffer, retime, DAC
and Rref, toggling the bit every clock and every second clock, gave the same charge error in both
(build/scratch/sheet/edge). The pmos half that ties TP to REFP, drawn 40u wide, gave an error that
halved with the transitions, but the model at ss_cold read inl_ppm = 69.3 (transition term -9.3e-5
steps, run build/runs/sheet/fault_w40), under the row's 100. At 80u the transition term is -2.08e-4
steps and inl_ppm is 148.0 at ss_cold (run build/runs/sheet/fault_w80), so the planted patch
tests/faults/dac_pmos_width.patch draws it 80u wide.

## The upsized second stage cost phase margin or cascode margin
The second stage was made larger so that its offset, divided by the first stage's gain, stays within
its 45 uV share at the input. At 4u/2u the phase margin fell to 54.9 deg at ff_hot, from the lower
gm/ID and the larger gate capacitance on the stage node. At 3u/1u the stage node's Vgs fell by 25 mV
and the NMOS cascodes kept only 29 mV out of triode at ff_hot. The stage is now 2u/1u, and the Miller
zero resistors were raised from 8 to 12 kOhm (l = 46u) to restore the margin. The second stage's
share is about 32 uV at 3 sigma, from the first stage's gain of about 600 at tt.

## The output chopper was off at ss_cold
Transmission gates of 0.5u/1u between the cascode drains and the stage nodes measured 160 to
275 kOhm at ss_cold, since at 0.5 to 0.55 V and 1.08 V neither device is far above threshold. They
are now 4u NMOS and 8u PMOS at l = 0.13u, sized after extraction, which puts their pole far above
the loop's crossover.

## The chop flip-flop slowed the Y and YB edges
The chop stage first shared the retime's local clock phases ckp and ckn with the Y and YB stages.
The extra load raised the Y/YB overlap to 40.5 ps at ss_cold against the 30 ps row. The chop stage
now has its own clock inverters.

## CH and CHB overlapped by 108 ps
The chop stage's second slave node was written from the master node m, which only a weak keeper
holds, so one of CH and CHB moved late. A driven copy of m now writes it, and the slave's PMOS pass
devices were widened to 1u to balance rise and fall. The CH/CHB overlap is 15.7 ps at ss_cold.

## CH and CHB sat together at power-up
With CKB low through the supply ramp the chop stage's slave is not written, and at ss_cold CH stayed
within VDD/2 of CHB until VDD reached 0.84 V. Equal preset capacitors on both slave nodes, one to
VSS and one to VDD, now start CH and CHB apart from about 0.5 V of supply.

## The first drawn chopper cut the phase margin to 61.8 deg
The extracted OTA with its first chopper layout gave 61.8 deg at ss_cold in the CHB phase. The
cascode-drain column stood beside the pair's gate column (1.66 fF, multiplied by the first stage's
gain), the drain and stage-node tracks ran side by side across the axis, and the driven nodes sat on
the outer diffusion strips. The columns were moved, the driven nodes put on the middle strips, the
tracks reordered and the transmission gates doubled. The worst extracted phase margin is now
65.8 deg (ff_hot, CHB phase). The two phases still differ by 1.6 to 1.8 deg, because a coupling from a
cascode drain to its own stage node is shorted by the chopper in one phase and sees the differential
swing in the other.

## The controller bench never ran near full scale
The bench drew its inputs as ($urandom % 1999 - 999), which Verilog evaluates unsigned, so the
"random inputs" wrapped to about 4e9 and its loop state reached 1.3e10. Only the new case at
x = 0.998 showed it, by raising ovr_o. The difference is now taken as a signed integer.

## Controller cases that stopped building
The arming bench (tests/cases/ctrl_arming_tb.sv) binds its ports with .*, which found no chop_en_i
once the controller gained it, and the planted patch ctrl_ovr_late no longer applied after the run
counter grew from 11 to 13 bits for 4096 equal bits. The bench now declares chop_en_i (held high)
and chop_o, and the patch follows the wider counter.

## A wide dead zone stopped the model bench
With the planted DAC fault at ss_cold, the dead zone at -1/3 filled its whole search span and the
model bench raised an error, so the inl row read "not measured" instead of failing. The search span
now doubles up to eight times, and a zone still unbounded is reported as a floor. The fault then
gives 146 ppm and fails the inl row.

## The chopped second stage squeezed the PMOS cascodes at sf, 85 C
The larger second stage raised the stage nodes, and with them the cascode drains. At the crossing
sf, 1.08 V, 85 C, vcm 0 the PMOS cascodes kept 39.2 mV out of triode against the 50 mV budget
(65.5 mV before the chopper). The stage node has no room to move (see the second stage above), so
the cascode gate diode xpcas went from 2u/2u to 2.5u/2u. That raises the cascode gates by about
34 mV and gives the cascodes room taken from the top sources: 73.4 mV at that crossing, and 80.8 mV
for the top sources at ss_cold, on the extracted OTA. A 5u diode left the top sources 27 mV at
ss_cold.

## The front end's resistors set the chopped offset
The first chopped OTA gave a static residue of -152.7 uV (mean - 3 sigma of 30 samples at tt)
against the 100 uV row, though the same bench without mismatch reads -0.001 uV. With ideal resistors
in place of the rppd units it reads 30.8 uV. The Rin and Rref units sit outside the chopper, and
their ratio error acts on the difference between the input's common mode and the reference's
mid-level, 41.7 mV of lever for each of Rin and Rref at tt. Mended by units of w=2u at the same
resistance (four times the area, 0.060% sigma a unit against 0.129%): -85.1 uV (mean - 3 sigma of the
30 samples at tt, extracted OTA, scratch run on 102930b with the change). Units of w=3u gave -62.3 uV
for 2.25 times the area again and twice the body capacitance on Rref, so w=2u was kept
(doc/attempts/chop_offset-2.md and chop_offset-3.md).

## The chopper's switching adds 13 uV without mismatch
chop_dynamic reads 13.4 uV with no mismatch and 40.3 uV at 3 sigma over three samples, against the
15 uV budget. It does not move with reltol. It was taken for the switches' charge injection, but
ideal switches in either chopper, or ideal CH and CHB, leave it within 1 uV (17.35 uV on the
schematic of 102930b). It is the pair's gate capacitance: at each chop edge the summing nodes recharge
the swapped gates by 2 Cg times the OTA's input voltage, whose sign follows the bit before the edge,
not the chop, and at a zero input every chop edge meets the same bit. Partly mended by an input pair
of 16u/0.5u in place of 32u/1u (a quarter of the gate area at the same W/L): 6.6 uV on the schematic
(doc/attempts/chop_dynamic-2.md). Still listed.

## The power-up run at +149 mV needs about 1400 clocks
At 700 clocks all four power-up samples at +149 mV ended with no valid strobe. The integrator leaves
the supply ramp about 9 steps out, and near full scale it recovers at only 1 - abs(x), 0.0075 to
0.0091 steps a clock, so BIT first shows a zero, and the controller arms, after 1000 to 1300 clocks.
The bench now runs 1700 clocks, and the first windows come 592 and 696 us after the ramp's start on
the two samples run by hand. This is the slow recovery of the power-up review case, not the hang
that chopping from reset release prevents.

## The comparator bench ran below the OTA's output common mode
The comparator bench ran only at 0.55 V, below the OTA's 0.56 to 0.59 V. It then ran at 0.55 and
0.60 V in one deck and reported the worse of the two to the comparator rows. With the 16-clock chop
the OTA's output common mode falls to 0.5475 V at ss_cold at the integrator's largest swing (ota_swing
on ad0366c), below 0.55 V, so the lower run is now at 0.54 V.

## The output chopper cost 11 deg of phase margin with bcs passives
After the OTA was chopped, the extracted OTA gave 58.1 deg at the crossing of ss transistors with
bcs passives (69.3 deg before the chopper). The output chopper's transmission gates, about 30 kOhm
at ss and -40 C, make a pole with the cascode drains' capacitance, and the smaller bcs capacitors
raise the crossover to 32.6 MHz, close to it. Edits of the extracted netlist in a scratch folder put
9 deg on the gates' resistance and 3 deg on their capacitance. A longer zero resistor raised the
crossover further (53.4 deg at l = 58u), and gates twice as wide gained only 1.7 deg because their
capacitance grew with them. The Miller capacitors went from 0.8 to 1 pF, which moves the crossover
to 28.6 MHz. That crossing now gives 68.4 deg (66.4 deg with the chopper crossed), and the three
corners and the other crossings 66.4 deg or more.

## count_p135 ran over its 20 minutes on a loaded machine
Beside the chopped-mode benches, at a load of 5 to 6 on 8 cores, count_p135 at tt did not finish in
its 20 minutes; alone it took 18 to 21 minutes, against the plan's 4 minutes a whole-modulator run.
The time is in the transient itself, not in a slow corner.

## A fresh archive tree has no controller image
count_p135 in a tree made by git archive failed with "no file build/khulomb_ctrl.vvp": signoff sim
does not build it. make (or make build/khulomb_ctrl.vvp) comes first, as in .ci/run.

## The model bench needs the venv's python first on PATH
signoff sim of the model bench outside make failed with "No module named 'numba'": the bench's post
script runs python3 from PATH. The Makefile puts build/venv/bin first; by hand, do the same.

## The chop lines coupled to one side each
In the drawn OTA the CH column ran beside the P side's gate and fold tracks only, and CHB beside the
N side's. CH and CHB move opposite ways at a chop edge, so the chopped nodes took a charge whose sign
turned with the chop: 0.079 fF of unbalanced coupling at the gates and 0.30 fF at the fold nodes.
Mended by moving the two columns to the cell's sides, still mirrored: -0.001 and 0.06 fF, and 6 to
7.5 uV less chop_dynamic a sample on the extracted OTA (doc/attempts/chop_dynamic-3.md).

## Taking a device out of a mismatch sample changes the others
Replacing a chopper's switches by ideal ones in a mismatch run changed the OTA's offset, because each
device's random draw follows the order of the devices in the deck. The separation runs keep the
switches in place on dead nodes beside the ideal ones.

## Loose tolerances stop the whole-modulator transients
To shorten CI, count_p135 and the power-up bench were run with reltol 1e-3, chgtol 1e-13 or 1e-12, or
a largest step of 20 to 50 ns. Seven of those runs stopped with "Timestep too small" at a clock,
reset or controller edge; a threshold band on the controller's input bridges or a 100 ps delay on its
outputs cured one case each but not the others. The decks keep reltol 1e-4 and the 5 ns step. A
largest step of 20 ns kept every figure (states at each edge within 2e-5 steps rms) but gained only
15%: about 130 timepoints of some 12 ps follow each clock edge, and between edges the steps already
reach their cap. trtol of 7, 35 or 100 gave identical timepoints, because ngspice sets trtol to 1
for the whole circuit when any XSPICE device is in it (the controller's bridges), and only the
control variable xtrtol overrides that.

## The benches' time limits were set on a faster run
count_powerup_edge had 90 minutes from a run of 28 minutes for 1700 clocks. On the extracted OTA a
clock takes about 4.3 s on one core (a 200-clock slice took 852 s), so a sample takes about two hours,
and the count runs 15 to 21 minutes against their 20. The limits now follow the measured times: 45
minutes a count run, 90 for count_powerup, 240 for count_powerup_edge.

## chop_dynamic stopped at one sample with the w=2u front end and the smaller pair
With both changes, sample 1 of chop_dynamic stopped at 6.12 us in its run with CH held ("timestep too
small" at node refp), though each change alone had run all three samples. The deck's tran step of 1n
had also capped the largest step at 1 ns. A cap of 5 ns ran the sample, moved samples 2 and 3 by 0.44
and 0.13 uV and took a third of the time; a cap of 2 ns stopped at 20.1 us instead. The deck now caps
the step at 5 ns.

## CI ran past its two hours
The CI run of d86e725 stopped after 7200 s, in `signoff run`. In the clean-clone run of 5b45a60 on
the design machine, the count runs of the chopped circuit took 16 to 17.5 minutes each, eight at a
time, and the configuration still held the power-up benches (600 and 1700 clocks, about 43 minutes a
corner and two hours a sample). Three changes followed. The
count decks set xtrtol to 7, the default trtol that ngspice had lowered to 1 for the controller's
bridges: count_p40 at tt gave the same count and v0 (0.02957 steps either way) in 65,610 timepoints
instead of 100,879, 548 s instead of 813 s. The power-up benches moved to `powerup/powerup.toml`,
run by `make powerup` outside CI and recorded in `doc/powerup.md`. `.ci/run` makes the prerequisites
once and runs make's count beside `make test` on the other cores, and the longest benches come first
in signoff/khulomb.toml.

## trtol 7 stopped three count runs
The clean-clone CI run of 1cf7335, with xtrtol 7 in the count decks, lost count_m135 and count_p135 at
ss_cold and count_p135 at ff_hot to "Timestep too small" (at 71.0005 us in count_m135, half a
nanosecond into a clock edge, where the controller's input bridge switches). With xtrtol 3 the same
three decks ran through with the counts of trtol 1 on f7e7f12 (-0.40, +0.40, +0.40), v0 at -1.443,
+1.459 and +2.147 steps (2.15 at ff_hot with trtol 1), in 75,000 to 77,000 timepoints against about
100,000. The count decks take 3.

## Front end: the summing nodes shorted at the cap crossings
In the first draw of layout/frontend.py the two mirrored Cint columns crossed the channel on Metal5 at
the same heights, which shorted XP to XN. The left column's crossing legs now sit 8 um above each cap's
middle and the right column's 8 um below. A TopMetal1 bus that stopped at the top cap's middle left
that cap's top plate floating; the bus now reaches the crossing legs.

## A passive block's deck never uses {vdd}
signoff refused frontend_fs because the deck never uses the supply. The front end is passive, so its
row says why in its reason.

## The model's decks would miss a relative include
model/blocks.py follows only `$ROOT/` includes, so `.include frontend.spice` in ip/modulator.spice
would have left the model's decks with a path ngspice cannot find. The include is
`$ROOT/ip/frontend.spice`.

## bias_start reads a device that extraction renames
bias_start probes `@n.xbias.xstart.nsg13_lv_nmos[ids]`; with the drawn bias the extracted devices are
renumbered and the run voids ("no such vector istart"). signoff/bias.toml judges the bias alone with
bias_alone, which reads no device. bias_start now reads the start device by its gate and source nets,
which extraction keeps (v(xbias.kick) - v(xbias.vn), figure start_vgs_mv: -357 mV at tt on the extracted
bias), and the bias's layout key entered signoff/khulomb.toml after that.

## Comparator: output columns beside outp and outn
Q and QB ran the full height 0.6 um from outp and outn and coupled 4.4 fF onto them; -1 mV read as
high at tt. They moved outside the rows (0.19 fF). The far gate's contact of the cross-coupled pair
under the near crossing track gave outp 0.22 fF more than outn (about 5 mV a fF), so +1.5 mV read
low; the pmos pair moved outside the resets and each crossing sits between two CK tracks, leaving
0.002 fF. A second CK track left floating showed as 0.53 fF of CK asymmetry until its column reached it.
The kit's cmim PCell draws TopMetal1 1.26 um wide on a 2 um cap (TM1.a); a 1.7 um strip covers it.

## Retime: clock wires and the chopper's clock lag
The first cut put 322 fF of wire on the retime (clock to Y 0.78 ns, 35 ps of half difference at tt).
One shared gate band, one track a clock phase and no column over a clocked gate brought it to 30.4 ps
at ss_cold, and same-direction neighbours to 26.4 ps, still over 20 ps. The chopper's second clock
inverter drove about 11 fF of wire and chckp trailed chckn by 105 ps, so the slave passed a one sooner
than a zero. Doubling that inverter (1u/2u) gave 10.7 ps at ss_cold; doubling the main clock's inverter
as well pushed Y to 32 ps, so only the chopper's changed.

## clkbuf: two small metal1 pads
The CLK contact's 0.26 x 0.26 um pad was under the metal1 minimum area (M1.d), and a via1 on a 0.26 um
pad at the end of a jog had no 0.05 um end cap (V1.c1). The pads are 0.26 x 0.4 and 0.3 x 0.3 um.

## Faults planted in a drawn cell's schematic stop biting
tests/faults/dac_gate_phase.patch and dac_pmos_width.patch edit ip/dac.spice. With the dac's layout key
in a configuration the benches simulate the extracted, unpatched dac, and dac_gate_phase gave "no item
of spec:dac_ron went from pass to fail" in a scratch configuration. The same slip planted in
layout/dac.py was caught by spec:dac_ron (75.6 kOhm at ss_cold). Every circuit fault of
signoff/khulomb.toml now patches the schematic and the drawing alike, with build = "make layout", so
the extracted netlist carries the slip and LVS still matches: dac_gate_phase (66.0 kOhm at tt in a
scratch copy), chop_phase (CH 250 ns from the DAC's edge at tt) and dac_pmos_width. Two first tries of
the last did not move the model: the TP side's pmos gates all on YB gave inl 15.4 ppm at tt, and every
pmos half drawn 40u wide 15.4 ppm, against 15.3 ppm on the unpatched extracted tree, because each
node keeps as much pmos on Y as on YB and their edge charges cancel. The fault is one pmos half 80u
wide, as it was in the schematic: the drawing adds 76u as a second pmos beside the block, on the same
nets, and LVS merges the two; 63.2 ppm at tt (51 ppm at tt on the schematic; its catch was at
ss_cold). A first layout form of chop_phase, the flip-flop's clock pins exchanged at its slice,
stopped layout/retime.py ("chckp and chckn share a track on s0 and meet"); the patch exchanges the
phases at every clocked gate of the slice instead.

## The model's noise groups named the front end's schematic devices
model/blocks.py told rin's and rref's noise by the instance names xrin* and xrref*; the extracted front
end numbers its devices (x0 to x33), so their noise would have gone to "bench sources and servo". The
groups now come from each unit's nets (an input or the rin chain, a dac end or the rref chain), read
from the netlist the run simulates, with tests on a schematic and an extracted netlist.

## Two layout scripts at once broke a pcell
`make -j2 layout` stopped layout/ota.py with "Error opening input file": two scripts made the same
kit PCell into the shared cache build/layout/pcells at once. The Makefile marks layout .NOTPARALLEL.

## The front end included twice
ip/modulator.spice included ip/frontend.spice; once frontend is a listed cell, signoff brings its
netlist into every deck, so the deck would have held two subcircuits of that name. The include left
modulator.spice, whose comment says where the front end comes from.

## trtol 3 stopped the power-up run at ss_cold
`make powerup` on f91c859 (31 minutes on 6 jobs) lost count_powerup at ss_cold to "Timestep too small"
at 115.25 us, a clock edge shortly after the reset's release, with xtrtol 3, which the 128-clock count
decks take. Its tt and ff_hot runs read +0.40 counts, and the four samples of powerup_edge +0.43 counts
each. The power-up decks went back to trtol 1 (ngspice's own choice beside XSPICE bridges): they run
outside CI, where their time matters less.

## The operating point lost with every leaf extracted
The clean-clone CI run of f6918f2, the first with every leaf extracted, ended SIGNOFF FAIL on three
items. cmfb_ac at ss_cold and 15 of the 60 offset_extremes draws fell back to ngspice's transient
operating point, and some of those failed it too ("Transient op failed, timestep too small"). Newton
began with "singular matrix" in the front end's rppd chains and took their internal nodes past
vmax. No one cell was to blame: putting any one of bias, frontend or dac back to its schematic made
the failing ss_cold deck converge, and leaving out the floating body nets did in one deck and not in
another. The loop that newton has to close is the fixture's servo around the OTA, which is open at dc
since Cint is; at gain 100 it was too stiff. At gain 10 every failing deck converged (cmfb_ac,
offset's 30 draws at ss_cold, the ss_cold_typical crossing's ota_ac) and the null at y = 1 read
0.153497 V at both gains; OUTP - OUTN stays under 2 mV, against the 10 mV that the measurements
accept. ota_fixture.inc and model_frontend.sp take 10.

The same run found bias_settle "not measured": the extracted bias settles 0.013 us after the ramp's end
at ss_cold, and signoff took so small a figure for one printed in the wrong unit. The bench now says
its settle_us is printed in us (as_printed). And ota_alone, in signoff/ota.toml, lost the front end
when modulator.spice stopped including it; it now includes ip/frontend.spice itself.

## trtol 3 stopped count_p135 at the ss_bcs crossing
In `make crossings` on f6918f2 (every leaf extracted) count_p135 stopped at the ss_bcs crossing (ss,
1.08 V, -40 C, bcs passives) on "Timestep too small" at 6.099 us, in the supply ramp. The same deck at
the same crossing ran through with xtrtol 1 in a scratch copy of d608ce5 (count +0.40, M = 122) and
stopped again with xtrtol 3 on d608ce5 itself. The count decks keep 3, on which the nine count runs of
CI's three corners and model_agree's three run through; the crossing stays a miss in doc/crossings.md
until the count decks' tolerance is settled for every crossing (trtol 1 costs about a quarter more
timepoints in every count run).

## The fold sinks left without headroom by the bias diodes' mismatch
ota_margin held at every corner without mismatch, but over 10 samples of ota_ac at ff_hot it read 47.5
to 82.5 mV (sigma 11.2 mV, always at the fold sinks; ota_ac on commit
152dfc8, extracted), and at the ff_wcs crossing 32.6 to 62.4 mV (the review's run). The cascode gate
came from a 0.2u/0.5u diode, 0.1 um2, whose Vgs mismatch (16 to 21 mV sigma from the mismatch table) moves both
fold drains one for one; at l = 0.5u its Vgs also fell at ff_hot against the l = 1u cascodes', so the
sinks had the least room at fast and hot while the cascodes had 35 mV more. Fix: xncas and xvref at
0.33u/1u (commit 972096e). Longer diodes were tried from the schematic first: 0.5u/2u and 1u/4u raised
the fold drains by 64 mV at ff_hot and lowered them by 31 mV at ss_cold, leaving the cascodes 34 mV;
0.32u/1u left the pair 199.8 mV of Vsd at sf_hot. Now 70.9 to 84.3 mV at ff_hot over 10 samples and
58.3 to 71.5 mV at ff_wcs (extracted), held by the row ota_margin_samples.

## ota_alone lost its operating point at ss_cold with the new bias diodes
`signoff run signoff/ota.toml` with xncas and xvref at 0.33u/1u failed its spec check: at ss_cold the
operating point fell back to a transient one, after gmin and source stepping failed, since the servo
of ota_alone starts newton from 0 V at gain 100. Fix: a .nodeset starts the servo at its expected null
of 0.15 V, as ota_fixture.inc does; then tt, ss_cold and ff_hot converge (81.7, 83.9 and 78.6 dB).

## ota_ac's fixture loses one ss_cold draw in ten, extracted
ota_ac over 10 samples at ss_cold, every leaf extracted, fell back to a transient operating point in
one draw, sample 7 with the 0.33u/1u diodes and sample 3 with the old 0.2u/0.5u ones (the draws differ
with the devices), after dynamic gmin, true gmin and source stepping failed; the post refuses the run.
The same 10 draws from the schematic all converge. No row runs ota_ac with samples at ss_cold in CI
(ota_margin_samples runs at ff_hot), but the crossings run that row's 10 samples at every crossing, so
a cold crossing may show it as not measured. Fixed by the nodesets of the section below on the
OTA's and the bias's nodes: ota_ac's 10 draws at ss_cold are all measured (ota_margin 74.3 to 86.7 mV),
and ota_ac with its 10 samples, cmfb_ac and frontend_null ran at the eight crossings without a transient
operating point (signoff sim on 08c5f13, extracted).

## chop_dynamic stopped without mismatch
Without mismatch the deck stopped at 2.85 us in its first run ("Timestep too small" at node refp, at
a falling clock edge where the dac switches), as the design review's fourth round found. The same
netlist cut to 5 us stopped at the same point with trtol 1, itl4 100, gmin 1e-10, maxord 2 or reltol
5e-5; it ran with chgtol 1e-16 (default 1e-14), with 1 pF on each reference pin, and without the
.ic on the integrator (whose operating point without mismatch is balanced, but which a mismatch draw
rails, so the .ic stays). The cause is the charge floor of the step control at that edge: refp is a
10 Ohm node with little capacitance. The deck sets chgtol 1e-16, which changes no device; its four
runs of 20.4 us then take about 3.2 minutes each at tt on one core.

## Trapezoidal steps stopped the count run in the supply ramp
To shorten CI, count_p135 was run with method=trap in its control section (with the 20 ns largest
step and tgood 12 us) on 152dfc8. A 50 us slice of count_p40 at tt had taken 18% fewer Newton
iterations than with gear, but the whole run stopped at ss_cold and at ff_hot on "Timestep too
small" at 6.06 us, in the supply ramp. The count decks keep gear, which the configuration sets for
every bench.

## A 4-clock chop bench does not stand for the 16-clock chop
To keep chop_dynamic short, its chopped runs were tried at a 4-clock half-period with both parts
scaled by 4/16, on the reasoning that each is a charge an edge whatever the rate. Run at tt without
mismatch, in scratch runs of an uncommitted work tree (the chop-edge term merged, the 4-clock deck),
the same deck chopped every 16 clocks read e =
+0.80 uV and a static part of +1.17 uV, where the scaled 4-clock figures gave +1.92 and +0.28 uV:
the charge that an edge leaves depends on how long the phase before it lasted, so the 4-clock bench
overstated e by 2.4 times and understated the static part by 4. The bench chops at the product's 16
clocks, one chop period for each alignment, and keeps the held runs at 4 clocks a stretch; what it
kept from the attempt is 1 pF at the reference pins in place of chgtol 1e-16 (about half the time,
the null moved by 0.14 uV) and a 20 ns largest step (0.02 uV).

## chop_dynamic stopped at refp with 1 pF of decoupling
With 1 pF at each reference pin and 20 ns steps, the 16-clock deck stopped on "Timestep too small" at
node refp in its first run, at a DAC edge: at tt without mismatch (6.85 us) and in sample 7 of ten
at tt (8.35 us), while the other nine samples ran through. refp is 10 Ohm to the bench source, so 1 pF
leaves a 10 ps node for the DAC's switching charge. Cut to its first 9 us, each failing run went
through with 100 pF at the pins (35 to 40 s), with 5 ns steps (39 to 41 s) or with chgtol 1e-16 (71 s).
The bench decouples its references with 100 pF, a 1 ns node, as a reference buffer's capacitor would.

## count_m135 stopped at ss_cold with a 20 ns largest step
The count decks took a 20 ns cap on the time step (tran 5n 142u 0 20n) after count_p135 and count_p40
ran through at every corner with it, with the same counts and v0. In the run of .ci/run on a clean
clone of 1b9c492, count_m135 at ss_cold stopped on "Timestep too small" at 59.5 us, a rising clock
edge in the controller's blank. The decks went back to the 5 ns cap of the tran step and kept the
shorter preamble (bias good at 12 us).

## offset_extremes lost two ss_cold draws to the operating point
In the same run, the draws of seeds 2 and 3 at ss_cold gave no operating point in the servo fixture (dynamic
gmin, true gmin and source stepping failed, then the transient op), in offset and in chop_offset
alike, since the OTA's bias diodes went to 0.33u/1u; the posts refuse a transient operating point, so
the row is not measured there. itl1 1000 and a nodeset of 0.56 V on the OTA's outputs did not help
that draw (scratch runs). Cause: from 0 V newton's direct iteration fails at every draw, at tt and ff_hot
too; in a scratch run of draw 2 it stopped with the CMFB nodes (CMO, cmref) and the bias's start-up
nodes (kick, pull) near 2 V against the 1.08 V supply and both outputs at the rail. The gmin and source
stepping that follow converge at most draws, but which draws they lose moves with anything that changes
newton's path: .options noopiter saved the op at draws 2 and 3 and lost the dc sweep's first point at
draws 2, 3 and 7; itl2 200 saved draw 3 alone; a nodeset on CMO alone saved both at 0.65 V and only
draw 3 at 0.70 V. At vcm 0, draw 25 of chop_offset converged through gmin stepping to a wrong point
(full scale 149.35 mV in one phase, 150.19 mV in the other), which the post refused. Fix:
ota_fixture.inc starts newton at the named nodes of the OTA and the bias, 35 nodesets midway between
the ss_cold and tt operating points of draw 1, the nodes that follow the supply written from vdd. The
OTA's nodes alone or the bias's alone left the direct iteration failing at some draws; with both it
converges at once in every offset run at ss_cold and ff_hot, in 29 of the 30 at tt (one through gmin
stepping) and in every chop_offset run at ss_cold (signoff sim on 08c5f13, extracted): offset_extremes
reads -6.24 to +6.54 mV at ss_cold over all 30 draws and -6.37 to +6.74 mV at ff_hot; chop_offset at
ss_cold -64.96 to +68.52 uV (30 of 30) and -88.84 to +94.03 uV at vcm 0. Draws that converged before
moved by at most 0.25 uV in vos_mv (ss_cold draw 30) and 12 uV in ota_margin (ota_ac, ss_cold draw 8),
where newton stops at the decks' reltol of 1e-4: with reltol 1e-6 the old and new starts give the same
figures (offset draws 8 and 30, ota_ac draws 1 and 8, scratch runs).

## The layout build raced another tree's on the kit's temporary file
The clean-clone run of .ci/run on 2f429b1 under `taskset -c 0,1` exited 2 although every configuration
ended PASS or OPEN: its first `make layout` stopped in layout/ota.py with "No such file or directory" for
bondpad_code_pre.py in the temporary folder. The kit's pcell library writes each preprocessed pcell module to a fixed
name in the temporary folder and deletes it once loaded, and another checkout on the machine was
drawing its leaves at the same moment. A planted fault's copy, which runs `make layout` beside the
other faults, can meet the same race. The Makefile now draws each tree's leaves with TMPDIR in its own
build/layout/tmp.

## model_agree refused the count decks' own stop
Once the count decks stopped 100 ns after the valid strobe, their logs said "tran simulation
interrupted", and the model's runner, which voids a run on any interruption, refused model_agree's
three count runs in the clean-clone run of db9d6a0 (SIGNOFF FAIL, the four model_agree rows not
measured). The runner now takes an interruption only when the deck's own stop condition is met on one
of the three lines before it (model/blocks.py, log_trouble, with tests); any other interruption, an
error, a fatal line or too small a timestep still fails the run. model_agree then met its rows at tt
(0, 0, 0 counts, 0.011 steps rms; signoff sim on 2f429b1).

## A control-section option was lost at reset
comparator_tran's tighter step control (reltol 1e-5, trtol 1) first stood in the control section.
ngspice dropped it at the `reset` between the deck's two runs, so the second run went back to reltol
1e-4 unseen. The option is now a netlist `.option`, which holds for both runs.
