# khulomb datasheet

Generated with its curves by `make datasheet` (datasheet/) from the sign-off run of signoff/khulomb.toml on a clean clone of commit 764e495; edit the generator, not this page.

khulomb is the current-sense front end of a battery fuel-gauge channel on IHP SG13G2. It converts a low-side shunt voltage of +/-150 mV, at a common mode of 0 to 50 mV, into a bit stream and an up/down count. The circuit is a clock-synchronized charge-balance modulator, a first-order continuous-time delta-sigma loop. Each feedback packet is the reference current held for exactly one clock period, switched by a flip-flop on the falling clock edge, so neither an RC one-shot nor the comparator's delay sets the packet. After N clocks with M ones, (2M - N)/N = Vin / FS, with FS = 150 mV.

The modulator (ip/modulator.spice) holds the input and reference resistors, the integrating capacitors, the OTA with its common-mode feedback, the bias, a StrongARM comparator, the retiming flip-flops, the DAC's transmission gates and the clock buffer. The controller khulomb_ctrl (rtl/khulomb_ctrl.sv) counts the bit stream over windows of N clocks.

## Pins

Modulator:

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | 0 V, the substrate and every cell's return |
| INP, INN | input | shunt voltage, each pin through Rin (200 kOhm) to its summing node |
| REFP, REFN | input | reference from the bench, 0.30 V and 0 V, each loaded by one Rref at all times |
| CLK | input | 2 MHz clock from the bench |
| BIT | output | the retimed decision Y, changes on the falling clock edge; drives the controller's bit_i |

Controller:

| port | dir | width | function |
|---|---|---|---|
| clk | in | 1 | modulator clock; BIT is sampled on the rising edge, 250 ns from any DAC edge |
| rst_n | in | 1 | asynchronous reset, low active |
| bit_i | in | 1 | BIT from the modulator |
| n_i | in | 19 | window length N, 1 to 2^18, taken at each window's start |
| m_o | out | 19 | ones counted in the last window |
| q_o | out | 20 | up/down count 2M - N, two's complement |
| valid_o | out | 1 | one-clock strobe with each new m_o and q_o |
| err_o | out | 1 | N was 0 or above 2^18 at a window's start; outputs held |
| ovr_o | out | 1 | bit_i has not changed for 1024 clocks (over range) |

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

Full scale is set by the reference, Rin and Rref with the DAC gate in series: FS = (REFP - REFN) Rin / (Rref + Ron). The front-end null gives FS of 150.18 mV or more at every corner (row full_scale). The untrimmed input offset lies within +/-4.93 mV (rows offset and offset_extremes, mean +/- 3 sigma of 30 mismatch samples). An offset shifts the input that the loop balances, so the linear range is +/-(FS - abs(Vos)), at least +/-145.25 mV from these figures; an input beyond it on the side of the offset overloads the loop, and the controller raises ovr_o.

Zero-current calibration removes the offset: with no current in the shunt, the product counts one window and subtracts that count, scaled to the window length, from every later one. It does not widen the linear range.

## Results

Each row of the specification and the project's own rows, over the corners that the row holds. Source 'extracted' means the bench held the OTA's extracted layout (capacitance only) with the other cells as schematics; 'schematic' means no drawn cell took part; 'model' rows come from the loop model at the corner's block parameters. Status is signoff's judgement in this run; 'open' rows are listed in signoff/pending.

