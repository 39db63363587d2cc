khulomb front end, chopped: input-referred drift of the integrator over whole chop periods, the dac alternating

.param vdd=1.2
.param vcm=0.025
* chopmode 2 chops every 4 clocks; 1 holds ch high, 0 holds it low
.param chopmode=2
.param chop_low={chopmode > 1.5 ? 0 : chopmode * vdd}
.param chop_high={chopmode > 1.5 ? vdd : chopmode * vdd}
.include $ROOT/ip/modulator.spice

vvdd VDD 0 {vdd}

* references, through their source impedances
vrefp refp_src 0 0.30
rrefp refp_src REFP 10
vrefn refn_src 0 0
rrefn refn_src REFN 10

* 2 MHz clock, rising at 100 ns + k 500 ns
vclock clock_src 0 pulse(0 {vdd} 99.5n 1n 1n 249n 500n)
rclock clock_src CLK 1k

* decisions and chop as the comparator and the controller give them, 20 ns after the clock rises:
* the bit alternates each clock, so the dac's packets cancel in pairs; chop toggles every 4 clocks
vd d_src 0 pulse(0 {vdd} 119.5n 1n 1n 499n 1000n)
vdb db_src 0 pulse({vdd} 0 119.5n 1n 1n 499n 1000n)
rd d_src Q 1k
rdb db_src QB 1k
vchop chop_src 0 pulse({chop_low} {chop_high} 119.5n 1n 1n 1999n 4000n)
rchop chop_src CHOP 1k

* input: 0 V for the first 22 clocks, +20 mV after; the change falls between the edges of a clock
vsigp sigp 0 pwl(0 {vcm} 11.22u {vcm} 11.24u {vcm + 0.01})
vsign sign 0 pwl(0 {vcm} 11.22u {vcm} 11.24u {vcm - 0.01})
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

* three runs of one mismatch draw: chopped, then each phase held. Steps up to 5 ns: with the 1 ns that
* '1n' alone sets, sample 1 of the tree committed as f7e7f12 (w=2u units, 16u/0.5u pair) stopped at
* 6.12 us (timestep too small, CH held); 5 ns ran it, moved samples 2 and 3 by 0.44 and 0.13 uV, and
* takes a third of the time
.control
set wr_singlescale
set wr_vecnames
save v(OUTP) v(OUTN) v(sigp) v(sign) v(CLK) v(CH) v(CHB) v(Y)
tran 1n 20.4u 0 5n
wrdata chop_dynamic_chopped.txt v(OUTP) v(OUTN) v(sigp) v(sign) v(CLK) v(CH) v(CHB) v(Y)
alterparam chopmode=1
reset
tran 1n 20.4u 0 5n
wrdata chop_dynamic_ch.txt v(OUTP) v(OUTN) v(sigp) v(sign) v(CLK) v(CH) v(CHB) v(Y)
alterparam chopmode=0
reset
tran 1n 20.4u 0 5n
wrdata chop_dynamic_chb.txt v(OUTP) v(OUTN) v(sigp) v(sign) v(CLK) v(CH) v(CHB) v(Y)
.endc
.end
