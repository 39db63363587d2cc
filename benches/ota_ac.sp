khulomb ota: gain, integrator loop gain and operating point in the integrator

.param vdd=1.2
.param vcm=0.025
.param ylevel=1
.include $ROOT/benches/ota_fixture.inc

* loop broken at the ota's outputs; the n side is drawn reversed, so one ac level injects differentially
vinjp OUTP OTAP dc 0 ac 0
vinjn OTAN OUTN dc 0 ac 0
iinjp 0 injp dc 0 ac 0
vminjp injp OUTP 0
iinjn injn 0 dc 0 ac 0
vminjn injn OUTN 0
vcm CMO CMI 0

.control
set wr_singlescale
set wr_vecnames
save all
op

* every device's operating point, one block a device, for the margin out of triode
set altshow
show n : vds vdss vgs vth ids gm

dc vysel 1 1 1
wrdata ota_op.txt v(outp) v(outn) v(xota.tail) v(xota.foldp) v(xota.foldn) v(tpd) v(tnd) v(refp) v(refn) i(vmtp) i(vmtn) v(ysel)

* gain at the ota's pins
alter @vacp[acmag] = 0.5
alter @vacn[acmag] = 0.5
alter @vacn[acphase] = 180
ac dec 10 1 10
wrdata ota_gain.txt v(otap) v(otan) v(xp) v(xn)
alter @vacp[acmag] = 0
alter @vacn[acmag] = 0

* voltage injection
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
ac dec 40 1k 1g
wrdata ota_tv.txt v(otap) v(otan) v(outp) v(outn)
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0

* current injection
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
ac dec 40 1k 1g
wrdata ota_ti.txt i(vinjp) i(vinjn) i(vminjp) i(vminjn)
.endc
.end
