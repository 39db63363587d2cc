# khulomb

khulomb is the current-sense front end of a battery fuel-gauge channel, for IHP SG13G2 (sg13_lv MOS,
1.08 to 1.32 V, -40 to 85 C). It turns a low-side shunt voltage of +/-150 mV, at a common mode of 0 to
50 mV, into a bit stream and an up/down count. The circuit is a clock-synchronized charge-balance
modulator, a first-order continuous-time delta-sigma loop. Each feedback packet is the bench
reference current held for exactly one clock period: a flip-flop retimes the comparator's decision on
the falling clock edge, so the packet neither depends on an RC one-shot nor moves with the
comparator's delay. After N clocks with M ones, (2M - N)/N = Vin / 150 mV.

The OTA's first stage is chopped in the product's normal mode. Its offset and 1/f noise become a
square wave at a thirty-second of the clock (62.5 kHz), which the integrator averages out over each chop period, so the
loop balances the input alone and the whole +/-150 mV range converts whatever the OTA's offset. The
plain mode, with the chopper held in one phase, is kept for test and characterisation.

## Block diagram

```
           Rin 200k        XP                  Cint 16p
 INP  ----/\/\----+--------+-----------------||--------+
 TP   ----/\/\----+        |   +------------+          |
           Rref 399k       +---| INN   OUTP |----------+---- OUTP --> comparator INN
                               |    ota     |
           Rref 399k       +---| INP   OUTN |----------+---- OUTN --> comparator INP
 TN   ----/\/\----+        |   +--+---+---+-+          |     StrongARM + SR latch, on CK
 INN  ----/\/\----+--------+------|---|---|--||--------+           | Q, QB
           Rin 200k        XN     IB CMO-CMI  Cint 16p             v
                                  ^                      retime: flip-flops on CKB rising
                        bias -----'                      (CLK falling), Y = BIT and YB; CH, CHB
 REFP 0.30 V --+
 REFN 0 V    --+--> dac: Y = 1 ties TP to REFN and TN to REFP; Y = 0 the reverse  <-- Y, YB
 CLK --> clkbuf --> CK (comparator), CKB (retime)         BIT --> khulomb_ctrl
 CHOP (khulomb_ctrl chop_o) --> retime --> CH, CHB --> the OTA's input and output choppers
```

A positive input puts more current into XP, which drives OUTP down. The comparator sees OUTN on its
INP and decides Q = 1, the retime makes Y = 1 on the next falling clock edge, and Y = 1 takes the
full-scale current Vref/Rref out of I(XP) - I(XN) for exactly one period. Both sides switch at the same
instant, so the summing-node common mode and the reference load do not move with the bit.

The OTA holds two choppers. The input chopper (NMOS switches) sits at the pair's gates, and the
output chopper (transmission gates) between the first stage's differential output, where the
cascode drains meet, and the stage nodes that drive the second stage and the Miller capacitors. Every
device of the first stage is inside the chopped region and neither chopper carries DC current. The
controller's chop_o toggles every 16 clocks, and the retime loads it on the falling clock edge with
the bit, so the chop changes on the DAC's edge, 250 ns before the comparator samples. CH and CHB come
from one flip-flop with complementary outputs. The input pair is 16u/0.5u: at each chop edge the
summing nodes recharge the swapped gates with a charge that follows the bit of the packet before the
edge, not the chop (doc/attempts/chop_dynamic-2.md). Over a run this bit-linked charge is no offset:
near an input whose bit pattern locks to the chop, the bits at the chop edges are not a fair sample of
the input, and the charge widens the dead zones. A charge an edge, it costs less INL the longer the
chop phase, which is why the half-period is 16 clocks and not 4 (doc/attempts/chop_period.md). The front end's Rin
and Rref units are rppd strips 2 um wide: their mismatch sits outside the chopper and sets most of the
chopped offset's static residue (doc/attempts/chop_offset-2.md).

