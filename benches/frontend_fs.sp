khulomb frontend: full scale from the drawn rin and rref alone, the dac's ends held at the references

.param vdd=1.2
.param vcm=0.025
.include $ROOT/ip/frontend.spice

* summing nodes held where the integrator holds them: vx = (vcm + vref rin / 2 rref) / (1 + rin / rref);
* each source reads the current that the resistors put into its node
.param vx={(vcm + 0.075) / 1.5}
vxp XP 0 {vx}
vxn XN 0 {vx}

* outputs held at the ota's output common mode; cint carries no dc current
voutp OUTP 0 0.6
voutn OUTN 0 0.6

* input: vcm +/- half of vid, stepped either side of zero so the input conductance is read
vid vid 0 0
binp INP 0 v = {vcm} + v(vid) / 2
binn INN 0 v = {vcm} - v(vid) / 2

* dac ends at the references as the dac holds them, with no gate resistance: y = 0 gives tp on refp and
* tn on refn, y = 1 the other way
vysel ysel 0 0
btp TP 0 v = 0.30 * (1 - v(ysel))
btn TN 0 v = 0.30 * v(ysel)

xfrontend 0 INP INN TP TN XP XN OUTP OUTN frontend

.control
set wr_singlescale
set wr_vecnames
op
dc vid -0.15 0.15 0.3 vysel 0 1 1
wrdata frontend_fs.txt v(vid) v(ysel) v(tp) v(tn) i(vxp) i(vxn)
.endc
.end
