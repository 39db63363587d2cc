# khulomb datasheet

Generated with its curves by `make datasheet` (datasheet/) from the sign-off run of signoff/khulomb.toml on commit 37c3188f1565; edit the generator, not this page.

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
| chop_o | out | 1 | chop phase to the modulator's CHOP pin, toggling every 16 clocks while chop_en_i is high, low otherwise |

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

In the chopped mode, the product's, the OTA's first stage is chopped every 16 clocks (a chop period of 32 clocks, 62.5 kHz at 2 MHz), so its offset and 1/f noise average out over each chop period and the whole +/-150 mV range converts. What stays is the static residue outside the chopper (row chop_offset), the static part of the chopper's own switching (row chop_dynamic), and a bit-linked charge: at each chop edge the summing nodes recharge the swapped gates of the input pair with a charge that follows the bit at the edge, not the chop. That part is no offset; it widens the dead zones, and the INL rows judge it.

In the plain mode (chop_en_i low, CH held) the untrimmed input offset lies within +/-6.74 mV (rows offset and offset_extremes, mean +/- 3 sigma of 30 mismatch samples). An offset shifts the input that the loop balances, so the linear range is +/-(FS - abs(Vos)), at least +/-143.44 mV from these figures; an input beyond it on the side of the offset overloads the loop, and the controller raises ovr_o. Zero-current calibration removes the offset in either mode: with no current in the shunt, the product counts one window and subtracts that count, scaled to the window length, from every later one.

## Chopped and plain modes

The two modes side by side, from the same run. The model's figures are at each corner's block parameters.

| quantity | chopped | plain | unit | source |
|---|---|---|---|---|
| input offset, mean - 3 sigma to mean + 3 sigma, 30 samples at tt | -82.4 to 88.5 | -6324 to 6650 | uV | rows chop_offset and offset, transistors |
| INL over +/-150 mV, 2^18 clocks, tt / ss_cold / ff_hot | 17.88 / 22.21 / 23.23 | 15.87 / 15.24 / 22.38 | ppm | model |
| INL with +9 and -9 mV of OTA offset, the worse, tt / ss_cold / ff_hot | 19.52 / 19.71 / 32.09 | 57529 / 58178 / 57370 | ppm | model |
| conversion noise at 18.5 mV, rms of 2^18-clock windows (.noise estimate), tt / ss_cold / ff_hot | 3.715 / 4.014 / 5.747 | 233.6 / 199.4 / 260.7 | ppm | model |