| cell | file | what it holds |
|---|---|---|
| frontend | `ip/frontend.spice`, drawn by `layout/frontend.py` | Rin (8 rppd units) and Rref (16 units) in one interleaved row, Cint (8 cap_cmim units) in common centroid |
| bias | `ip/bias.spice`, drawn by `layout/bias.py` | beta multiplier with an rppd resistor and a start-up device; a cascoded output copy sinks 5 uA from the OTA's PMOS diode |
| ota | `ip/ota.spice`, drawn by `layout/ota.py` | PMOS pair folded into NMOS cascodes, input and output choppers on CH and CHB, Miller second stage, continuous-time CMFB with CMO and CMI as pins |
| comparator | `ip/comparator.spice`, drawn by `layout/comparator.py` | StrongARM, buffers and a NAND SR latch |
| retime | `ip/retime.spice`, drawn by `layout/retime.py` | static master-slave flip-flops on CKB rising: two alike for Y and YB, and one with complementary outputs CH and CHB for CHOP |
| dac | `ip/dac.spice`, drawn by `layout/dac.py` | four transmission gates steering TP and TN between REFP and REFN |
| clkbuf | `ip/clkbuf.spice`, drawn by `layout/clkbuf.py` | clock receiver and phase splitter |
| modulator | `ip/modulator.spice` | ports VDD VSS INP INN REFP REFN CLK CHOP BIT: the seven cells, CMO joined to CMI, the estimated wire loads between cells |

The bias cell's start-up device is off once the core runs (bias_start reads its gate 0.36 V under its
source at tt, start_vgs_mv, on the extracted bias, in a scratch run of the work tree before it was
committed), but the weak pull-up that drives its gate draws a steady 0.1 uA at tt and 0.18 uA at ff_hot, read in a
scratch run outside CI.

Devices were sized from the gm/ID, delay and mismatch tables in `sizing/tables` (see
`sizing/README.md`; `make tables` regenerates them). Each device's comment gives its table point.

## Drawn core

Every leaf of the modulator is drawn: frontend, bias, ota, comparator, retime, dac and clkbuf. `make
layout` runs `layout/<cell>.py` for each, which has KLayout make the kit's PCells one at a time and
places and wires them with gdstk into `build/layout/<cell>.gds` (never committed). Each script is short,
with its own size table repeating `ip/<cell>.spice` and no router: every wire is drawn at a coordinate
the script computes. `doc/layout.md` gives each block's generated picture (`doc/<cell>_layout.png`,
`make doc/<cell>_layout.png`), size, arrangement and what it leaves out, and explains the floating
nets of the extracted netlists (the rppd strips' bodies); `doc/ota_layout.md` describes the OTA's rows.

The matching is drawn into each leaf. In the OTA the input pair is a common centroid with a dummy at
each end, the fold sinks and top sources are interdigitated, the two CMFB pairs share one diffusion,
and the Miller caps, zero resistors and the two chopper switch groups are mirrored about the pair's
axis; the CH and CHB columns run at the cell's two sides, so that each couples alike to both sides'
chopped nodes, and every port and every inner net that a bench probes is labelled on metal in the top
cell. The front end's 24 rppd units stand in one row, mirror-symmetric about its centre so that rin and
rref of both sides share one centroid, with a dummy at each end, and cint's eight units stand in a
checkerboard of two columns. The comparator, DAC and clock buffer are mirrored about their axes, the
retime's three flip-flops are drawn alike, and the bias's resistor runs between two dummy strips.

`signoff/<cell>.toml` (kind analog) judges each leaf alone: the kit's DRC deck, LVS against
`ip/<cell>.spice`, and one row of the extracted leaf: the OTA's DC gain in bench ota_alone (biased from
a 5 uA bench source, loaded by the integrator's passives and the comparator's input), the front end's
full scale from its drawn passives, the bias current after start-up, the comparator's decision time for
1 mV, the retime's rise/fall half difference, the DAC's on-resistance and the clock buffer's skew.
`signoff/khulomb.toml` now gives every leaf its layout with parasitics "c", so every bench of the whole
modulator simulates the extracted netlists, capacitance only; the estimated loads between cells stay in
`ip/modulator.spice` until a top level is drawn.

## Controller

`rtl/khulomb_ctrl.sv` counts the bit stream. In the whole-circuit benches it runs as RTL in ngspice's
d_cosim (Icarus).