| row | limit | min | typ | max | unit | corners | source | status |
|---|---|---|---|---|---|---|---|---|
| count error at -135 mV, 128 clocks, typical (count_m135_tt) | -2 to 2 | -0.4 | -0.4 | -0.4 | counts | tt only | extracted | met |
| count error at +40 mV, 128 clocks, typical (count_p40_tt) | -2 to 2 | -0.06667 | -0.06667 | -0.06667 | counts | tt only | extracted | met |
| count error at +135 mV, 128 clocks, typical (count_p135_tt) | -2 to 2 | 0.4 | 0.4 | 0.4 | counts | tt only | extracted | met |
| count error at -135 mV, 128 clocks, every corner (count_m135) | -2 to 2 | -0.4 | -0.4 | -0.4 | counts | tt, ss_cold, ff_hot | extracted | met |
| count error at +40 mV, 128 clocks, every corner (count_p40) | -2 to 2 | -0.06667 | -0.06667 | -0.06667 | counts | tt, ss_cold, ff_hot | extracted | met |
| count error at +135 mV, 128 clocks, every corner (count_p135) | -2 to 2 | 0.4 | 0.4 | 0.4 | counts | tt, ss_cold, ff_hot | extracted | met |
| OTA DC gain (ota_gain) | >= 60 | 77.76 | 81.69 | 85.07 | dB | tt, ss_cold, ff_hot | extracted | met |
| OTA unity-gain frequency in the integrator loop (ota_ugf) | >= 12 | 22.24 | 27.75 | 33.84 | MHz | tt, ss_cold, ff_hot | extracted | met |
| OTA phase margin in the integrator loop (ota_pm) | >= 60 | 72.89 | 77.05 | 77.68 | deg | tt, ss_cold, ff_hot | extracted | met |
| phase margin of the OTA's common-mode feedback loop (cmfb_pm) | >= 60 | 65.35 | 68.77 | 71.09 | deg | tt, ss_cold, ff_hot | extracted | met |
| untrimmed input offset, mean +/- 3 sigma (offset) | -9 to 9 | -4.923 | -0.2153 | 4.493 | mV | tt, 3sigma of 30 samples (typ is the mean) | extracted | met |
| bias within 1% of final, after a 10 us supply ramp (bias_settle) | <= 20 | 0 | 0 | 0 | us | tt, ss_cold, ff_hot | extracted | met |
| bias current after start-up (the zero state gives nA) (bias_start) | >= 1 | 3.102 | 4.996 | 7.527 | uA | tt, ss_cold, ff_hot | extracted | met |
| supply current while converting (idd) | <= 300 | 122.3 | 122.3 | 122.3 | uA | tt only | extracted | met |
| model count minus transistor count, -135 mV, 128 clocks (model_m135) | -1 to 1 | 0 | 0 | 0 | counts | tt only | model | met |
| model count minus transistor count, +40 mV, 128 clocks (model_p40) | -1 to 1 | 0 | 0 | 0 | counts | tt only | model | met |
| model count minus transistor count, +135 mV, 128 clocks (model_p135) | -1 to 1 | 0 | 0 | 0 | counts | tt only | model | met |
| INL over a 2^18-clock window, model at the corner's block parameters (inl) | <= 100 | 8.816 | 10.15 | 16.6 | ppm | tt, ss_cold, ff_hot | model | met |
| INL, stretch (inl_stretch) | <= 30 | 8.816 | 10.15 | 16.6 | ppm | tt, ss_cold, ff_hot | model | not met (stretch, gates nothing) |
| conversion noise over a 2^18-clock window, rms, model (.noise estimate) (noise_stretch) | <= 10 | 118.5 | 139.3 | 156.3 | ppm | tt, ss_cold, ff_hot | model | not met (stretch, gates nothing) |
| controller bench failures against its reference model (logic_bench) | <= 0 | 0 | 0 | 0 | failures | tt only | RTL | met |
| windows the controller bench checked (logic_checks) | >= 100 | 889 | 889 | 889 | windows | tt only | RTL | met |
| outputs unknown after reset, Icarus (logic_reset) | <= 0 | 0 | 0 | 0 | outputs | tt only | RTL | met |
| violations after detailed routing (flow_route) | <= 0 | 0 | 0 | 0 | violations | tt only | routed netlist | met |
| worst setup slack, slow corner, 5% derate (flow_setup_slow) | >= 0 | 245.9 | 245.9 | 245.9 | ns | tt only | routed netlist | met |
| worst hold slack, slow corner, 5% derate (flow_hold_slow) | >= 0 | 0.366 | 0.366 | 0.366 | ns | tt only | routed netlist | met |
| worst setup slack, fast corner, 5% derate (flow_setup_fast) | >= 0 | 248.2 | 248.2 | 248.2 | ns | tt only | routed netlist | met |
| worst hold slack, fast corner, 5% derate (flow_hold_fast) | >= 0 | 0.111 | 0.111 | 0.111 | ns | tt only | routed netlist | met |
| on-resistance of the worst conducting DAC gate; Rref is drawn 1 kOhm short of 2 Rin (dac_ron, project row) | <= 1 | 0.2403 | 0.3209 | 0.6813 | kOhm | tt, ss_cold, ff_hot | schematic | met |
| source-drain voltage of the OTA input pair at the operating point (pair_vsd, project row) | >= 200 | 244 | 323.3 | 389.6 | mV | tt, ss_cold, ff_hot | extracted | met |
| comparator decision time for a 1 mV input, worst polarity (comparator_resolve, project row) | <= 50 | 0.795 | 1.087 | 2.164 | ns | tt, ss_cold, ff_hot | schematic | met |
| comparator mean supply current at 2 MHz (comparator_idd, project row) | <= 5 | 0.1171 | 0.1413 | 0.1976 | uA | tt, ss_cold, ff_hot | schematic | met |
| half the difference of rise and fall delay at the DAC gates (retime_edges, project row) | <= 20 | 2.801 | 2.878 | 5.383 | ps | tt, ss_cold, ff_hot | schematic | met |
| overlap of Y and YB at the DAC gates (retime_overlap, project row) | <= 30 | 5.602 | 5.756 | 10.77 | ps | tt, ss_cold, ff_hot | schematic | met |
| skew between CK and CKB (clkbuf_skew, project row) | <= 50 | 6.608 | 10.05 | 10.05 | ps | tt, ss_cold, ff_hot | schematic | met |
| clock buffer mean supply current at 2 MHz (clkbuf_idd, project row) | <= 5 | 0.1446 | 0.1678 | 0.2344 | uA | tt, ss_cold, ff_hot | schematic | met |
| least Vds - Vdsat of the OTA's current sources, cascodes and mirror diodes at the operating point (ota_margin, project row) | >= 50 | 66.85 | 86.28 | 101 | mV | tt, ss_cold, ff_hot | extracted | met |
| full scale of the front end, half the difference of the input nulls at Y = 1 and Y = 0 (full_scale, project row) | 150 to 150.5 | 150.2 | 150.3 | 150.3 | mV | tt, ss_cold, ff_hot | extracted | met |
| count error of the first window at +135 mV present from power-up, reset two clocks after the ramp (powerup_count, project row) | -2 to 2 | 0.4 | 0.4 | 0.4 | counts | tt, ss_cold, ff_hot | extracted | met |
| untrimmed input offset, mean +/- 3 sigma, 30 fixed-seed samples at the slow-cold and fast-hot corners (offset_extremes, project row) | -9 to 9 | -4.933 | -0.2109 | 4.489 | mV | ff_hot, 3sigma of 30 samples; ss_cold, 3sigma of 30 samples (typ is the mean) | extracted | met |

