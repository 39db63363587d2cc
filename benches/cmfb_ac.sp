khulomb ota: common-mode feedback loop gain in the integrator

.param vdd=1.2
.param vcm=0.025
.param ylevel=1
.include $ROOT/benches/ota_fixture.inc

vjoinp OTAP OUTP 0
vjoinn OTAN OUTN 0

* loop broken between the cmfb amplifier's output and the gates it drives
vinj CMI CMO dc 0 ac 0
iinj 0 inj dc 0 ac 0
vminj inj CMI 0

.control
set wr_singlescale
set wr_vecnames
save all
op
dc vysel 1 1 1
wrdata cmfb_op.txt v(outp) v(outn) v(cmo) v(cmi) v(ysel)

* voltage injection
alter @vinj[acmag] = 1
ac dec 40 1k 1g
wrdata cmfb_tv.txt v(cmo) v(cmi)
alter @vinj[acmag] = 0

* current injection
alter @iinj[acmag] = 1
ac dec 40 1k 1g
wrdata cmfb_ti.txt i(vinj) i(vminj)
.endc
.end
