# khulomb datasheet

Generated with its curves by `make datasheet` (datasheet/) from the sign-off run of signoff/khulomb.toml on commit 46157ca0ccd3; edit the generator, not this page.

khulomb is the current-sense front end of a battery fuel-gauge channel on IHP SG13G2. It converts a low-side shunt voltage of +/-150 mV, at a common mode of 0 to 50 mV, into a bit stream and an up/down count. The circuit is a clock-synchronized charge-balance modulator, a first-order continuous-time delta-sigma loop. Each feedback packet is the reference current held for exactly one clock period, switched by a flip-flop on the falling clock edge, so neither an RC one-shot nor the comparator's delay sets the packet. After N clocks with M ones, (2M - N)/N = Vin / FS, with FS = 150 mV.

The modulator (ip/modulator.spice) joins its leaves: the front end's input and reference resistors and integrating capacitors, the OTA with its common-mode feedback, the bias, a StrongARM comparator, the retiming flip-flops, the DAC's transmission gates and the clock buffer, each drawn (layout/<cell>.py) and simulated from its extracted netlist. The controller khulomb_ctrl (rtl/khulomb_ctrl.sv) counts the bit stream over windows of N clocks.

## Pins

Modulator:

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | 0 V, the substrate and every cell's return |
| INP, INN | input | shunt voltage, each pin through Rin (200 kOhm) to its summing node |
| REFP, REFN | input | reference from the bench, 0.30 V and 0 V, each loaded by one Rref at all times |
| CLK | input | 2 MHz clock from the bench |
| CHOP | input | chop phase from the controller's chop_o, loaded on the falling clock edge; held for the plain mode |
| BIT | output | the retimed decision Y, changes on the falling clock edge; drives the controller's bit_i |

Controller:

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
| chop_o | out | 1 | chop phase to the modulator's CHOP pin, toggling every 4 clocks while chop_en_i is high, low otherwise |

## Operating conditions

| quantity | value | unit |
|---|---|---|
| supply VDD | 1.08 to 1.32, 1.2 typical | V |
| temperature | -40 to 85, 27 typical | C |
| differential input INP - INN | -150 to 150 | mV |
| input common mode | 0 to 50, 25 typical | mV |
| clock CLK | 2 | MHz |
| reference REFP - REFN, with REFN at VSS | 0.30 | V |

The results below hold at these corners:

| corner | MOS | VDD (V) | temperature (C) | resistors, capacitors | common mode (mV) |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical | 25 |
| ss_cold | ss | 1.08 | -40 | wcs | 50 |
| ff_hot | ff | 1.32 | 85 | bcs | 0 |

## Transfer and linear range

Full scale is set by the reference, Rin and Rref with the DAC gate in series: FS = (REFP - REFN) Rin / (Rref + Ron). The front-end null gives FS of 150.18 mV or more at every corner (row full_scale).

In the chopped mode, the product's, the OTA's first stage is chopped at an eighth of the clock, so its offset and 1/f noise average out over each chop period and the whole +/-150 mV range converts. What stays is the static residue outside the chopper (row chop_offset) and the chopper's own switching (row chop_dynamic).

In the plain mode (chop_en_i low, CH held) the untrimmed input offset lies within +/-6.83 mV (rows offset and offset_extremes, mean +/- 3 sigma of 30 mismatch samples). An offset shifts the input that the loop balances, so the linear range is +/-(FS - abs(Vos)), at least +/-143.35 mV from these figures; an input beyond it on the side of the offset overloads the loop, and the controller raises ovr_o. Zero-current calibration removes the offset in either mode: with no current in the shunt, the product counts one window and subtracts that count, scaled to the window length, from every later one.

## Chopped and plain modes

The two modes side by side, from the same run. The model's figures are at each corner's block parameters.

| quantity | chopped | plain | unit | source |
|---|---|---|---|---|
| input offset, mean - 3 sigma to mean + 3 sigma, 30 samples at tt | -80.7 to 87.8 | -5213 to 6751 | uV | rows chop_offset and offset, transistors |
| INL over +/-150 mV, 2^18 clocks, tt / ss_cold / ff_hot | 15.34 / 15.6 / 21.09 | 15.34 / 15.94 / 21.06 | ppm | model |
| INL with +9 and -9 mV of OTA offset, the worse, tt / ss_cold / ff_hot | 14.03 / 15.92 / 20.06 | 56888 / 57521 / 56733 | ppm | model |
| conversion noise, rms of 2^18-clock windows (.noise estimate), tt / ss_cold / ff_hot | 5.171 / 5.119 / 5.474 | 234 / 200.5 / 258.8 | ppm | model |

## Results

