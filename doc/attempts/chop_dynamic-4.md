# chop_dynamic, attempt 4: the static part at the 16-clock chop

## Change

The row now judges the static part of what the chopper's switching adds, with the bit-linked part e
measured beside it: the mean of the two chopped nulls (the bit before every chop edge 0, then 1) less
the mean of the held phases' nulls, over 10 fixed-seed samples at tt (3 at ss_cold and ff_hot in
chop_dynamic_extremes). The chop's half-period went from 4 to 16 clocks (doc/attempts/chop_period.md),
and the bench chops at 16 clocks, one chop period for each alignment, with 100 pF at the reference
pins. No circuit change.

## Run and figures

`.ci/run` on a clean clone of commit 1b9c492 under `taskset -c 2-7` (6 cores), every leaf extracted.
Static part, uV, each sample:

| corner | samples |
|---|---|
| tt | -0.78, -1.38, +11.40, +4.52, -4.17, +5.55, -4.61, +9.03, -3.70, +4.82 (mean +2.07, sigma 5.75) |
| ss_cold | -0.88, -1.85, +7.55 |
| ff_hot | +2.08, +2.40 and a third in the run's table |

At tt mean + 3 sigma is +19.3 uV against +/-15 uV: missed. e is +0.55 to +0.80 uV at tt, +1.76 to
+2.09 uV at ss_cold and -0.83 to -0.94 uV at ff_hot, and the INL rows with it are met (inl 17.2,
20.6 and 22.4 ppm at tt, ss_cold and ff_hot).

The three attempts at the 4-clock chop (chop_dynamic-1 to -3) read 40.3, 29.6 and 24.1 uV of
mean + 3 sigma over 3 samples for the part that the switching adds, and the CI run of d608ce5, with
every leaf extracted, 13.4 uV over the same 3 samples; 10 samples spread it wider. The
spread follows the mismatch of the chopper's switch charge from edge to edge, which no attempt here
has changed. Polarity switching of the whole front end, the next mode, cancels every static part of
the analog path over a pair of windows, this one included.