| port | dir | width | function |
|---|---|---|---|
| clk | in | 1 | modulator clock; BIT is sampled on the rising edge, 250 ns from any DAC edge |
| rst_n | in | 1 | asynchronous reset, low active |
| bit_i | in | 1 | BIT from the modulator |
| chop_en_i | in | 1 | high for the chopped mode (the product's), low for the plain mode |
| n_i | in | 19 | window length N, 1 to 2^18, taken at each window's start |
| m_o | out | 19 | ones counted in the last window |
| q_o | out | 20 | up/down count 2M - N, two's complement |
| valid_o | out | 1 | one-clock strobe with each new m_o and q_o |
| err_o | out | 1 | N was 0 or above 2^18 at a window's start; outputs held |
| ovr_o | out | 1 | bit_i has not changed for 4096 clocks (over range) |
| chop_o | out | 1 | chop phase to the modulator's CHOP pin, toggling every 16 clocks while chop_en_i is high, low otherwise |

After reset the controller ignores bit_i for 64 clocks, longer than the bias takes to settle, then
arms once bit_i has shown both values. Windows then follow back to back with no clock lost between
them, so counts add up to charge. Reset must be released only with VDD valid and CLK running.
ovr_o rises on the clock at which bit_i has held one value for 4096 samples (abs(x) above 0.9995)
and falls at its next change. chop_o runs from reset release, free, through the blank and the
arming, so a loop that an offset holds past full scale at power-up still starts chopping. Any 32k
consecutive clocks hold whole chop periods, and a window whose N is not a multiple of 32 keeps at most
16 clocks of offset, whose sign alternates from window to window. The half-period is the parameter
CHOP_HALF of `rtl/khulomb_ctrl.sv`.

The controller has three checks of its own, each a command bench of signoff/khulomb.toml that no
corner bears on. logic_tb (`tests/logic/khulomb_ctrl_tb.sv`) compares every output on every clock
with a plain reference model (`tests/logic/khulomb_ctrl_model.sv`) over fixed-seed streams, and checks
from the stream itself that each window is exactly the N taken at its start and follows the last one
with no clock lost. logic_reset (`tests/logic/khulomb_ctrl_reset_tb.sv`) resets from unknown inputs
and counts every output bit that is x or z afterwards. flow (`flow/run.sh`) takes the controller
through the kit's stock OpenROAD flow at the 2 MHz clock with slow and fast Liberty and a 5% derate,
and reads route violations and slack from the routed database, one corner at a time.

## Model

`model/` is the loop model (numpy, numba). In units of the integrator's step, with x = Vin/FS and the
chop phase c[n] = +/-1 of packet n (held at +1 in the plain mode):

```
y[n]   = sign(v[n] + c[n-1] d)
v[n+1] = (1 - eps) v[n] + x + (c[n-1] + c[n])/2 (vos + n_ota[n]) + n_res[n] + leak
         + a y[n-1] (1 - c[n-1] c[n])/2 - p(y[n-1], y[n])
p(a,b) = w1 a + w0 b + constant + transition (1 - a b)
```

The chop changes on the DAC's edge, so a packet that straddles a chop edge carries half of each
phase's offset, and the comparator sees the OTA's output step c[n-1] d of the phase that edge set,
with d = Vos (1 + Cx/Cint)/s. The first stage's offset vos and noise n_ota take the chop sign. The
unchopped residue (the second stage, the chopper's charge), its noise n_res and the summing-node leak
do not. At each chop edge, where (1 - c[n-1] c[n])/2 is 1, the bit-linked charge adds a y[n-1], with
a = h e / FS for the input-referred part e measured over a chop phase of h clocks.

Each parameter comes from block simulations that the model bench runs itself at the corner, through
signoff's header and netlist. The front end's servo nulls in both chopper phases
(`benches/model_frontend.sp`, with the extracted OTA) give full scale, eps, the first stage's offset
(half their difference), the unchopped residue (their mean less the leak) and the summing-node
leakage, with 1 + Cx/Cint and 1 + Rin/Rref from a 100 kHz run. A transient of the real clkbuf,
comparator, retime, dac and front end (`benches/model_edges.sp`) gives the packet weights w1 and w0
(the delay of both edges through Rref's distributed capacitance) and the rise-fall charge. The
chop_dynamic deck, run without mismatch, gives e (below). .noise
gives the input-referred noise, white and 1/f, split by device into the chopped first stage and the
unchopped rest, and turned into fixed-seed sequences a clock. The model's log names each parameter,
its value and the simulation it came from. Its noise figure is an estimate from .noise, since
ngspice's devices are silent in transient.

The bench `model` prints, for the chopped mode, inl_ppm over windows of 2^18 clocks at 41 evenly
spaced inputs plus dense points eps/4 apart across +/-eps around every effective x = p/q with q <= 32
(every pattern that can lock to a chop period of 32 clocks), the widest dead zone at every p/q with
q <= 8 (each zone's width is in its log), noise_ppm (the spread of 64 fixed-seed
windows) and inl_offset_ppm, the INL over +/-150 mV with +9 and with -9 mV of OTA offset. The plain
mode's INL, noise and INL with offset are printed beside them (inl_plain_ppm, noise_plain_ppm,
inl_plain_vos_*). The noise is taken at 18.5 mV, clear of the dead zones. Near zero input, where the
bit pattern locks to the chop, the bit-linked charge makes the spread of windows larger. The bench
`model_agree` runs the three 128-clock count decks again at tt and the model from each run's input,
start state and chop sequence, and prints the model's count less the transistors'. It also drives
the model with each run's own decisions and chop phases and prints track_rms_steps, the rms of the
model's integrator state less the transistors' (OUTN - OUTP)/s at each comparator edge. A packet
weight of 0.9 gives 0.28 steps and a 2% full-scale error 1.1 steps on the recorded runs
(tests/test_model.py), against the row's 0.1. `make model-tt` runs the model alone at tt.

The bench `chop_dynamic` measures what the chopper's switching adds. It is a transient of the whole
modulator's cells with the comparator's decisions and the chop given by sources, the DAC alternating
so that its packets cancel in pairs, in four runs of one mismatch draw: chopped with the bit of the
packet before every chop edge at 0, chopped with it at 1, each over one chop period at zero input,
and each phase held at zero input and at +20 mV, which gives the drift a volt of input. Each run's
null is the input at which the integrator does not drift. The bit-linked part e is half the
difference of the two chopped nulls, and the static part is their mean less the held phases' mean.
The bench chops every 4 clocks to keep its runs short. Both parts are a charge an edge, so over the
product's 16-clock phase they are a quarter of the bench's figures: e_uv and static_uv are given at
16 clocks, e_bench_uv and static_bench_uv at 4. The post also runs the loop model's chop-edge term
on each chopped run's own bits and chop phases with that e, and edge_term_error_uv is the model's
drift difference between the two alignments less the transistors'.

## Results

Every row below comes from one run of `.ci/run` on a clean clone of commit 2f429b1 with an empty HOME
(2026-12-25), under `taskset -c 0,1` (2 cores), at tt (1.2 V, 27 C, vcm 25 mV), ss_cold (ss, 1.08 V,
-40 C, wcs passives, vcm 50 mV) and ff_hot (ff, 1.32 V, 85 C, bcs passives, vcm 0), with every leaf
drawn and extracted (capacitance only) and the estimated loads between cells of ip/modulator.spice.
The count rows, idd and the model run in the chopped mode with the 16-clock chop; the DC and AC
benches hold the chopper in one phase. signoff/khulomb.toml ended SIGNOFF OPEN (46 of 48 items; the
two misses are chop_dynamic and chop_dynamic_extremes, listed in signoff/pending; five of five planted
faults caught) and every leaf configuration SIGNOFF PASS. The run itself exited 2, because its first
`make layout` lost the kit's temporary file to another checkout drawing at the same moment
(doc/failures.md; mended on faec643), and took 106 min 16 s. The 8-core runs of faec643 and 37c3188
exited 0 after 41 min 48 s and 87 min 33 s with the same verdicts and the same two listed rows.
`doc/datasheet.md` and its curves are generated from the run of 37c3188, whose figures are this run's
but for the comparator's two rows, which come from its changed deck, as do those further down.

| row | limit | tt | worst corner | source |
|---|---|---|---|---|
| count error at -135 mV, 128 clocks (count_m135) | +/-2 counts | -0.40 (M = 6) | -0.40, every corner | extracted |
| count error at +40 mV, 128 clocks (count_p40) | +/-2 counts | -0.07 (M = 81) | -0.07, every corner | extracted |
| count error at +135 mV, 128 clocks (count_p135) | +/-2 counts | +0.40 (M = 122) | +0.40, every corner | extracted |
| supply current while converting (idd) | <= 300 uA | 122.6 uA | tt only | extracted |
| OTA DC gain (ota_gain) | >= 60 dB | | 77.3 dB at ff_hot | extracted |
| OTA unity-gain frequency (ota_ugf) | >= 12 MHz | | 21.8 MHz at ss_cold | extracted |
| OTA phase margin (ota_pm) | >= 60 deg | 92.3 deg | 87.3 deg at ff_hot | extracted |
| CMFB loop phase margin (cmfb_pm) | >= 60 deg | 79.4 deg | 76.1 deg at ff_hot | extracted |
| untrimmed input offset, plain mode (offset) | <= 9 mV | 6.65 mV (30 samples) | tt only | extracted |
| offset at the extremes (offset_extremes, project row) | <= 9 mV | | 6.74 mV at ff_hot; 6.54 mV at ss_cold | extracted |
| bias settling after a 10 us ramp (bias_settle) | <= 20 us | 0 us after the ramp's end | 0.013 us at ss_cold | extracted |
| bias current after start-up (bias_start) | >= 1 uA | 5.00 uA | 3.10 uA at ss_cold | extracted |
| least Vds - Vdsat in the OTA (ota_margin, project row) | >= 50 mV | 83.1 mV | 79.0 mV at ss_cold | extracted |
| the same over 10 samples at ff_hot (ota_margin_samples, project row) | >= 50 mV | | 70.9 to 84.3 mV | extracted |
| OTA gain with OUTP - OUTN held at +/-115 mV (ota_swing_gain, project row) | >= 60 dB | 81.6 dB | 77.2 dB at ff_hot | extracted |
| least Vds - Vdsat at that swing (ota_swing_margin, project row) | >= 50 mV | 73.0 mV | 63.5 mV at ss_cold | extracted |
| full scale (full_scale, project row) | 150.0 to 150.5 mV | | 150.18 to 150.28 mV | extracted |
| model against transistors (model_m135, model_p40, model_p135) | +/-1 count | 0 / 0 / 0 | tt only | model and extracted |
| model's state against the transistors' (model_track, project row) | <= 0.1 steps rms | 0.011 steps | tt only | model and extracted |
| INL, 2^18 clocks, chopped, with the bit-linked charge (inl) | <= 100 ppm | 17.9 ppm | 22.2 at ss_cold, 23.2 ppm at ff_hot | model |
| INL, stretch (inl_stretch) | <= 30 ppm | 17.9 ppm | 23.2 ppm at ff_hot | model |
| INL with +9 and -9 mV of OTA offset (inl_offset, project row) | <= 100 ppm | 19.5 ppm | 32.1 ppm at ff_hot | model |
| conversion noise at 18.5 mV, stretch (noise_stretch), .noise estimate | <= 10 ppm | 3.7 ppm | 5.7 ppm at ff_hot | model |
| chopped offset, one window, static residue (chop_offset, project row) | +/-100 uV | -82.4 to +88.5 uV (30 samples) | tt only | extracted |
| the same at the extremes (chop_offset_extremes, chop_offset_vcm0, stretch) | +/-100 uV | -94.2 to +101.1 uV at vcm 0 | -110.3 to +118.7 uV at ff_hot; -65.0 to +68.5 uV at ss_cold | extracted |
| static part of the chopper's switching (chop_dynamic, project row) | +/-15 uV | -15.2 to +19.3 uV (10 samples), listed | ss_cold +17.1 uV (3 samples), listed | extracted |
| bit-linked part e at the 16-clock chop (chop_dynamic e_uv, printed) | none | +0.55 to +0.80 uV | +1.76 to +2.09 uV at ss_cold, -0.81 to -0.95 uV at ff_hot | extracted |
| the model's chop-edge term against the transistors (chop_edge_term, project row) | +/-1 uV | 0 to rounding | every corner | model and extracted |
| chop edge against the DAC edge (chop_edges, project row) | <= 1000 ps | | 167.1 ps at ss_cold | extracted |
| plain mode's count at +135 mV (count_plain_p135, project row) | +/-2 counts | +0.40 | tt only | extracted |
| controller bench, reset test, flow | 0 failures, 0 unknown, 0 violations, slack >= 0 | 3377 windows, 0 failures; 0 unknown; setup 246.0 / 248.2 ns, hold 0.366 / 0.126 ns at slow / fast | no corner | RTL, routed netlist |

One window's offset, what the chopped mode leaves outside its chopper, is the static residue of
chop_offset: with 30 samples, |mean| + 3 sigma is 88 uV at tt with vcm 25 mV, 101 uV at tt with vcm 0
(where Rin's and Rref's ratio errors meet the largest common-mode currents), 69 uV at ss_cold with
vcm 50 mV and 119 uV at ff_hot with vcm 0. The specification's 100 uV therefore holds at tt with a
common mode of 25 mV and at ss_cold, and not at vcm 0 or at ff_hot; polarity switching of the whole
front end is the mode planned to cancel it over a pair of windows.

The chop's half-period is 16 clocks, chosen with the loop model at each corner's parameters
(doc/attempts/chop_period.md): with the bit-linked charge, only 16 clocks keeps the INL under 30 ppm
at ff_hot (26.4 ppm, against 44.9 at 4 clocks, with e measured at 4 clocks). The state then swings
+/-3.3 steps with 9 mV of OTA offset, +/-94 mV differential at ff_hot (model). Bench ota_swing holds
the OTA's outputs at +/-115 mV, the plan's larger estimate: its least DC gain is 77.2 dB at ff_hot and
its least margin out of triode 63.5 mV at ss_cold, in the CMFB tail on the lower output (rows
ota_swing_gain and ota_swing_margin, signoff sim on ad0366c, extracted). Bench comparator_tran
decides -1 mV right after +115 mV and +1 mV right after -115 mV, at input common modes of 0.54 V (below
the 0.5475 V of that swing at ss_cold) and 0.60 V: every decision has the right polarity, and the worst
1 mV decision takes 2.18 / 4.13 / 1.54 ns at tt / ss_cold / ff_hot, and one right after a large input
is at most 4 ps slower than the same polarity after 1 mV (signoff sim on c25ed31, extracted).

The crossings (`make crossings`, `doc/crossings.md`) and the power-up runs (`make powerup`,
`doc/powerup.md`) have not run on this tree; those pages hold the runs of d608ce5 and f91c859.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`).
It runs every bench at the specification's corners, compares the project's copy of the locked limits,
and judges each row. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, the list of rows not met and parts
not built yet, which CI prints.

## Use

```
make            # makes build/venv, builds the controller and every layout, and runs count_p40 at tt, printing the count
make test       # runs the tests and signoff run on every configuration in signoff/, failing unless each ends PASS or OPEN
make layout     # writes build/layout/<cell>.gds for the seven drawn leaves, one at a time
make crossings  # the crossings outside CI, rendered into doc/crossings.md
make powerup    # the power-up runs outside CI (count_powerup, count_powerup_edge), recorded in doc/powerup.md
make datasheet  # doc/datasheet.md and its curves, from the last signoff run of each configuration
```

Every target that runs Python first makes `build/venv` from `requirements.txt` (the pinned packages) and puts it
first on PATH, so the benches' post scripts and the model run in it. `.ci/run` installs the Debian packages
it uses, makes the venv, the controller image and the layout once, then runs `make` beside `make test`.
signoff gets one job a core less one above 4 cores and one a core on 4 or fewer, and `make signoff`
runs the leaf configurations one after another on one job beside signoff/khulomb.toml. `doc/ci_time.md`
has where the time of a 128-clock count run goes and what was changed for it: the count decks stop
just after the valid strobe, and the block transients take long steps between the clock edges. It needs
ngspice with d_cosim, Icarus Verilog, KLayout, Magic, Netgen, signoff and the ihp-sg13g2 kit under
`$PDK_ROOT`.

## Documents

- `doc/design_review.rst`: the review of the plan, its failing cases and fixes.
- `doc/review.md`: each review finding with the test that shows its fix and the latest result.
- `doc/failures.md`: design failures met, with cause and fix.
- `doc/crossings.md`: every figure at the crossings, with the commit it ran on.
- `doc/powerup.md`: the power-up runs, with the commit they ran on.
- `doc/layout.md`: every drawn leaf, its picture, arrangement and checks.
- `doc/ota_layout.md`: the drawn OTA's rows, matching and checks.
- `doc/ci_time.md`: the profile of a count run and the CI time.
- `doc/attempts/`: the records of the attempts at rows that took more than one, and the choice of the
  chop half-period (`chop_period.md`).
