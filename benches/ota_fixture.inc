* ota in its integrator: front end, bias, held dac and the comparator as load
* the bench joins OTAP/OTAN to OUTP/OUTN and CMO to CMI, directly or through its injection sources
.include $ROOT/ip/modulator.spice

vvdd VDD 0 {vdd}

* references, through their source impedances
vrefp refp_src 0 0.30
rrefp refp_src REFP 10
vrefn refn_src 0 0
rrefn refn_src REFN 10

* dac held: ysel = 1 gives y = 1; a run can alter ysel
vysel ysel 0 {ylevel}
by y_src 0 v = v(ysel) * v(VDD)
byb yb_src 0 v = (1 - v(ysel)) * v(VDD)
ry y_src Y 1k
ryb yb_src YB 1k
xdac VDD 0 Y YB REFP REFN TPD TND dac

* ammeters for the conducting gates' current
vmtp TPD TP 0
vmtn TND TN 0

* servo: pole at 1e-6 Hz around a preset of the expected null (+/-150 mV with y), gain 10 on the rest
* the low gain keeps newton steps of the operating point off the rails: at 100, with every leaf extracted,
* newton lost the operating point at ss_cold (cmfb_ac, 15 of 60 offset draws) and the transient op too at
* some. Gain 10 leaves OUTP - OUTN under 2 mV for the 15 mV that the null can sit from its preset, and
* moves the null by under 1 uV (0.153497 V at y = 1 with gain 10 and 100, ss_cold draw 2)
* vod_set: the OUTP - OUTN that the servo holds; 0 for every bench but ota_swing, which alters it
.param vod_set=0
bservo servo_in 0 v = 0.15 * (2 * v(ysel) - 1) + 10 * (v(OUTP) - v(OUTN) - {vod_set})
rservo servo_in servo 1g
cservo servo 0 160u
* newton starts the servo at its preset: from 0 V, the dc sweep's first point failed at one mismatch draw
.nodeset v(servo)={0.15 * (2 * ylevel - 1)}
* newton starts the ota and the bias near their operating point, midway between ss_cold and tt (nodes that
* follow the supply from vdd): from 0 V the direct iteration left the cmfb and bias start-up nodes near 2 V
* at ss_cold, and at two draws gmin and source stepping failed after it
.nodeset v(IB)={vdd - 0.51} v(xbias.vp)={vdd - 0.50} v(xbias.vn)=0.38 v(xbias.res)=0.07 v(xbias.kick)=0.01
+ v(xbias.pull)=1.04 v(xbias.outcas)=0.37 v(xbias.casgate)=0.76 v(xbias.casfoot)=0.37
.nodeset v(xota.nbias)=0.36 v(xota.ncas)=0.57 v(xota.vref)=0.56 v(xota.pcas)={vdd - 0.65} v(xota.tail)=0.61
+ v(xota.gatep)=0.075 v(xota.gaten)=0.075 v(xota.foldp)=0.24 v(xota.foldn)=0.24 v(xota.firstp)=0.52 v(xota.firstn)=0.52
+ v(xota.topp)=0.94 v(xota.topn)=0.94 v(xota.stagep)=0.52 v(xota.stagen)=0.52 v(xota.millerp)=0.55 v(xota.millern)=0.55
+ v(xota.cmtaila)={vdd - 0.91} v(xota.cmtailb)={vdd - 0.91} v(xota.cmref)={vdd - 0.41}
+ v(CMO)={vdd - 0.41} v(CMI)={vdd - 0.41} v(OTAP)=0.55 v(OTAN)=0.55 v(OUTP)=0.55 v(OUTN)=0.55

* shunt input: vcm +/- half the servo's output, through 100 Ohm a pin
bsigp sigp_set 0 v = {vcm} + v(servo) / 2
bsign sign_set 0 v = {vcm} - v(servo) / 2
vacp sigp sigp_set dc 0 ac 0
vacn sign sign_set dc 0 ac 0
rsigp sigp INP 100
rsign sign INN 100

xfrontend 0 INP INN TP TN XP XN OUTP OUTN frontend
xbias VDD 0 IB bias
* chopper held in one phase: chsel = 1 gives CH high, the uncrossed phase; a run can alter chsel
vchsel chsel 0 1
bch ch_src 0 v = v(chsel) * v(VDD)
bchb chb_src 0 v = (1 - v(chsel)) * v(VDD)
rch ch_src CH 1k
rchb chb_src CHB 1k
xota VDD 0 XN XP OTAP OTAN IB CMO CMI CH CHB ota

* comparator in reset as the outputs' load, inputs crossed as in the modulator
vck ck_src 0 0
rck ck_src CK 1k
xcomparator VDD 0 CK OUTN OUTP Q QB comparator

* wire loads of the modulator's nets
cwtp TP 0 10f
cwtn TN 0 10f
cwib IB 0 5f
cwcm CMI 0 3f