The drawn OTA alone (signoff/ota.toml, run on a clean clone of commit 764e495):

| row | limit | min | typ | max | unit | corners | source | status |
|---|---|---|---|---|---|---|---|---|
| OTA DC gain, extracted layout, OTA alone (ota_gain) | >= 60 | 78.36 | 81.69 | 83.96 | dB | tt, ss_cold, ff_hot | extracted | met |

- DRC: pass, no violation
- LVS: pass, 36 devices and 9 ports match
- PEX: pass, 399.3 fF and 0 resistors of wiring in build/signoff/ota/netlists/ota.spice

## Curves

![Integrator loop gain at the OTA's outputs (two-injection), with the OTA's DC gain](ota_loop.png)

Integrator loop gain at the OTA's outputs (two-injection), with the OTA's DC gain (bench ota_ac, signoff/khulomb.toml on commit 764e495).

![Bias current through and after a 10 us supply ramp](bias_start.png)

Bias current through and after a 10 us supply ramp (bench bias_start, signoff/khulomb.toml on commit 764e495).

![Integrator output and BIT at +135 mV, with the counted window](count_p135.png)

Integrator output and BIT at +135 mV, with the counted window (bench count_p135, signoff/khulomb.toml on commit 764e495).

![INL against input, model](inl.png)

INL against input, model (bench model, signoff/khulomb.toml on commit 764e495).

![Input-referred noise density used by the model (.noise estimate)](noise.png)

Input-referred noise density used by the model (.noise estimate) (bench model, signoff/khulomb.toml on commit 764e495).

![OTA layout](ota_layout.png)

The drawn OTA with its common-mode feedback (doc/ota_layout.md).

## Run

signoff run of signoff/khulomb.toml ended SIGNOFF PASS, and that of signoff/ota.toml SIGNOFF PASS. Every committed input of the run is as in commit 764e495608600aa101f7470a824ad0fc32d0725e.


Planted faults in that run:

- dac_gate_phase: pass, caught by spec:dac_ron: 75.6361 kOhm (at most 1) at ss_cold; 3 values from 56.848 to 75.636, 3 outside
- window_gap: pass, caught by spec:logic_bench: 268939 failures (at most 0) at tt
- dac_pmos_width: pass, caught by spec:inl: 147.951 ppm (at most 100) at ss_cold; 3 values from 53.411 to 147.95, 1 outside


Other open items in signoff/pending:

- datasheet: the datasheet is not written yet
- full_scale_headroom: full scale equals the required range, so an offset the offset row allows clips inputs near 150 mV: the model's INL over +/-150 mV with +9 or -9 mV of offset is 53,407 to 54,116 ppm (overload past FS - abs(Vos)), against 8.9 to 9.5 ppm over +/-(FS - 9 mV) at tt; open until a lower offset (the chopped integrator) or a product reference with headroom
- crossings: the eight crossings ran on the drawn OTA (doc/crossings.md, make crossings): every row is met except pair_vsd at sf_hot (sf, 1.08 V, 85 C, vcm 0), 198.5 mV against the 200 mV budget; raising it costs the fold sinks' margin, 51.3 mV at ff_wcs against 50, so it is not mended yet