The noise is taken at 18.5 mV, clear of the dead zones. Near zero input, where the bit pattern locks to the chop, the bit-linked charge makes the spread of windows larger.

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
| OTA DC gain (ota_gain) | >= 60 | 77.28 | 81.67 | 85.24 | dB | tt, ss_cold, ff_hot | extracted | met |
| OTA unity-gain frequency in the integrator loop (ota_ugf) | >= 12 | 21.81 | 27.57 | 32.18 | MHz | tt, ss_cold, ff_hot | extracted | met |
| OTA phase margin in the integrator loop (ota_pm) | >= 60 | 87.28 | 92.26 | 92.26 | deg | tt, ss_cold, ff_hot | extracted | met |
| phase margin of the OTA's common-mode feedback loop (cmfb_pm) | >= 60 | 76.12 | 79.4 | 80.17 | deg | tt, ss_cold, ff_hot | extracted | met |
| untrimmed input offset, mean +/- 3 sigma (offset) | -9 to 9 | -6.324 | 0.1626 | 6.65 | mV | tt, 3sigma of 30 samples (typ is the mean) | extracted | met |
| bias within 1% of final, after a 10 us supply ramp (bias_settle) | <= 20 | 0 | 0 | 0.01274 | us | tt, ss_cold, ff_hot | extracted | met |
| bias current after start-up (the zero state gives nA) (bias_start) | >= 1 | 3.102 | 4.996 | 7.527 | uA | tt, ss_cold, ff_hot | extracted | met |
| supply current while converting (idd) | <= 300 | 122.6 | 122.6 | 122.6 | uA | tt only | extracted | met |
| model count minus transistor count, -135 mV, 128 clocks (model_m135) | -1 to 1 | 0 | 0 | 0 | counts | tt only | model | met |
| model count minus transistor count, +40 mV, 128 clocks (model_p40) | -1 to 1 | 0 | 0 | 0 | counts | tt only | model | met |
| model count minus transistor count, +135 mV, 128 clocks (model_p135) | -1 to 1 | 0 | 0 | 0 | counts | tt only | model | met |
| INL over a 2^18-clock window, model at the corner's block parameters (inl) | <= 100 | 17.88 | 17.88 | 23.23 | ppm | tt, ss_cold, ff_hot | model | met |
| INL, stretch (inl_stretch) | <= 30 | 17.88 | 17.88 | 23.23 | ppm | tt, ss_cold, ff_hot | model | met (stretch, gates nothing) |
| conversion noise at 18.5 mV over a 2^18-clock window, rms, model (.noise estimate) (noise_stretch) | <= 10 | 3.715 | 3.715 | 5.747 | ppm | tt, ss_cold, ff_hot | model | met (stretch, gates nothing) |
| controller bench failures against its reference model (logic_bench) | <= 0 | 0 | 0 | 0 | failures | tt only | RTL | met |
| windows the controller bench checked (logic_checks) | >= 100 | 3377 | 3377 | 3377 | windows | tt only | RTL | met |
| outputs unknown after reset, Icarus (logic_reset) | <= 0 | 0 | 0 | 0 | outputs | tt only | RTL | met |
| violations after detailed routing (flow_route) | <= 0 | 0 | 0 | 0 | violations | tt only | routed netlist | met |
| worst setup slack, slow corner, 5% derate (flow_setup_slow) | >= 0 | 246 | 246 | 246 | ns | tt only | routed netlist | met |
| worst hold slack, slow corner, 5% derate (flow_hold_slow) | >= 0 | 0.366 | 0.366 | 0.366 | ns | tt only | routed netlist | met |
| worst setup slack, fast corner, 5% derate (flow_setup_fast) | >= 0 | 248.2 | 248.2 | 248.2 | ns | tt only | routed netlist | met |
| worst hold slack, fast corner, 5% derate (flow_hold_fast) | >= 0 | 0.126 | 0.126 | 0.126 | ns | tt only | routed netlist | met |
| on-resistance of the worst conducting DAC gate; Rref is drawn 1 kOhm short of 2 Rin (dac_ron, project row) | <= 1 | 0.2403 | 0.3209 | 0.6813 | kOhm | tt, ss_cold, ff_hot | extracted | met |
| source-drain voltage of the OTA input pair at the operating point (pair_vsd, project row) | >= 200 | 228.8 | 335.1 | 425.6 | mV | tt, ss_cold, ff_hot | extracted | met |
| comparator decision time for a 1 mV input, worst polarity (comparator_resolve, project row) | <= 50 | 1.539 | 2.183 | 4.129 | ns | tt, ss_cold, ff_hot | extracted | met |
| comparator mean supply current at 2 MHz (comparator_idd, project row) | <= 5 | 0.242 | 0.2822 | 0.3563 | uA | tt, ss_cold, ff_hot | extracted | met |
| half the difference of rise and fall delay at the DAC gates (retime_edges, project row) | <= 20 | 8.711 | 8.711 | 11.9 | ps | tt, ss_cold, ff_hot | extracted | met |
| overlap of Y and YB at the DAC gates (retime_overlap, project row) | <= 30 | 17.63 | 17.63 | 23.95 | ps | tt, ss_cold, ff_hot | extracted | met |
| skew between CK and CKB (clkbuf_skew, project row) | <= 50 | 10.69 | 14.37 | 15.91 | ps | tt, ss_cold, ff_hot | extracted | met |
| clock buffer mean supply current at 2 MHz (clkbuf_idd, project row) | <= 5 | 0.1552 | 0.1777 | 0.2414 | uA | tt, ss_cold, ff_hot | extracted | met |
| least Vds - Vdsat of the OTA's current sources, cascodes and mirror diodes at the operating point (ota_margin, project row) | >= 50 | 79.04 | 83.07 | 83.07 | mV | tt, ss_cold, ff_hot | extracted | met |
| least Vds - Vdsat of the OTA's current sources, cascodes and mirror diodes, in every one of 10 fixed-seed mismatch samples (ota_margin_samples, project row) | >= 50 | 70.86 |  | 84.29 | mV | ff_hot sample 1, ff_hot sample 2, ff_hot sample 3, ff_hot sample 4, ff_hot sample 5, ff_hot sample 6, ff_hot sample 7, ff_hot sample 8, ff_hot sample 9, ff_hot sample 10 | extracted | met |
| OTA DC gain with OUTP - OUTN held at +115 mV and at -115 mV, the lower of the two (ota_swing_gain, project row) | >= 60 | 77.19 | 81.6 | 85.12 | dB | tt, ss_cold, ff_hot | extracted | met |
| least Vds - Vdsat of the OTA's current sources, cascodes and mirror diodes with OUTP - OUTN held at +115 mV and at -115 mV (ota_swing_margin, project row) | >= 50 | 63.46 | 72.95 | 79.22 | mV | tt, ss_cold, ff_hot | extracted | met |
| full scale of the front end, half the difference of the input nulls at Y = 1 and Y = 0 (full_scale, project row) | 150 to 150.5 | 150.2 | 150.3 | 150.3 | mV | tt, ss_cold, ff_hot | extracted | met |
| untrimmed input offset, mean +/- 3 sigma, 30 fixed-seed samples at the slow-cold and fast-hot corners (offset_extremes, project row) | -9 to 9 | -6.368 | 0.1679 | 6.738 | mV | ff_hot, 3sigma of 30 samples; ss_cold, 3sigma of 30 samples (typ is the mean) | extracted | met |
| INL over +/-150 mV with +9 mV and with -9 mV of OTA offset, chopped, model at the corner's block parameters; the worse sign (inl_offset, project row) | <= 100 | 19.52 | 19.52 | 32.09 | ppm | tt, ss_cold, ff_hot | model | met |
| rms of the model's v[n] less the transistors' (OUTN - OUTP)/s at each comparator edge of the three 128-clock runs (model_track, project row) | <= 0.1 | 0.011 | 0.011 | 0.011 | steps | tt only | model | met |
| static residue of the chopped offset, the mean of the servo's nulls in the two chopper phases, mean +/- 3 sigma of 30 fixed-seed samples (chop_offset, project row) | -100 to 100 | -82.45 | 3.005 | 88.46 | uV | tt, 3sigma of 30 samples (typ is the mean) | extracted | met |
| static residue of the chopped offset (one window), mean +/- 3 sigma of 30 fixed-seed samples at the slow-cold and fast-hot corners (chop_offset_extremes, project row) | -100 to 100 | -110.3 | 2.997 | 118.7 | uV | ff_hot, 3sigma of 30 samples; ss_cold, 3sigma of 30 samples (typ is the mean) | extracted | not met (stretch, gates nothing) |
| static residue of the chopped offset (one window), mean +/- 3 sigma of 30 fixed-seed samples at typical with the shunt's common mode at 0 V (chop_offset_vcm0, project row) | -100 to 100 | -94.17 | 3.48 | 101.1 | uV | tt vcm=0.0, 3sigma of 30 samples (typ is the mean) | extracted | not met (stretch, gates nothing) |
| static part of what the chopper's switching adds: the mean of the chopped nulls of the integrator's drift over whole chop periods, with the bit before every chop edge 0 and 1 and the dac alternating, less the mean of the nulls with each phase held; mean +/- 3 sigma of 10 fixed-seed samples, against the budget's 15 uV (the bit-linked part e is printed beside it and judged by the inl rows) (chop_dynamic, project row) | -15 to 15 | -15.19 | 2.069 | 19.33 | uV | tt, 3sigma of 10 samples (typ is the mean) | extracted | open |
| static part of what the chopper's switching adds, as chop_dynamic, mean +/- 3 sigma of 3 fixed-seed samples at the slow-cold and fast-hot corners (chop_dynamic_extremes, project row) | -15 to 15 | -13.91 | 2.751 | 17.12 | uV | ff_hot, 3sigma of 3 samples; ss_cold, 3sigma of 3 samples (typ is the mean) | extracted | open |
| half the difference of the model's and the transistors' drift difference between the two alignments, input-referred, in the units of the bench's e: zero to rounding while the loop code adds a = h e / FS with the sign that the post gives e, -e with the term dropped, -2e with its sign turned (chop_edge_term, project row) | -1 to 1 | -4.235e-16 | 0 | 1.059e-16 | uV | tt, ss_cold, ff_hot | extracted | met |
| largest distance from an edge of CH or CHB to the DAC's edge of the same load; the chop must move on the DAC's edge, 250 ns before the comparator samples (chop_edges, project row) | <= 1000 | 72.21 | 102.5 | 167 | ps | tt, ss_cold, ff_hot | extracted | met |
| count error at +135 mV, 128 clocks, in the plain mode (chopper held), typical (count_plain_p135, project row) | -2 to 2 | 0.4 | 0.4 | 0.4 | counts | tt only | extracted | met |

