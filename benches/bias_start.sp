khulomb bias: start-up and settling after a 10 us supply ramp, loaded by the ota

.param vdd=1.2
.param vcm=0.025

* supply ramp through its source impedance
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply VDD 1

* summing nodes at their dc level: rin to the shunt's common mode, rref to the reference mid-level
vshunt shunt 0 {vcm}
vrefmid refmid 0 0.15
rinp shunt xp 200k
rinn shunt xn 200k
rrefp refmid xp 400k
rrefn refmid xn 400k

* ota as in the integrator, cint from each output back to its summing node
xota VDD 0 xn xp outp outn ibota cm cm ota
cintp xp outp 16p
cintn xn outn 16p
cwop outp 0 150f
cwon outn 0 150f

* bias, its output current read by a 0 V source
vsense ibota ib 0
cwib ib 0 5f
xbias VDD 0 ib bias

.control
set wr_singlescale
set wr_vecnames
save i(vsense) v(outp) v(outn) @n.xbias.xstart.nsg13_lv_nmos[ids]
tran 10n 60u 0 50n
let ibias = i(vsense)
let istart = @n.xbias.xstart.nsg13_lv_nmos[ids]
wrdata bias_start.txt ibias istart v(outp) v(outn)
.endc

.end
