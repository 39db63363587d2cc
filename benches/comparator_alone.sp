comparator alone: resolve time at +1 mV and -1 mV, also right after +/-115 mV, polarity and supply current at 2 MHz, at both ends of the ota's output common mode

.param vdd=1.2
.param vcm=0.025
* the ota's output common mode spans 0.55 to 0.60 V over the corners with its outputs balanced, and is
* 0.5475 V at ss_cold with OUTP - OUTN at 115 mV (ota_swing on ad0366c, extracted): the run is made
* at 0.54 V, below both, and at 0.60 V
.param vicm=0.54

vcmp vddcmp 0 {vdd}

* 2 MHz clock as the clock buffer gives it: high from about 100 ns to 350 ns of each period; its last
* inverter (1u/2u) into about 30 fF of gates and wire has edges near 0.1 ns
vck ck 0 pulse(0 {vdd} 100n 0.1n 0.1n 250n 500n)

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

* the 1 mV regeneration needs a tighter step control than the default once steps may reach 2 ns,
* as in comparator_tran
.option reltol=1e-5 trtol=1

xcmp vddcmp 0 ck inp inn q qb comparator

* loads: the wire to the retime, as in the chain's bench, and the retime's master through its open input
* gate (its 3 fF preset cap, an inverter's gate and the gates' diffusion)
cwq q 0 5f
cwqb qb 0 5f
cmq q 0 6f
cmqb qb 0 6f

.control
set wr_singlescale
set wr_vecnames
save v(ck) v(q) v(qb) v(diff) v(inpsrc) v(innsrc) v(vddcmp) i(vcmp)
* steps up to 2 ns between the clock edges; the step control takes some 12 ps at each edge
tran 0.05n 4000n 0 2n
wrdata comparator_low.txt v(ck) v(q) v(qb) v(diff) v(inpsrc) v(innsrc) v(vddcmp) i(vcmp)
alterparam vicm=0.60
reset
tran 0.05n 4000n 0 2n
wrdata comparator_high.txt v(ck) v(q) v(qb) v(diff) v(inpsrc) v(innsrc) v(vddcmp) i(vcmp)
.endc
.end