The drawn OTA alone (the sign-off run of signoff/ota.toml on commit 37c3188f1565):

| row | limit | min | typ | max | unit | corners | source | status |
|---|---|---|---|---|---|---|---|---|
| OTA DC gain, extracted layout, OTA alone (ota_gain) | >= 60 | 78.61 | 81.67 | 83.92 | dB | tt, ss_cold, ff_hot | extracted | met |

- DRC: pass, no violation
- LVS: pass, 48 devices and 11 ports match
- PEX: pass, 533.5 fF and 0 resistors of wiring in build/signoff/ota/netlists/ota.spice

Open rows, as signoff/pending gives them:

- chop_dynamic: static part of what the chopper's switching adds at the 16-clock chop, +19.3 uV (mean + 3 sigma; samples -4.6 to +11.4 uV, mean +2.07, sigma 5.75, 10 samples at tt, every leaf extracted, .ci/run on a clean clone of 1b9c492) against the 15 uV budget; met at 13.4 uV over 3 samples of the 4-clock chop before; the spread is the mismatch of the chopper's switch charge, which no attempt has changed (doc/attempts/chop_dynamic-1.md to -4.md); polarity switching cancels it over a pair of windows
- chop_dynamic_extremes: the same static part at ss_cold reaches +17.1 uV (mean + 3 sigma of 3 samples: -0.88, -1.85, +7.55 uV; ff_hot within the limit) in the same run, against 15 uV (doc/attempts/chop_dynamic-4.md)

