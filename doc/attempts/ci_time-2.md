# CI time, attempt 2: the solver's step control on the count runs

## Change tried

Each change alone on a 60 us slice of count_p40 at tt (the extracted netlists of 2780b68, one thread
a run, six runs side by side, `rusage all`):

| change | timepoints | rejected | iterations | CPU, s |
|---|---|---|---|---|
| none (gear, reltol 1e-4, xtrtol 3, 5 ns cap) | 38,106 | 7,736 | 118,249 | 204 |
| itl4 30 | 38,106 | 7,736 | 118,249 | 192 |
| itl4 100 | 38,106 | 7,736 | 118,249 | 195 |
| abstol 1e-10 | 38,161 | 7,784 | 114,676 | 194 |
| xtrtol 5 | 34,028 | 6,567 | 106,962 | 169 |
| largest step 10 ns | 32,578 | 7,676 | 107,984 | 171 |

The iteration limit changes nothing: the rejected steps (a fifth of all) are rejected by the
truncation error, not by Newton. The CPU of runs with identical timepoints differs by up to 6%, which
is the load of the other runs. A clock holds about 280 timepoints: about 40 in each 1 ns clock ramp,
where the clock buffer's stages switch with 7 to 10 ps steps, 35 more in the next nanosecond
(the comparator's decision and the retime), and 93 at the 5 ns cap between edges.

xtrtol 5 with the 10 ns cap was then run whole on the three decks that had stopped before. count_p135
stopped on "Timestep too small" at ss_cold (31.5 us, a rising clock edge, step 1.25e-20 s) and at
ff_hot (60.5 us); count_m135 at ss_cold was stopped by hand.

Two bench changes were tried the same way. Clock edges of 0.2 ns instead of 1 ns in the same slice
took a quarter of the timepoints until it stopped on "Timestep too small" at 19.5 us, a rising clock
edge. In chop_dynamic, the decisions and the chop moved from 20 ns after each rising clock edge to
2 ns after it, where the comparator's own decision falls, so that their steps join the edge's:
samples 1 to 3 at tt took 310, 288 and 315 s against 312, 298 and 305 s, with e moved by up to
0.03 uV. Neither was kept.

## Result

Not kept. Every loosening of the step control tried so far (trtol 7, reltol 1e-3, chgtol, a 20 or
50 ns cap, trapezoidal steps, and now xtrtol 5 with 10 ns) stops some corner at a clock edge where
the controller's bridges switch, and each gains 15 to 20% at most. The count decks keep xtrtol 3 and
the 5 ns cap, on which every corner has run through in CI.

## Analysis

The rows fix the transistor work: nine count runs of 264 clocks, count_plain_p135, model_agree's
three (the model is compared with transistor runs of its own, since benches share no results) and
the count that `make` prints on a fresh clone (review row R16), 14 runs of about 8 minutes each on one
core alone, are 110 core-minutes; chop_dynamic's 19 runs of 47.6 us (10 samples at tt, 3 at ss_cold
and ff_hot, one without mismatch at each corner) are about 47 more. That is above the budget of 150
core-minutes before any other bench, fault or leaf runs.