Each row of the specification and the project's own rows, over the corners that the row holds. Source 'extracted' means the bench held the extracted layout (capacitance only) of the drawn cells it uses; 'schematic' means no drawn cell took part; 'model' rows come from the loop model at the corner's block parameters. Status is signoff's judgement in this run; 'open' rows are listed in signoff/pending.

| row | limit | min | typ | max | unit | corners | source | status |
|---|---|---|---|---|---|---|---|---|
| count error at -135 mV, 128 clocks, typical (count_m135_tt) | -2 to 2 | -0.4 | -0.4 | -0.4 | counts | tt only | extracted | met |
| count error at +40 mV, 128 clocks, typical (count_p40_tt) | -2 to 2 | -0.06667 | -0.06667 | -0.06667 | counts | tt only | extracted | met |
| count error at +135 mV, 128 clocks, typical (count_p135_tt) | -2 to 2 | 0.4 | 0.4 | 0.4 | counts | tt only | extracted | met |
| count error at -135 mV, 128 clocks, every corner (count_m135) | -2 to 2 | -0.4 | -0.4 | -0.4 | counts | tt, ss_cold, ff_hot | extracted | met |
| count error at +40 mV, 128 clocks, every corner (count_p40) | -2 to 2 | -0.06667 | -0.06667 | -0.06667 | counts | tt, ss_cold, ff_hot | extracted | met |
| count error at +135 mV, 128 clocks, every corner (count_p135) | -2 to 2 | 0.4 | 0.4 | 0.4 | counts | tt, ss_cold, ff_hot | extracted | met |
| OTA DC gain (ota_gain) | >= 60 | 77.72 | 81.65 | 84.93 | dB | tt, ss_cold, ff_hot | extracted | met |
| OTA unity-gain frequency in the integrator loop (ota_ugf) | >= 12 | 21.79 | 27.56 | 32.43 | MHz | tt, ss_cold, ff_hot | extracted | met |
| OTA phase margin in the integrator loop (ota_pm) | >= 60 | 87.11 | 92.27 | 92.27 | deg | tt, ss_cold, ff_hot | extracted | met |
| phase margin of the OTA's common-mode feedback loop (cmfb_pm) | >= 60 | 76.13 | 79.48 | 80.43 | deg | tt, ss_cold, ff_hot | extracted | met |
| untrimmed input offset, mean +/- 3 sigma (offset) | -9 to 9 | -5.213 | 0.7687 | 6.751 | mV | tt, 3sigma of 30 samples (typ is the mean) | extracted | met |
| bias within 1% of final, after a 10 us supply ramp (bias_settle) | <= 20 | 0 | 0 | 0.01264 | us | tt, ss_cold, ff_hot | extracted | met |
| bias current after start-up (the zero state gives nA) (bias_start) | >= 1 | 3.102 | 4.996 | 7.527 | uA | tt, ss_cold, ff_hot | extracted | met |
| supply current while converting (idd) | <= 300 | 122.8 | 122.8 | 122.8 | uA | tt only | extracted | met |
| model count minus transistor count, -135 mV, 128 clocks (model_m135) | -1 to 1 | 0 | 0 | 0 | counts | tt only | model | met |
| model count minus transistor count, +40 mV, 128 clocks (model_p40) | -1 to 1 | 0 | 0 | 0 | counts | tt only | model | met |
| model count minus transistor count, +135 mV, 128 clocks (model_p135) | -1 to 1 | 0 | 0 | 0 | counts | tt only | model | met |
| INL over a 2^18-clock window, model at the corner's block parameters (inl) | <= 100 | 15.34 | 15.34 | 21.09 | ppm | tt, ss_cold, ff_hot | model | met |
| INL, stretch (inl_stretch) | <= 30 | 15.34 | 15.34 | 21.09 | ppm | tt, ss_cold, ff_hot | model | not met (stretch, gates nothing) |
| conversion noise over a 2^18-clock window, rms, model (.noise estimate) (noise_stretch) | <= 10 | 5.119 | 5.171 | 5.474 | ppm | tt, ss_cold, ff_hot | model | not met (stretch, gates nothing) |
| controller bench failures against its reference model (logic_bench) | <= 0 | 0 | 0 | 0 | failures | tt only | RTL | met |
| windows the controller bench checked (logic_checks) | >= 100 | 3376 | 3376 | 3376 | windows | tt only | RTL | met |
| outputs unknown after reset, Icarus (logic_reset) | <= 0 | 0 | 0 | 0 | outputs | tt only | RTL | met |
| violations after detailed routing (flow_route) | <= 0 | 0 | 0 | 0 | violations | tt only | routed netlist | met |
| worst setup slack, slow corner, 5% derate (flow_setup_slow) | >= 0 | 245.7 | 245.7 | 245.7 | ns | tt only | routed netlist | met |
| worst hold slack, slow corner, 5% derate (flow_hold_slow) | >= 0 | 0.36 | 0.36 | 0.36 | ns | tt only | routed netlist | met |
| worst setup slack, fast corner, 5% derate (flow_setup_fast) | >= 0 | 248.1 | 248.1 | 248.1 | ns | tt only | routed netlist | met |
| worst hold slack, fast corner, 5% derate (flow_hold_fast) | >= 0 | 0.121 | 0.121 | 0.121 | ns | tt only | routed netlist | met |
| on-resistance of the worst conducting DAC gate; Rref is drawn 1 kOhm short of 2 Rin (dac_ron, project row) | <= 1 | 0.2403 | 0.3209 | 0.6813 | kOhm | tt, ss_cold, ff_hot | extracted | met |
| source-drain voltage of the OTA input pair at the operating point (pair_vsd, project row) | >= 200 | 250.5 | 331.6 | 399 | mV | tt, ss_cold, ff_hot | extracted | met |
| comparator decision time for a 1 mV input, worst polarity (comparator_resolve, project row) | <= 50 | 1.496 | 2.132 | 4.035 | ns | tt, ss_cold, ff_hot | extracted | met |
| comparator mean supply current at 2 MHz (comparator_idd, project row) | <= 5 | 0.2422 | 0.2813 | 0.3521 | uA | tt, ss_cold, ff_hot | extracted | met |
| half the difference of rise and fall delay at the DAC gates (retime_edges, project row) | <= 20 | 8.734 | 8.781 | 11.72 | ps | tt, ss_cold, ff_hot | extracted | met |
| overlap of Y and YB at the DAC gates (retime_overlap, project row) | <= 30 | 17.73 | 17.73 | 23.81 | ps | tt, ss_cold, ff_hot | extracted | met |
| skew between CK and CKB (clkbuf_skew, project row) | <= 50 | 11.25 | 15.49 | 15.49 | ps | tt, ss_cold, ff_hot | extracted | met |
| clock buffer mean supply current at 2 MHz (clkbuf_idd, project row) | <= 5 | 0.1537 | 0.1769 | 0.2421 | uA | tt, ss_cold, ff_hot | extracted | met |
| least Vds - Vdsat of the OTA's current sources, cascodes and mirror diodes at the operating point (ota_margin, project row) | >= 50 | 68.53 | 86.69 | 86.69 | mV | tt, ss_cold, ff_hot | extracted | met |
| full scale of the front end, half the difference of the input nulls at Y = 1 and Y = 0 (full_scale, project row) | 150 to 150.5 | 150.2 | 150.3 | 150.3 | mV | tt, ss_cold, ff_hot | extracted | met |
| untrimmed input offset, mean +/- 3 sigma, 30 fixed-seed samples at the slow-cold and fast-hot corners (offset_extremes, project row) | -9 to 9 | -5.309 | 0.7721 | 6.835 | mV | ff_hot, 3sigma of 30 samples; ss_cold, 3sigma of 30 samples (typ is the mean) | extracted | met |
| INL over +/-150 mV with +9 mV and with -9 mV of OTA offset, chopped, model at the corner's block parameters; the worse sign (inl_offset, project row) | <= 100 | 14.03 | 14.03 | 20.06 | ppm | tt, ss_cold, ff_hot | model | met |
| rms of the model's v[n] less the transistors' (OUTN - OUTP)/s at each comparator edge of the three 128-clock runs (model_track, project row) | <= 0.1 | 0.01072 | 0.01072 | 0.01072 | steps | tt only | model | met |
| static residue of the chopped offset, the mean of the servo's nulls in the two chopper phases, mean +/- 3 sigma of 30 fixed-seed samples (chop_offset, project row) | -100 to 100 | -80.65 | 3.585 | 87.82 | uV | tt, 3sigma of 30 samples (typ is the mean) | extracted | met |
| input-referred offset that the chopper's switching adds (its charge injection): the null of the integrator's drift over whole chop periods with the dac alternating, chopped, less the mean of the nulls with each phase held; mean +/- 3 sigma of 3 fixed-seed samples, against the budget's 15 uV (chop_dynamic, project row) | -15 to 15 | 2.012 | 7.728 | 13.44 | uV | tt, 3sigma of 3 samples (typ is the mean) | extracted | met |
| largest distance from an edge of CH or CHB to the DAC's edge of the same load; the chop must move on the DAC's edge, 250 ns before the comparator samples (chop_edges, project row) | <= 1000 | 72.24 | 102.5 | 167.1 | ps | tt, ss_cold, ff_hot | extracted | met |
| count error at +135 mV, 128 clocks, in the plain mode (chopper held), typical (count_plain_p135, project row) | -2 to 2 | 0.4 | 0.4 | 0.4 | counts | tt only | extracted | met |

