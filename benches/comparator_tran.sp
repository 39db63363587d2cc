comparator resolve time at +1 mV and -1 mV, also right after +/-115 mV, polarity, supply current at 2 MHz, at both ends of the ota's output common mode

.param vdd=1.2
.param vcm=0.025
* the ota's output common mode spans 0.55 to 0.60 V over the corners with its outputs balanced, and is
* 0.5475 V at ss_cold with OUTP - OUTN at 115 mV (ota_swing on ad0366c, extracted): the run is made
* at 0.54 V, below both, and at 0.60 V
.param vicm=0.54

* supplies, one a block so the comparator's current is read alone
vclk vddclk 0 {vdd}
vcmp vddcmp 0 {vdd}
vret vddret 0 {vdd}
vdac vdddac 0 {vdd}

* 2 MHz clock, 1 ns edges through 1 kOhm; ck high from about 100 ns to 350 ns of each period
vclock clock 0 pulse(0 {vdd} 99.5n 1n 1n 249n 500n)
rclock clock clk 1k

* input: -10 mV, then +1 mV and -1 mV in turn, with +115 mV before a -1 mV and -115 mV before a +1 mV,
* the integrator's largest swing, so a memory of a large decision shows against the small one; each
* decision moves the latch, as the supply current wants; changed while the comparator resets
* 5 kOhm and 150 fF a side stand for the ota's output and its wire
vdiff diff 0 pwl(0 -10m 499n -10m 500n 1m 999n 1m 1000n -1m 1499n -1m 1500n 115m 1999n 115m 2000n -1m
+ 2499n -1m 2500n 1m 2999n 1m 3000n -115m 3499n -115m 3500n 1m)
einp inpsrc 0 vol='vicm + v(diff) / 2'
einn innsrc 0 vol='vicm - v(diff) / 2'
rinp inpsrc inp 5k
rinn innsrc inn 5k
cinp inp 0 150f
cinn inn 0 150f

* chain: clock buffer, comparator, retime, dac
xclk vddclk 0 clk ck ckb clkbuf
xcmp vddcmp 0 ck inp inn q qb comparator
xret vddret 0 ckb q qb 0 y yb ch chb retime
cwch ch 0 20f
cwchb chb 0 20f
xdac vdddac 0 y yb refp refn tp tn dac

* wires between the cells
cwck ck 0 10f
cwckb ckb 0 10f
cwq q 0 5f
cwqb qb 0 5f
cwy y 0 15f
cwyb yb 0 15f

* references, and rref to a summing node
vrefp refpsrc 0 0.3
vrefn refnsrc 0 0
rrefp refpsrc refp 10
rrefn refnsrc refn 10
vsum sum 0 0.067
rtp tp sum 400k
rtn tn sum 400k

* the 1 mV regeneration needs a tighter step control than the default once steps may reach 2 ns:
* with reltol 1e-4 and trtol 7 its steps reach 105 to 125 ps and resolve_ns fell by up to 60 ps in the
* runs of 353237c
.option reltol=1e-5 trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(ck) v(q) v(qb) v(diff) v(inpsrc) v(innsrc) v(vddcmp) i(vcmp)
* steps up to 2 ns between the clock edges. The runs of 9b58771 at tt, ss_cold and ff_hot are within
* 2 ps and 0.05% of runs at reltol 1e-6; the 0.05 ns cap on f0acfd6 was up to 23 ps and 1.2% off
tran 0.05n 4000n 0 2n
wrdata comparator_low.txt v(ck) v(q) v(qb) v(diff) v(inpsrc) v(innsrc) v(vddcmp) i(vcmp)
alterparam vicm=0.60
reset
tran 0.05n 4000n 0 2n
wrdata comparator_high.txt v(ck) v(q) v(qb) v(diff) v(inpsrc) v(innsrc) v(vddcmp) i(vcmp)
.endc
.end
