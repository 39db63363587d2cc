# CI time, attempt 3: the block transients, the model and the count runs' tail

## Change

No step control of a whole-modulator run was loosened (attempt 2). The work went where a run held
more timepoints than its figures need:

- The count decks stop 100 ns after the valid strobe instead of at 142 us (count_p40 ends 14.4 us
  sooner, the 135 mV runs 6 to 8 us sooner); the same figures at tt.
- The block transients (comparator_tran, retime_tran, clkbuf_tran, chop_edges) and the leaves' own
  (comparator_alone, retime_alone, clkbuf_alone) take up to 2 ns between the clock edges instead of a
  0.05 ns cap over the whole run, with a tighter step control for the comparator and the clock
  buffer; 4 to 26 s a run instead of 45 to 200 s, figures within 23 ps and 1.9 ps at every corner.
- The loop model's numerics run 16 inputs side by side (byte-identical figures) and its packet deck
  takes a 1 ns largest step: 316 to 342 s of CPU a corner instead of 457 to 517 s.

## Runs and figures

`.ci/run` on a clean clone of db9d6a0 with all 8 cores and an empty HOME, nothing else running: 2612 s
(43 min 32 s) in all, of which the prerequisites took 178 s, the tests about 56 s, signoff/khulomb.toml's
benches 1693 s and its five planted faults 684 s after them (all caught); every leaf configuration
ended SIGNOFF PASS. khulomb ended SIGNOFF FAIL: model_agree refused its own count runs, whose logs now
say "simulation interrupted" where the decks stop after the valid strobe; the model's log check was
mended on 2f429b1 to take an interruption that the deck's own stop condition asked for. The
benches' run times added up (each run's wall time, eight at once):

| bench | runs | seconds |
|---|---|---|
| chop_dynamic | 19 | 3224 |
| count_p135, count_p40, count_m135 | 9 | 3920 |
| model (three block workers each) | 3 | 913 |
| model_agree (three block workers) | 1 | 669 |
| count_plain_p135 | 1 | 392 |
| flow | 1 | 381 |
| chop_offset, offset, ota_ac (DC and ac draws) | 223 | 234 |
| comparator, clock buffer, retime and chop-edge transients | 12 | 136 |

Against the 8-core run of 2780b68 (61 min 38 s, started beside other runs): the spec phase went from
2444 to 1693 s and the faults from 1013 to 684 s.

`.ci/run` on a clean clone of 2f429b1 (db9d6a0 with the model's log check mended) under
`taskset -c 0,1` and an empty HOME: 6376 s (106 min 16 s) in all, of which the prerequisites took
52 s, signoff/khulomb.toml's benches 5405 s and its faults 784 s (all caught). khulomb ended SIGNOFF
OPEN (46 of 48 items, the two misses the listed chop_dynamic rows) and every leaf SIGNOFF PASS; the
run exited 2 because its first `make layout` lost the kit's temporary file to another checkout drawing
on the other cores at the same time (doc/failures.md, mended on faec643). Other work (the crossings
and three block designs) ran on cores 2 to 7 during it, so memory and cache were shared.

`.ci/run` on a clean clone of faec643 with all 8 cores, nothing else running, exited 0 after 2508 s
(41 min 48 s): benches 1647 s, faults 608 s, SIGNOFF OPEN on khulomb with the two listed chop_dynamic
rows and SIGNOFF PASS on every leaf.

Missed: 41.8 minutes on 8 cores against 30, 106 minutes on 2 against 90. Both are under CI's hard
limit of two hours, where the 2-core run of 1b9c492 was not.

## Analysis

The 2-core run had at most 12,750 core-seconds (two cores for 6376 s). Of the khulomb benches' 9,900 seconds of run time
in the 8-core run, the whole-modulator runs are nearly all: 40% the nine count runs, 33% chop_dynamic's
19 runs, and most of the rest count_plain_p135, model_agree (three count runs of its own) and the
model at three corners. These are set by the rows (corners, samples, 128-clock windows, the runs that
benches may not share), and each costs what the PSP transistors cost a timepoint; attempt 2 showed
that the step control cannot be loosened without losing a corner at the controller's bridges. What is
left to try: the bridges' own breakpoints (the stops are "cause unrecorded" at a clock edge, so the
event queue, not a device, forces the step), the model's chop_dynamic run with its two alignment runs
alone (the held runs' gain from the front end's step, e within 1e-5 of its own), and the planted
faults' model runs (dac_pmos_width runs the model at three corners, two at a time).