The drawn OTA alone (the sign-off run of signoff/ota.toml on commit 46157ca0ccd3):

| row | limit | min | typ | max | unit | corners | source | status |
|---|---|---|---|---|---|---|---|---|
| OTA DC gain, extracted layout, OTA alone (ota_gain) | >= 60 | 78.59 | 81.65 | 83.52 | dB | tt, ss_cold, ff_hot | extracted | met |

- DRC: pass, no violation
- LVS: pass, 48 devices and 11 ports match
- PEX: pass, 533.1 fF and 0 resistors of wiring in build/signoff/ota/netlists/ota.spice

## Curves

![Integrator loop gain at the OTA's outputs (two-injection), with the OTA's DC gain](ota_loop.png)

Integrator loop gain at the OTA's outputs (two-injection), with the OTA's DC gain (bench ota_ac, the sign-off run of signoff/khulomb.toml on commit 46157ca0ccd3).

![Bias current through and after a 10 us supply ramp](bias_start.png)

Bias current through and after a 10 us supply ramp (bench bias_start, the sign-off run of signoff/khulomb.toml on commit 46157ca0ccd3).

![Integrator output and BIT at +135 mV, with the counted window](count_p135.png)

Integrator output and BIT at +135 mV, with the counted window (bench count_p135, the sign-off run of signoff/khulomb.toml on commit 46157ca0ccd3).

