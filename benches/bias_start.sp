khulomb bias: start-up and settling after a 10 us supply ramp, loaded by the ota, then its line sensitivity

.param vdd=1.2
.param vcm=0.025

* supply ramp through its source impedance; once the current is read at 60 us, the supply steps
* 25 mV up at 61 us and 25 mV down at 71 us, each held 10 us, for the line sensitivity
.param dvline=0.025
vsupply supply 0 pwl(0 0 10u {vdd} 61u {vdd} 61.5u {vdd + dvline} 71u {vdd + dvline} 71.5u {vdd - dvline})
rsupply supply VDD 1

* summing nodes at their dc level: rin to the shunt's common mode, rref to the reference mid-level
vshunt shunt 0 {vcm}
vrefmid refmid 0 0.15
rinp shunt xp 200k
rinn shunt xn 200k
rrefp refmid xp 400k
rrefn refmid xn 400k

* ota as in the integrator, cint from each output back to its summing node
* chopper held in one phase: chsel = 1 gives ch high, the uncrossed phase; a run can alter chsel
vchsel chsel 0 1
bch ch_src 0 v = v(chsel) * v(VDD)
bchb chb_src 0 v = (1 - v(chsel)) * v(VDD)
rch ch_src ch 1k
rchb chb_src chb 1k
xota VDD 0 xn xp outp outn ibota cm cm ch chb ota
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
* the start device is read by its gate and source nets, which extraction keeps (it renumbers devices)
save i(vsense) v(outp) v(outn) v(VDD) v(xbias.kick) v(xbias.vn)
tran 10n 81u 0 50n
let ibias = i(vsense)
let startvgs = v(xbias.kick) - v(xbias.vn)
wrdata bias_start.txt ibias startvgs v(outp) v(outn) v(VDD)
.endc

.end
