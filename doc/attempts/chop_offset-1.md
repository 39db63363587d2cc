# chop_offset, attempt 1

Changed: the OTA chopped at the pair's gates and at the first stage's output, second stage 2u/1u,
input chopper switches 0.5u/0.13u NMOS, output chopper transmission gates 4u NMOS and 8u PMOS.

Run: bench chop_offset (benches/chop_offset.sp), 30 fixed-seed samples at tt, schematic cells,
`signoff sim signoff/khulomb.toml chop_offset --corner tt --samples 30`, on the tree of commit
3025850.

Figure: mean - 3 sigma = -152.7 uV against +/-100 uV (sigma 48.9 uV, samples from -117 to +93 uV).
The same bench without mismatch gives -0.001 uV, and with ideal resistors in place of the front
end's rppd units 30.8 uV.

Reading: the residue is set by the mismatch of the Rin and Rref units, which sit outside the
chopper. Their ratio error acts on the difference between the input's common mode (25 mV) and the
reference's mid-level (0.15 V). The plan's residue budget has no line for it. Next: larger or
common-centroid Rin and Rref units (the front end drawn as a matched array), or the reference
mid-level moved nearer the input's common mode.

The CI run on a clean clone of commit 40ef7ea (Miller caps 1 pF, extracted OTA) gave mean - 3 sigma
= -163.7 uV (mean -9.5 uV, sigma 51.4 uV, samples from -134.1 to +75.2 uV).
