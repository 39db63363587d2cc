# CI time

CI must finish within 150 core-minutes: 30 minutes on 8 cores and 90 minutes on 2. Nearly all of it
is spent in the 128-clock count runs of the whole modulator (nine counts, count_plain_p135, the three
of model_agree and make's own count_p40), so those were profiled first. Every figure here is from the
extracted netlists (every leaf drawn), one ngspice thread a run, with other runs loading the machine,
so CPU times are compared beside timepoint and iteration counts.

## Where a count run's time goes

count_p40 at tt on 152dfc8 (`signoff sim`, the deck as committed then: `tran 5n 150u uic`, gear,
reltol 1e-4, xtrtol 3) took 541 s of CPU for 82,819 timepoints, 288 a clock after the first 20 us:

| part of each clock | timepoints a clock |
|---|---|
| rising edge, 0 to 5 ns (comparator decision, controller's input bridge, chop output) | 97 |
| falling edge, 250 to 255 ns (retime, DAC and chopper switching) | 85 |
| between edges, at the 5 ns largest step that `tran 5n` sets | 93 |
| the rest of the settling between edges | 13 |

Over the run, 26,957 steps sat at the 5 ns cap, and 46,755 were shorter than 100 ps. The preamble
before the input step (0 to 36 us) held 17,243 timepoints, 21% of the run.

A 50 us slice of the same deck with `rusage all` (31,492 timepoints, of them 6,432 rejected, 97,690
Newton iterations, 158 s) splits the time as:

| | seconds | share |
|---|---|---|
| device load (the PSP103 transistors through OSDI) | 139.7 | 88% |
| matrix factor | 9.5 | 6% |
| truncation error | 4.0 | 2.5% |
| matrix solve | 2.3 | 1.4% |

The netlist holds 258 MOS devices, 31 rppd resistors, 16 MIM capacitors and 989 parasitic
capacitors. The cost therefore follows the number of Newton iterations, about 1.4 ms each, and the
matrix package hardly matters. Variants of the same slice, each changed alone:

| change | timepoints | iterations | kept |
|---|---|---|---|
| none | 31,492 | 97,690 | |
| `.options klu` | 31,438 | 97,494 | no: 2% less CPU (factor and solve 11.8 to 9.1 s), and KLU breaks .noise |
| d_cosim delay 1 ps instead of 1 ns | 31,448 | 97,463 | no: no change |
| largest step 20 ns | 24,871 | 85,053 | yes |
| largest step 50 ns | 23,839 | 83,443 | no: little more than 20 ns |
| trapezoidal steps | 25,708 | 79,868 | no: the whole run stopped at ss_cold and ff_hot (doc/failures.md) |

Tolerances were not loosened again: reltol 1e-3, chgtol 1e-13 and trtol 7 had already stopped count
runs (doc/failures.md).

## Changes kept

- `tran 5n 142u 0 20n uic`: a 20 ns largest step between edges. The edges' own breakpoints and the
  5 ns print step are unchanged.
- tgood 12 us instead of 20 us. bias_start finds the extracted bias settled 0.013 us after the 10 us
  ramp at ss_cold and within it elsewhere, so the input still waits for a good bias plus 32 clocks,
  then the step, reset 4 clocks later and 224 clocks after reset, as before. The run ends 8 us
  sooner, 264 clocks in all.

count_p135 with both changes (commit b4612de) against the deck before, both on b4612de's netlists,
one core each:

| corner | deck | count | err_counts | v0_steps | timepoints | CPU, s |
|---|---|---|---|---|---|---|
| tt | new | 122 | +0.40 | +1.678 | 55,859 | 472 |
| ss_cold | before | 122 | +0.40 | +1.4730 | 79,209 | 513 |
| ss_cold | new | 122 | +0.40 | +1.4783 | 55,100 | 493 |
| ff_hot | before | 122 | +0.40 | +2.0213 | 80,932 | 542 |
| ff_hot | new | 122 | +0.40 | +2.0210 | 58,434 | 488 |

count_p40 at tt read count 81, err_counts -0.067 and v0_steps +0.09791 with the new deck, against
81, -0.067 and +0.09787 before, in 455 s of CPU instead of 541 s. No run printed "Timestep too
small". The timepoints fall by 30%, the CPU by only 4 to 16%: the longer steps take more Newton
iterations each (13% fewer iterations in the 50 us slice), and the other runs on the machine move
the CPU times by about 10%.

Note that the extremes took 8.6 and 9.1 minutes alone on one core with the deck before, where the
clean-clone CI run of b74f940 took 16.5 minutes for the same runs, nine ngspice runs at once on 8
cores. Most of CI's count time is therefore contention between runs, not the runs' own steps.

## The second round

A finer look at count_p40 at tt (a 60 us slice on the netlists of 2780b68) found about 280 timepoints
a clock: about 40 in each 1 ns clock ramp, where the clock buffer's stages switch with steps of 7 to
10 ps, 35 more in the next nanosecond (the comparator's decision and the retime), and 93 at the 5 ns
cap between the edges. The iteration limit changed nothing, since the rejected steps (a fifth) fail the
truncation error, not Newton; xtrtol 5 and a 10 ns cap each saved about 16%, and together they stopped
count_p135 at ss_cold and ff_hot on "Timestep too small" at a clock edge (doc/attempts/ci_time-2.md).
The count decks keep their step control. What was changed instead:

- The count decks stop 100 ns after the valid strobe (`stop when` in the control section) instead of
  at 142 us, which only count_m135's arming needs: count_p40 ends 14.4 us sooner, the 135 mV runs 6 to
  8 us. count_p40 and count_m135 at tt gave the same count, err_counts, v0_steps and idd.
- The block transients (comparator_tran, retime_tran, clkbuf_tran, chop_edges) and the leaves' own
  (comparator_alone, retime_alone, clkbuf_alone) held a 0.05 ns largest step over their whole run.
  They now take up to 2 ns between the edges; the comparator's and the clock buffer's decks tighten
  the step control (reltol 1e-5, trtol 1) so that the edges keep their accuracy. Every corner moved by
  at most 23 ps in resolve_ns and 1.9 ps in the skews against runs at reltol 1e-6 that agree with the
  new figures. Each run fell from 45 to 200 s of CPU to 4 to 26 s.
- The loop model's numerics run 16 inputs side by side in one kernel and share their noise draws
  between the chopped and plain figures, with byte-identical figures; its packet deck
  (model_edges.sp) takes a 1 ns largest step instead of 0.5 ns, which moves the fitted packet
  parameters by less than their standard error. The model bench fell from 457 to 517 s of CPU to 316 to
  342 s a corner.

## CI's job count

On 2 cores `.ci/run` gave `signoff run` one job beside make's count, so one core stood idle once
that count ended. The test now takes every core when there are four or fewer, and one fewer than
nproc above that.

## Measured CI time

Each run is `.ci/run` on a clean clone with an empty HOME (doc/attempts/ci_time-1.md to -3.md):

| commit | cores | time | what ended |
|---|---|---|---|
| 1b9c492 | 6 (`taskset -c 2-7`) | 72 min 21 s | benches 3047 s, faults 992 s |
| 1b9c492 | 2 (`taskset -c 0,1`) | stopped after 63 min, about half done | |
| 2780b68 | 8, other runs at its start | 61 min 38 s | |
| db9d6a0 | 8 | 43 min 32 s | benches 1693 s, faults 684 s; model_agree refused its count runs' stop (mended on 2f429b1) |
| 2f429b1 | 2 (`taskset -c 0,1`) | 106 min 16 s | benches 5405 s, faults 784 s; exit 2 from the layout race (mended on faec643) |
| faec643 | 8 | 41 min 48 s | benches 1647 s, faults 608 s; exit 0, SIGNOFF OPEN on khulomb (the two listed chop_dynamic rows), PASS on the seven leaves |

The budget is not met on either machine. The count runs and chop_dynamic's 19 runs, which the rows
fix, hold most of the time (doc/attempts/ci_time-3.md).
