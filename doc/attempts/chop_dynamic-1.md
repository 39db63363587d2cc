# chop_dynamic, attempt 1

Changed: as in chop_offset attempt 1 (the first chopped OTA).

Run: bench chop_dynamic (benches/chop_dynamic.sp), 3 fixed-seed samples at tt, schematic cells,
`signoff sim signoff/khulomb.toml chop_dynamic --corner tt --samples 3`, on the tree of commit
3025850.

Figure: mean +/- 3 sigma = 40.3 uV against +/-15 uV (samples 12.1 to 26.2 uV). Without mismatch
13.4 uV; with reltol 1e-5 in place of 1e-4 it moved by 0.2 uV, so it is not a numerical effect.

Reading: a steady part of about 13 uV that does not depend on mismatch points at charge injection or
clock feedthrough of the choppers, most likely the output chopper's transmission gates or the skew
of CH against CHB. Not yet separated by switch.

The CI run on a clean clone of commit 40ef7ea (Miller caps 1 pF, extracted OTA) gave mean + 3 sigma
= 42.8 uV (samples 22.6, 26.0 and 32.9 uV, mean 27.2 uV).
