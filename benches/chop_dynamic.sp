khulomb front end, chopped: input-referred drift of the integrator over whole chop periods, the dac alternating, with the bit before every chop edge fixed

.param vdd=1.2
.param vcm=0.025
* chop half-period in clocks, as the controller's chop_o. A bench that chopped every 4 clocks read
* 2.4 times the charge an edge that this one does, so it chops at the product's rate
.param half=16
* chopmode 2 chops every half clocks; 1 holds ch high, 0 holds it low
.param chopmode=2
.param chop_low={chopmode > 1.5 ? 0 : chopmode * vdd}
.param chop_high={chopmode > 1.5 ? vdd : chopmode * vdd}
* the bit of the packet before each chop edge: the bit alternates and half is even, so every edge meets it
.param bitbefore=0
.param d_rest={bitbefore * vdd}
.param d_pulse={(1 - bitbefore) * vdd}
* the chopped runs take one stretch of one chop period at zero input; the held runs two stretches of
* 4 clocks, at zero and then +20 mV, which also give the drift a volt of input
.param tchange={chopmode > 1.5 ? 1 : 100n + 7 * 500n + 130n}
.include $ROOT/ip/modulator.spice

vvdd VDD 0 {vdd}

* references, through their source impedances, decoupled at the pins
vrefp refp_src 0 0.30
rrefp refp_src REFP 10
crefp REFP 0 100p
vrefn refn_src 0 0
rrefn refn_src REFN 10
crefn REFN 0 100p

* 2 MHz clock, rising at 100 ns + k 500 ns
vclock clock_src 0 pulse(0 {vdd} 99.5n 1n 1n 249n 500n)
rclock clock_src CLK 1k

* decisions and chop as the comparator and the controller give them, 20 ns after the clock rises:
* the bit alternates each clock, so the dac's packets cancel in pairs; chop toggles every half clocks
vd d_src 0 pulse({d_rest} {d_pulse} 119.5n 1n 1n 499n 1000n)
vdb db_src 0 pulse({d_pulse} {d_rest} 119.5n 1n 1n 499n 1000n)
rd d_src Q 1k
rdb db_src QB 1k
vchop chop_src 0 pulse({chop_low} {chop_high} 119.5n 1n 1n {half * 500n - 1n} {half * 1000n})
rchop chop_src CHOP 1k

* input: 0 V, then +20 mV in the held runs; the change falls between the edges of a clock
vsigp sigp 0 pwl(0 {vcm} {tchange - 10n} {vcm} {tchange + 10n} {vcm + 0.01})
vsign sign 0 pwl(0 {vcm} {tchange - 10n} {vcm} {tchange + 10n} {vcm - 0.01})
rsigp sigp INP 100
rsign sign INN 100

* the modulator's cells and wires, the comparator clocked as the integrator's load
xfrontend 0 INP INN TP TN XP XN OUTP OUTN frontend
xota VDD 0 XN XP OUTP OUTN IB CM CM CH CHB ota
xbias VDD 0 IB bias
xcomparator VDD 0 CK OUTN OUTP QCMP QBCMP comparator
xretime VDD 0 CKB Q QB CHOP Y YB CH CHB retime
xdac VDD 0 Y YB REFP REFN TP TN dac
xclkbuf VDD 0 CLK CK CKB clkbuf
cbitb YB 0 5f
cwck CK 0 10f
cwckb CKB 0 10f
cwq QCMP 0 5f
cwqb QBCMP 0 5f
cwy Y 0 15f
cwyb YB 0 15f
cwtp TP 0 10f
cwtn TN 0 10f
cwib IB 0 5f
cwcm CM 0 3f
cwchop CHOP 0 5f
cwch CH 0 20f
cwchb CHB 0 20f

* the integrator starts near its middle; from the operating point the dac's held packet would rail it
.ic v(OUTP)=0.56 v(OUTN)=0.56

* four runs of one mismatch draw: chopped with the bit before each chop edge 0, then 1, then each
* phase held. Steps up to 20 ns between the edges: the edges' breakpoints set the steps where it moves
.control
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(sigp) v(sign) v(CLK) v(CH) v(CHB) v(Y)
tran 1n 17.4u 0 20n
wrdata chop_dynamic_bit0.txt v(OUTP) v(OUTN) v(sigp) v(sign) v(CLK) v(CH) v(CHB) v(Y)
alterparam bitbefore=1
reset
tran 1n 17.4u 0 20n
wrdata chop_dynamic_bit1.txt v(OUTP) v(OUTN) v(sigp) v(sign) v(CLK) v(CH) v(CHB) v(Y)
alterparam bitbefore=0
alterparam chopmode=1
reset
tran 1n 6.4u 0 20n
wrdata chop_dynamic_ch.txt v(OUTP) v(OUTN) v(sigp) v(sign) v(CLK) v(CH) v(CHB) v(Y)
alterparam chopmode=0
reset
tran 1n 6.4u 0 20n
wrdata chop_dynamic_chb.txt v(OUTP) v(OUTN) v(sigp) v(sign) v(CLK) v(CH) v(CHB) v(Y)
.endc
.end