## Curves

![Integrator loop gain at the OTA's outputs (two-injection), with the OTA's DC gain](ota_loop.png)

Integrator loop gain at the OTA's outputs (two-injection), with the OTA's DC gain (bench ota_ac, the sign-off run of signoff/khulomb.toml on commit 37c3188f1565).

![Bias current through and after a 10 us supply ramp](bias_start.png)

Bias current through and after a 10 us supply ramp (bench bias_start, the sign-off run of signoff/khulomb.toml on commit 37c3188f1565).

![Integrator output and BIT at +135 mV, with the counted window](count_p135.png)

Integrator output and BIT at +135 mV, with the counted window (bench count_p135, the sign-off run of signoff/khulomb.toml on commit 37c3188f1565).

![INL against input, model](inl.png)

INL against input, model (bench model, the sign-off run of signoff/khulomb.toml on commit 37c3188f1565).

![Input-referred noise density used by the model (.noise estimate)](noise.png)

Input-referred noise density used by the model (.noise estimate) (bench model, the sign-off run of signoff/khulomb.toml on commit 37c3188f1565).

![OTA layout](ota_layout.png)

The drawn OTA with its common-mode feedback (doc/ota_layout.md).

## Run

signoff run of signoff/khulomb.toml ended SIGNOFF OPEN, and that of signoff/ota.toml SIGNOFF PASS. Every committed input of the run is as in commit 37c3188f1565bd3158554b70f538091fce3f3670.


Planted faults in that run:

- dac_gate_phase: pass, caught by spec:dac_ron: 75.6361 kOhm (at most 1) at ss_cold; 3 values from 56.848 to 75.636, 3 outside
- window_gap: pass, caught by spec:logic_bench: 543732 failures (at most 0) at tt
- chop_phase: pass, caught by spec:chop_edges: 250166 ps (at most 1000) at ss_cold; 3 values from 2.5004e+05 to 2.5017e+05, 3 outside
- chop_edge_sign: pass, caught by spec:chop_edge_term: -3.87943 uV (at least -1, at most 1) at ss_cold; 3 values from -3.8794 to 1.6184, 3 outside
- dac_pmos_width: pass, caught by spec:inl: 111.16 ppm (at most 100) at ss_cold; 3 values from 64.801 to 111.16, 1 outside


Other open items in signoff/pending:

- ci_time: not met after three recorded attempts (doc/attempts/ci_time-1.md to -3.md): .ci/run on a clean clone of faec643 with 8 cores exited 0 after 41 min 48 s (benches 1647 s, faults 608 s) and on a clean clone of 2f429b1 under taskset -c 0,1 106 min 16 s (benches 5405 s, faults 784 s), against <= 30 and <= 90 minutes; both now end within CI's two hours. The nine count runs and chop_dynamic's 19 runs, which the rows fix, hold about three quarters of the benches' time, and every loosening of the whole-modulator runs' step control tried stopped a corner at the controller's bridges (doc/ci_time.md)
- layout_bias_units: the bias resistor (xres, one rppd 179 um long) is drawn as one strip between two dummy strips, not split into interleaved units as the drawn-core plan asks; its value and the row bias_start are met at every corner (CI run of d608ce5), but no matching of units is drawn
- review_c1: C1 is shown by row powerup_edge (make powerup, outside CI) on f91c859, with the OTA drawn and the other leaves schematics: all four fixed-seed samples read +0.43 counts in their first window (OTA offsets 0.71 to 2.86 mV), against +/-2; the run has not been repeated with every leaf extracted nor with the 16-clock chop; make powerup now names the extracted cells in doc/powerup.md, which still holds no run of this tree
- crossing_sf_hot_margin: at the sf_hot crossing (sf, 1.08 V, 85 C, vcm 0) the OTA's least Vds - Vdsat reads 49.83 mV in the sixth of 10 fixed-seed samples (ota_ac), against the 50 mV that row ota_margin_samples asks at ff_hot; the nine others read up to 94.7 mV and every CI corner meets it (make crossings on 2f429b1, doc/crossings.md); the device is the PMOS cascode xcaspn (xota.x21), 50 mV with xcaspp at 54 mV next; not resized yet
