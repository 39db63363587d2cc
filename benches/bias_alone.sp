khulomb bias alone: the current after start-up from a 10 us supply ramp, loaded by the ota

.param vdd=1.2
.param vcm=0.025
.include $ROOT/ip/bias.spice
.include $ROOT/ip/ota.spice

* supply ramp through its source impedance, as in the whole circuit's bias_start bench
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply VDD 1

* summing nodes at their dc level: rin to the shunt's common mode, rref to the reference mid-level
vshunt shunt 0 {vcm}
vrefmid refmid 0 0.15
rinp shunt xp 200k
rinn shunt xn 200k
rrefp refmid xp 400k
rrefn refmid xn 400k

* ota's schematic as in the integrator, cint from each output back to its summing node
* chopper held in one phase: chsel = 1 gives ch high, the uncrossed phase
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

* bias, its output current read by a 0 V source; the extracted cell has no start-up device to probe,
* so the start-up path's current stays with the whole circuit's bench
vsense ibota ib 0
cwib ib 0 5f
xbias VDD 0 ib bias

.control
set wr_singlescale
set wr_vecnames
save i(vsense) v(VDD)
tran 10n 61u 0 50n
let ibias = i(vsense)
wrdata bias_alone.txt ibias v(VDD)
.endc

.end