![INL against input, model](inl.png)

INL against input, model (bench model, the sign-off run of signoff/khulomb.toml on commit 46157ca0ccd3).

![Input-referred noise density used by the model (.noise estimate)](noise.png)

Input-referred noise density used by the model (.noise estimate) (bench model, the sign-off run of signoff/khulomb.toml on commit 46157ca0ccd3).

![OTA layout](ota_layout.png)

The drawn OTA with its common-mode feedback (doc/ota_layout.md).

## Run

signoff run of signoff/khulomb.toml ended SIGNOFF FAIL, and that of signoff/ota.toml SIGNOFF PASS. Every committed input of the run is as in commit 46157ca0ccd3dbcc754847a96bfe9c022253f343.


Planted faults in that run:

- dac_gate_phase: pass, caught by spec:dac_ron: 75.6361 kOhm (at most 1) at ss_cold; 3 values from 56.848 to 75.636, 3 outside
- window_gap: pass, caught by spec:logic_bench: 543682 failures (at most 0) at tt
- chop_phase: pass, caught by spec:chop_edges: 250168 ps (at most 1000) at ss_cold; 3 values from 2.5004e+05 to 2.5017e+05, 3 outside
- dac_pmos_width: pass, caught by spec:inl: 114.939 ppm (at most 100) at ss_cold; 3 values from 45.545 to 114.94, 1 outside


Other open items in signoff/pending:

- ci_time: .ci/run took 51 min 24 s on a clean clone of d608ce5 with an empty HOME, against the 30 minutes it must keep (8 cores of the design machine, with two crossing runs and two single-thread count runs beside it): prerequisites 198 s with the seven layouts, pytest 47 s, the six leaf configurations about 4 minutes, signoff/khulomb.toml 2006 s of benches then 644 s of planted faults (three of them remake a layout), signoff/ota.toml under a minute, make's count 679 s on one core beside the test; thirteen 300-clock runs of the whole modulator (nine counts, count_plain_p135 and model_agree's three) fill two waves of the seven jobs, the faults run one after another once every bench is done, and looser tolerances stop ngspice (doc/failures.md); the power-up runs and the crossings are outside CI
- review_c1: C1 is shown by row powerup_edge (make powerup, outside CI) on f91c859, with the OTA drawn and the other leaves schematics: all four fixed-seed samples read +0.43 counts in their first window (OTA offsets 0.71 to 2.86 mV), against +/-2; read from that run's log, whose doc/powerup.md was not kept; the run has not been repeated with every leaf extracted (about 45 minutes on 7 jobs), nor has powerup_count at ss_cold since the power-up decks went back to trtol 1
- crossing_ss_bcs: count_p135 at the ss_bcs crossing (ss, 1.08 V, -40 C, bcs passives) stopped on "Timestep too small" at 6.099 us with the count decks' trtol 3 (make crossings on d608ce5, doc/crossings.md); the same deck with trtol 1 read +0.40 counts in a scratch copy; the count decks keep 3, on which every corner of CI runs through (doc/failures.md)
