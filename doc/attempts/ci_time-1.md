# CI time, attempt 1: the count runs' steps and preamble, the job count

## Change

The count decks' preamble was cut (the bias counted good at 12 us instead of 20 us, so each run is
264 clocks and ends 8 us sooner), their largest step went from 5 ns to 20 ns, `.ci/run` gave the test
every core when nproc is 4 or less, and `make signoff` ran the leaf configurations one after another
on one job beside signoff/khulomb.toml. doc/ci_time.md has the profile that chose these: 88% of a
count run's CPU is the PSP transistors' evaluation, about 1.4 ms a Newton iteration, so only fewer
timepoints or iterations help.

## Runs and figures

- count_p135 at every corner and count_p40 at tt, on b4612de, one core each: 30% fewer timepoints
  and 4 to 16% less CPU with the 20 ns cap, the same counts and v0 (doc/ci_time.md).
- `.ci/run` on a clean clone of 1b9c492 under `taskset -c 2-7` (6 cores): 72 min 21 s, and
  count_m135 at ss_cold stopped on "Timestep too small" with the 20 ns cap, so the decks went back
  to 5 ns and kept the shorter preamble.
- The same commit under `taskset -c 0,1`, beside it: stopped after 63 minutes, about half its
  benches run.
- `.ci/run` on a clean clone of 2780b68 with 8 cores: 61 min 38 s (other runs shared the cores at
  its start).

Missed: 30 minutes on 8 cores and 90 on 2.
