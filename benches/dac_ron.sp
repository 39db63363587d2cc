khulomb dac: on-resistance of each conducting transmission gate over the reference range

.param vdd=1.2

* supplies and held gate drive
vvdd VDD 0 {vdd}
vhigh high 0 {vdd}
rhigh1 high y1 1k
rlow1 yb1 0 1k
rhigh0 high yb0 1k
rlow0 y0 0 1k

* both references follow one swept level, so each gate is read from refn to refp
vlevel level 0 0
rrefp1 level refp1 10
rrefn1 level refn1 10
rrefp0 level refp0 10
rrefn0 level refn0 10

* dac held at y = 1 and at y = 0
xdac1 VDD 0 y1 yb1 refp1 refn1 tp1 tn1 dac
xdac0 VDD 0 y0 yb0 refp0 refn0 tp0 tn0 dac

* 10 uA test current out of each switched node
itp1 tp1 0 10u
itn1 tn1 0 10u
itp0 tp0 0 10u
itn0 tn0 0 10u

.control
dc vlevel 0 0.3 0.01
let ron_tp_refn = (v(refn1) - v(tp1)) / 10u / 1k
let ron_tn_refp = (v(refp1) - v(tn1)) / 10u / 1k
let ron_tp_refp = (v(refp0) - v(tp0)) / 10u / 1k
let ron_tn_refn = (v(refn0) - v(tn0)) / 10u / 1k
let worst_tp_refn = vecmax(ron_tp_refn)
let worst_tn_refp = vecmax(ron_tn_refp)
let worst_tp_refp = vecmax(ron_tp_refp)
let worst_tn_refn = vecmax(ron_tn_refn)
echo "ron_tp_refn_kohm = $&worst_tp_refn"
echo "ron_tn_refp_kohm = $&worst_tn_refp"
echo "ron_tp_refp_kohm = $&worst_tp_refp"
echo "ron_tn_refn_kohm = $&worst_tn_refn"
.endc
.end
