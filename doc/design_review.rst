Design review
=============

The plan was reviewed twice before and during the first circuit, by reading the specification, the
plan and the locked rows, with no simulation. Each finding of those rounds was a failing case worked
through the plan's own equations. Two later rounds, on the landed design and on the plan of the
chopped integrator, also ran benches and the loop model, as their sections say. The table keeps the case, its severity, the fix (or the reason for none) and the
test or run that covers it. The latest result of each test is kept in the review table of
``doc/review.md``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The comparator's inputs were wired so that the loop closed with positive feedback. At +135 mV the
       integrator rails and M reads 0.
     - fatal
     - The comparator's INP takes OUTN and its INN takes OUTP. The signs around the loop are written out
       in the architecture.
     - count_m135, count_p40, count_p135 at tt
   * - R2
     - The OTA benches had no DC operating point, since Cint is open at DC and a fraction of a millivolt
       of offset rails the outputs. The gain read at 1 Hz was the loop gain, not the OTA's.
     - major
     - A bench servo with its pole below 0.01 Hz nulls OUTP - OUTN. The bench fails if the residue
       exceeds 10 mV or ngspice fell back to a transient operating point. Gain is Vod/Vid at the pins.
     - ota_ac, cmfb_ac, offset; tests of the loop-gain measurement
   * - R3
     - The CMFB loop could not be broken at the OTA's pins, so its phase margin had no crossover.
     - major
     - The OTA brings out CMO and CMI, joined in the modulator, and cmfb_ac injects between them.
     - cmfb_ac
   * - R4
     - With the summing node at 50 mV and a hot fast corner, the input pair had about 100 mV of Vsd and
       the gain fell below 60 dB.
     - major
     - The PMOS pair folds into NMOS cascodes so its drains sit near 0.2 V. Budget 200 mV of pair Vsd.
     - ota_ac (vsd_pair_mv) at ff_hot; the sf 85 C crossing outside CI
   * - R5
     - The finite-gain dead zones exceeded the INL limit at the hot fast corner, and a millivolt grid
       never lands in a zone about 20 uV wide.
     - major
     - Cint 16 pF, gain designed for 72 dB at every corner, and dense model points around 0, +/-FS/2 and
       +/-FS/3.
     - model bench (inl_ppm); a model test with a leak of known eps
   * - R6
     - Switch resistance in series with Rref pulled full scale below 150 mV at ss_cold.
     - major
     - Ron at most 1 kOhm at ss_cold, and Rref drawn as 2 Rin less that Ron.
     - dac_ron at every corner; ota_ac (ron_kohm)
   * - R7
     - After power-up the clipped integrator recovers slowly, so an early window reads M = 128.
     - major
     - The count benches hold the input at zero until the bias is good plus 32 clocks. The controller
       arms only after BIT has shown both values. Each count bench prints v0_steps.
     - count benches (v0_steps); count_powerup, +135 mV from t = 0 (`make powerup`, outside CI)
   * - R8
     - A design at 7.25 mV of offset against 9 mV had little margin for a 30-sample estimate.
     - minor
     - sigma(Vos,ota) at most 1.2 mV, from a pair area set by the kit's measured mismatch.
     - offset (30 samples)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Full scale equals the required range. A part with +9 mV of offset, which the offset row allows,
       clips every input above about 141 mV, so linearity over +/-150 mV fails while every row passes.
     - major
     - Open. The product needs headroom above the range, for example REFP 0.32 V (full scale 160 mV)
       while the count rows keep 0.30 V, and an INL sweep at offsets of +9 and -9 mV.
     - listed in ``signoff/pending`` until the model's INL sweep runs at both offsets
   * - S2
     - With reset released before the bias is up and an input present, the clipped integrator makes BIT
       show both values while still clipped, and the first window reads M = 128 with valid asserted.
     - major
     - After reset the controller ignores BIT for 64 clocks (32 us, longer than bias settling), then arms
       once BIT has shown both values. Reset may be released only with VDD valid and CLK running.
     - ``tests/test_ctrl_arming.py``
   * - S3
     - Once the model includes the offset, the dead zones move away from 0, +/-FS/2 and +/-FS/3, and the
       dense INL points no longer hit them.
     - major
     - The dense points are centred on the inputs at which the model's effective x, after offset, edge
       error and fitted full scale, is 0, +/-1/2 and +/-1/3, and span at least +/-eps around each.
     - model bench (inl_ppm with its dense points)

Review of the first circuit
---------------------------

