khulomb model: front-end nulls, ota gain, summing-node leakage and input noise

.param vdd=1.2
.param vcm=0.025
.param ylevel=1
.include $ROOT/ip/modulator.spice

vvdd VDD 0 {vdd}

* references, through their source impedances
vrefp refp_src 0 0.30
rrefp refp_src REFP 10
vrefn refn_src 0 0
rrefn refn_src REFN 10

* dac held at ysel
vysel ysel 0 {ylevel}
by y_src 0 v = v(ysel) * v(VDD)
byb yb_src 0 v = (1 - v(ysel)) * v(VDD)
ry y_src Y 1k
ryb yb_src YB 1k
xdac VDD 0 Y YB REFP REFN TP TN dac

* servo as in the offset bench: preset of +/-150 mV with y, gain 10, pole at 1e-6 Hz
bservo servo_in 0 v = 0.15 * (2 * v(ysel) - 1) + 10 * (v(OUTP) - v(OUTN))
rservo servo_in servo 1g
cservo servo 0 160u
.nodeset v(servo)={0.15 * (2 * ylevel - 1)}

* shunt input through 100 Ohm a pin
bsigp sigp_set 0 v = {vcm} + v(servo) / 2
bsign sign_set 0 v = {vcm} - v(servo) / 2
vacp sigp sigp_set dc 0 ac 0
vacn sign sign_set dc 0 ac 0
rsigp sigp INP 100
rsign sign INN 100

xfrontend 0 INP INN TP TN XP XN OUTP OUTN frontend
xbias VDD 0 IB bias

* ammeters between the summing nodes and the ota's inputs
vleakp XP OTAINN 0
vleakn XN OTAINP 0
* chopper held in one phase: chsel = 1 gives CH high, the uncrossed phase; a run can alter chsel
vchsel chsel 0 1
bch ch_src 0 v = v(chsel) * v(VDD)
bchb chb_src 0 v = (1 - v(chsel)) * v(VDD)
rch ch_src CH 1k
rchb chb_src CHB 1k
xota VDD 0 OTAINP OTAINN OUTP OUTN IB CM CM CH CHB ota

* comparator in reset as the outputs' load
vck ck_src 0 0
rck ck_src CK 1k
xcomparator VDD 0 CK OUTN OUTP Q QB comparator

* wire loads of the modulator's nets
cwtp TP 0 10f
cwtn TN 0 10f
cwib IB 0 5f
cwcm CM 0 3f

.control
set wr_singlescale
set wr_vecnames
op

* nulls at y = 0 and y = 1, one operating point each, in both chopper phases
dc vysel 0 1 1
wrdata model_null.txt v(sigp) v(sign) v(inp) v(inn) v(outp) v(outn) v(xp) v(xn) i(vleakp) i(vleakn)
alter vchsel dc = 0
dc vysel 0 1 1
wrdata model_null_crossed.txt v(sigp) v(sign) v(inp) v(inn) v(outp) v(outn) v(xp) v(xn) i(vleakp) i(vleakn)
alter vchsel dc = 1

* small-signal runs at y = 1, the servo's null near +fs
alter @vacp[acmag] = 0.5
alter @vacn[acmag] = 0.5
alter @vacn[acphase] = 180
ac lin 1 1 1
wrdata model_gain.txt v(outp) v(outn) v(xp) v(xn)
ac lin 1 1k 1k
wrdata model_step.txt v(outp) v(outn) v(sigp) v(sign)
alter @vacp[acmag] = 0
alter @vacn[acmag] = 0

* a source in series with the ota's inn pin acts as its offset: the capacitive step and the ramp
alter @vleakp[acmag] = 1
ac lin 1 100k 100k
wrdata model_chop_gain.txt v(outp) v(outn)
alter @vleakp[acmag] = 0
alter @vacp[acmag] = 0.5

* input-referred noise to vacp, white and 1/f; sparse, since klu breaks .noise
option sparse
noise v(outn, outp) vacp dec 10 0.01 1meg
setplot previous
wrdata model_noise.txt inoise_spectrum onoise_spectrum

* every noise generator at a point a decade, for each device group's share and the chopped part
shell rm -f model_noise_devices.txt
foreach f 0.01 0.1 1 10 100 1k 10k 100k 1meg
  noise v(outn, outp) vacp lin 1 $f $f 1
  print all >> model_noise_devices.txt
end
.endc
.end
