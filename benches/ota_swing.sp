khulomb ota: gain and saturation margins with the integrator's state held at its largest swing

.param vdd=1.2
.param vcm=0.025
.param ylevel=1
.include $ROOT/benches/ota_fixture.inc

* loop closed at the ota's outputs as in ota_ac, without its injections
vjoinp OUTP OTAP 0
vjoinn OTAN OUTN 0
vcm CMO CMI 0

* 115 mV: the plan's estimate of the largest OUTP - OUTN (about 3.8 steps at ff_hot), above the loop
* model's 79.0, 68.0 and 93.7 mV at tt, ss_cold and ff_hot with 9 mV of ota offset at the 16-clock chop
* (model only: The chop half-period h, chosen with the loop model, At each corner's own parameters).
* The chopper stays in its uncrossed phase, as in ota_ac
.control
set wr_singlescale
set wr_vecnames
set altshow
save all

* outputs at +115 mV
alterparam vod_set=0.115
reset
op
show n : vds vdss vgs vth ids gm > swing_pos_show.txt
dc vysel 1 1 1
wrdata swing_pos_op.txt v(outp) v(outn) v(ysel)
alter @vacp[acmag] = 0.5
alter @vacn[acmag] = 0.5
alter @vacn[acphase] = 180
ac dec 10 1 10
wrdata swing_pos_gain.txt v(otap) v(otan) v(xp) v(xn)

* outputs at -115 mV
alterparam vod_set=-0.115
reset
op
show n : vds vdss vgs vth ids gm > swing_neg_show.txt
dc vysel 1 1 1
wrdata swing_neg_op.txt v(outp) v(outn) v(ysel)
alter @vacp[acmag] = 0.5
alter @vacn[acmag] = 0.5
alter @vacn[acphase] = 180
ac dec 10 1 10
wrdata swing_neg_gain.txt v(otap) v(otan) v(xp) v(xn)
.endc
.end
