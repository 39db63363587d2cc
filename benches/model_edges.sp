khulomb model: feedback packets through the clock buffer, comparator, retime, dac and front end

.param vdd=1.2
.param vcm=0.025
.include $ROOT/ip/modulator.spice

* vx, vocm and the decision pattern, written by the model from the front end's null
.include model_levels.inc

vvdd VDD 0 {vdd}

* references, through their source impedances
vrefp refp_src 0 0.30
rrefp refp_src REFP 10
vrefn refn_src 0 0
rrefn refn_src REFN 10

* clock, 1 ns edges through 1 kOhm: rising at 100 ns + k T, the dac moves at 350 ns + k T
vclock clock_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclock clock_src CLK 1k
xclkbuf VDD 0 CLK CK CKB clkbuf

* comparator inputs: +/-10 mV about the output common mode, changed while CK is low
bcmpp cmpp_src 0 v = {vocm} + 0.005 * v(pattern)
bcmpn cmpn_src 0 v = {vocm} - 0.005 * v(pattern)
rcmpp cmpp_src CMPP 1k
rcmpn cmpn_src CMPN 1k
xcomparator VDD 0 CK CMPP CMPN Q QB comparator
xretime VDD 0 CKB Q QB 0 BIT YB CH CHB retime
cwch CH 0 20f
cwchb CHB 0 20f
xdac VDD 0 BIT YB REFP REFN TP TN dac

* summing nodes held at their null level; the holding sources read the packet current
vxp XP 0 {vx}
vxn XN 0 {vx}
vsigp sigp 0 {vcm}
vsign sign 0 {vcm}
rsigp sigp INP 100
rsign sign INN 100
voutp OUTP 0 {vocm}
voutn OUTN 0 {vocm}
xfrontend 0 INP INN TP TN XP XN OUTP OUTN frontend

* wire loads of the modulator's nets
cbitb YB 0 5f
cwck CK 0 10f
cwckb CKB 0 10f
cwq Q 0 5f
cwqb QB 0 5f
cwy BIT 0 15f
cwyb YB 0 15f
cwtp TP 0 10f
cwtn TN 0 10f
cinbit BIT 0 5f

.control
set wr_singlescale
set wr_vecnames
save i(vxp) i(vxn) v(bit) v(clk)
* 56 clocks; the edges keep their breakpoints, and 1 ns largest steps between them left w1, transition
* and constant within 4e-6 steps of a run with 0.5 ns steps (tt, the tree of f0acfd6) in 60% of the time
tran 0.5n 28.1u 0 1n
wrdata model_edges.txt i(vxp) i(vxn) v(bit) v(clk)
.endc
.end