Held on the first landed schematic, with all six cells at tt, ss_cold and ff_hot. The netlists,
benches, post scripts and the sign-off run's waveforms were read, and three single-thread ngspice runs
were made: an operating point at ss_cold listing every OTA and bias device, and two .noise runs at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The OTA's input-referred noise is 10.95 uV/rtHz at 1 Hz, pure 1/f below 1 kHz. Over a
       2^18-clock window that is about 12.9 uV rms, 86 ppm of full scale against the 10 ppm stretch
       row. The pair gives 66% of it, the fold sinks and top sources the rest.
     - minor (stretch row)
     - Area alone would need about 75 times the area, so the fix is the chopped integrator. Within the
       present structure the sinks' and top sources' gm stay below the pair's where the headroom of R10
       allows. The model's noise figure comes from .noise with 1/f and says so.
     - the model bench's noise_ppm at 18.5 mV (noise_stretch, a stretch row)
   * - R10
     - At ss_cold the CMFB tails, the fold sinks and the CMO diode's copies sat at or in triode, and
       the fold drains at 134 mV.
     - major
     - Every current source and cascode of the OTA at least 50 mV out of triode at every corner and
       crossing, and the fold drains at 200 mV or more at ss_cold.
     - ota_ac (margin_mv, row ota_margin) at every corner, on the drawn OTA; the crossings
   * - R11
     - The bias current spread from 3.04 to 7.57 uA over the corners, partly because the output copy
       took its ratio from channel-length modulation.
     - major
     - The output copy no longer depends on its drain voltage, and the OTA is sized for the bias
       cell's whole spread.
     - bias_start (ibias_ua, settle_from_start_us) at every corner and crossing; row ota_margin
   * - R12
     - Full scale leaves no room for the offset. A part with +3.8 mV of offset overloads at +147 mV, so
       INL over +/-150 mV fails on it.
     - major
     - A lower offset, which the chopped integrator gives. Until then the datasheet gives the linear
       range as +/-(FS - abs(Vos)), and the model reports its INL at +9 and -9 mV of offset.
     - listed in ``signoff/pending`` (full_scale_headroom)
   * - R13
     - No row held full scale, so a gain error of 3% passed every count row.
     - major
     - A front-end null without mismatch at every corner prints fs_mv, held between 150.0 and
       150.5 mV by a row of the project's own.
     - row full_scale at every corner; the crossings

Review of the landed design
---------------------------

Held on the landed design with every row of the specification met and the OTA drawn. The netlists,
the layout script, the extracted OTA, the benches, the post scripts and the model were read, and
ota_ac, bias_start and the loop model were run with their parameters varied.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Over 128 clocks the count is set by quantization, so the model's agreement row passes with
       eps of 1e-2 or a packet weight of 0.9 alike. It checks neither the leak nor the packet.
     - major
     - A row of the project's own on the trajectory: the model's integrator state against the
       transistors' (OUTN - OUTP)/s at each comparator edge of the same three runs, rms in steps.
     - row model_track at tt; a test that applies a packet weight of 0.9 and a 2% full-scale error to
       a copy and sees the row fail
   * - R15
     - The summing-node leakage was measured but counted inside the offset null. Once the offset is
       chopped, the leakage no longer averages out with it.
     - major
     - The leakage is its own unchopped term of the loop equation, from the corner's bench, in both
       modes, and the offset excludes it.
     - the model bench's log (leak, its value and bench); the chopped INL at ff_hot
   * - R16
     - ``make`` on a fresh clone with an empty HOME failed, since only ``.ci/run`` made the venv.
     - minor
     - The Makefile makes build/venv from requirements.txt for every target that runs Python.
     - ``.ci/run`` runs ``make`` on its clean clone before ``make test``
   * - R17
     - Records that could not be reproduced: the datasheet named a machine path and an outdated
       pending line, the crossings ran on an uncommitted tree, the comparator bench ran below the
       OTA's output common mode, two floating nets in the extracted OTA were unexplained, and the bias
       current's supply dependence had no figure.
     - minor
     - The datasheet names its run by commit and configuration and reads that commit's pending list;
       the crossings run on a commit; the comparator bench runs at 0.55 and 0.60 V; the floating nets
       are explained in the layout notes; bias_start prints the line sensitivity.
     - the datasheet, doc/crossings.md, comparator_tran, doc/ota_layout.md, bias_start

Review of the chopped-mode plan
-------------------------------

Held before the chopped integrator was designed. The plan's new part, the netlists, the controller,
the loop model and the extracted OTA's noise split were read, and the plan's loop equation was run
with the chop added.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With chopping started only at the first window, the loop stays in the plain mode through the
       arming. At +149 mV a part with +1.2 mV of input offset or more balances past full scale, BIT
       sticks at 1, the controller never arms and chopping never starts.
     - fatal
     - chop_o runs from reset release whenever chop_en_i is high, through the blank and the arming.
       CH and CHB come from one flip-flop with complementary outputs.
     - logic_tb (chop through the blank and the arming); row powerup_edge (`make powerup`, outside CI),
       +149 mV from power-up on four fixed-seed samples, whose OTA offsets are +0.71 to +2.86 mV
   * - C2
     - A chopper at the cascodes' sources leaves the cascodes' mismatch outside the chopped region,
       about 0.3 mV at the input against the 100 uV row.
     - major
     - The output chopper sits at the first stage's differential output, where the cascode drains
       meet, so every first-stage device is chopped and no switch carries DC current.
     - rows chop_offset and chop_dynamic
   * - C3
     - With the chop on the DAC edge the dead zones at every p/q with q <= 8 lock to the chop, up to
       45 ppm wide, and dense points only at 0, +/-1/2 and +/-1/3 miss the one at -3/4.
     - major
     - The model puts the chop on the DAC edge and places dense points at every p/q with q <= 8,
       printing each dead zone's width.
     - the model bench's chopped INL and dead-zone widths at every corner
   * - C4
     - A chopper in the fold path carries the cascode current, and its drop lands on the fold sinks'
       margin, not on a 10 mV budget.
     - major
     - With the placement of C2 no chopper carries DC current.
     - row ota_margin at every corner; the crossings
   * - C5
     - ovr_o rose on 1024 equal bits, which flags inputs inside the +/-150 mV that the chopped mode
       converts.
     - major
     - ovr_o rises on 4096 equal bits (abs(x) above 0.9995).
     - logic_tb (4095 and 4096 equal bits)
