dac on-resistance of each conducting transmission gate over the reference range

.param vdd=1.2
.param vcm=0.025

* supply and gate drive held through the retime's buffer impedance
vvdd VDD 0 {vdd}
vhigh high 0 {vdd}
rhigh1 high y1 1k
rlow1 yb1 0 1k
rhigh0 high yb0 1k
rlow0 y0 0 1k

* both references follow one swept level, so every gate is read across 0 to 0.3 V
vlevel level 0 0
rrefp1 level refp1 10
rrefn1 level refn1 10
rrefp0 level refp0 10
rrefn0 level refn0 10

* dac held at y = 1 and at y = 0
xdac1 VDD 0 y1 yb1 refp1 refn1 tp1 tn1 dac
xdac0 VDD 0 y0 yb0 refp0 refn0 tp0 tn0 dac

* 10 uA out of each switched node, read back through its own ammeter
vmtp1 tp1 mtp1 0
vmtn1 tn1 mtn1 0
vmtp0 tp0 mtp0 0
vmtn0 tn0 mtn0 0
itp1 mtp1 0 10u
itn1 mtn1 0 10u
itp0 mtp0 0 10u
itn0 mtn0 0 10u

.control
set wr_singlescale
set wr_vecnames
dc vlevel 0 0.3 0.01
wrdata dac_ron.txt v(refn1) v(tp1) i(vmtp1) v(refp1) v(tn1) i(vmtn1) v(refp0) v(tp0) i(vmtp0) v(refn0) v(tn0) i(vmtn0)
.endc
.end
