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

RUNS

## Analysis

ANALYSIS
