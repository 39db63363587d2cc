.subckt bias VDD VSS IB

* nmos pair, 1:4
* 2.0 uA in xn1: gm/id 11 at l=4u, nmos_tt.csv; long l for matching to the output mirror
xn1 vn vn VSS VSS sg13_lv_nmos w=2u l=4u ng=2
* four times xn1: gm/id 18 at l=4u, nmos_tt.csv
xn2 vp vn res VSS sg13_lv_nmos w=8u l=4u ng=8

* 257 ohm/um plus the heads, 46 kohm: gm of xn1 near 1/r, which sets 2.0 uA a branch at tt
xres res VSS VSS rppd w=1u l=179u b=0

* pmos mirror
* 0.46 uA/um: gm/id 12 at l=2u, pmos_tt.csv; gm/gds 200 there, so the copy follows the diode
xp1 vn vp VDD VDD sg13_lv_pmos w=4u l=2u ng=2
xp2 vp vp VDD VDD sg13_lv_pmos w=4u l=2u ng=2

* output mirror into the ota's pmos diode
* 2.5 times xn1's width; the cascode holds its drain at xn1's vds, so the ratio holds at any supply
xout outcas vn VSS VSS sg13_lv_nmos w=5u l=4u ng=5
* 1 uA/um as xcasgate, so its source sits at vn: gm/id 18 at l=1u, nmos_tt.csv
xoutcas IB casgate outcas VSS sg13_lv_nmos w=5u l=1u ng=5

* cascode gate: vn plus one vgs
* a copy of xp1's current through a copy of xn1 and a diode at xoutcas's density
xp3 casgate vp VDD VDD sg13_lv_pmos w=4u l=2u ng=2
xcasgate casgate casgate casfoot VSS sg13_lv_nmos w=2u l=1u ng=2
xcasfoot casfoot casfoot VSS VSS sg13_lv_nmos w=2u l=4u ng=2

* start-up
* the pull-up's gate is on vn: fully on while the core is off, 0.1 uA once it runs (id/w 2.1 at l=4u, pmos_tt.csv, over 20u of length)
xpull1 pull vn VDD VDD sg13_lv_pmos w=0.15u l=10u
xpull2 kick vn pull VDD sg13_lv_pmos w=0.15u l=10u
* mirrors the core: about 1 uA against the pull-up's 0.1 uA, so kick falls to a few mV
xsense kick vn VSS VSS sg13_lv_nmos w=1u l=4u
* pulls vp towards vn until the core runs; then its gate is near 0 and its source at vn (vgs -0.35 V), so it carries no current
xstart vp kick vn VSS sg13_lv_nmos w=0.5u l=1u
.ends bias
