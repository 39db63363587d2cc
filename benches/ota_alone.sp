khulomb ota alone: dc gain in the integrator, bias from the bench

.param vdd=1.2
.param vcm=0.025
* the integrator's passives from the front end's schematic: this configuration lists the ota alone
.include $ROOT/ip/frontend.spice
.include $ROOT/ip/modulator.spice
.include $ROOT/ip/comparator.spice

vvdd VDD 0 {vdd}

* the bias cell's current at tt, sunk from the ota's diode
ibias IB 0 5u

* rref ends held as the dac holds them at y = 1: tp on refn, tn on refp
vrefp refp_src 0 0.30
rrefp refp_src TN 10
vrefn refn_src 0 0
rrefn refn_src TP 10

* servo: pole at 1e-6 Hz around the expected null at y = 1, gain 100 on the rest
bservo servo_in 0 v = 0.15 + 100 * (v(OTAP) - v(OTAN))
rservo servo_in servo 1g
cservo servo 0 160u
* newton starts the servo at its expected null: from 0 V the operating point at ss_cold fell back to a transient one
.nodeset v(servo)=0.15

* shunt input: vcm +/- half the servo's output, through 100 Ohm a pin
bsigp sigp_set 0 v = {vcm} + v(servo) / 2
bsign sign_set 0 v = {vcm} - v(servo) / 2
vacp sigp sigp_set dc 0 ac 0.5
vacn sign sign_set dc 0 ac 0.5 180
rsigp sigp INP 100
rsign sign INN 100

xfrontend 0 INP INN TP TN XP XN OTAP OTAN frontend
* chopper held in one phase: chsel = 1 gives CH high, the uncrossed phase; a run can alter chsel
vchsel chsel 0 1
bch ch_src 0 v = v(chsel) * v(VDD)
bchb chb_src 0 v = (1 - v(chsel)) * v(VDD)
rch ch_src CH 1k
rchb chb_src CHB 1k
xota VDD 0 XN XP OTAP OTAN IB CM CM CH CHB ota

* comparator in reset as the outputs' load, inputs crossed as in the modulator
vck ck_src 0 0
rck ck_src CK 1k
xcomparator VDD 0 CK OTAN OTAP Q QB comparator

* wire load of the joined cmo and cmi
cwcm CM 0 3f

.control
set wr_singlescale
set wr_vecnames
save all
op
* a one-point sweep gives wrdata its scale
dc vrefn 0 0 1
wrdata ota_alone_op.txt v(otap) v(otan)
ac dec 10 1 10
wrdata ota_gain.txt v(otap) v(otan) v(xp) v(xn)
.endc
.end
