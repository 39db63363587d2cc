khulomb comparator: resolve time at +1 mV and -1 mV, output polarity, supply current at 2 MHz

.param vdd=1.2
.param vcm=0.025
.param vicm=0.55

* supplies, one a block so each current is read alone
vclk vddclk 0 {vdd}
vcmp vddcmp 0 {vdd}
vret vddret 0 {vdd}
vdac vdddac 0 {vdd}

* 2 MHz clock, 1 ns edges through 1 kOhm; high from 100 ns to 350 ns of each period
vclock clock 0 pulse(0 {vdd} 99.5n 1n 1n 249n 500n)
rclock clock clk 1k

* input: -10 mV, then +1 mV, -1 mV, +1 mV, -1 mV, changed mid-reset through the ota's output impedance
* 5 kOhm and 150 fF stand for the ota's output and its wire
vdiff diff 0 pwl(0 -10m 499n -10m 500n 1m 999n 1m 1000n -1m 1499n -1m 1500n 1m 1999n 1m 2000n -1m)
einp inpsrc 0 vol='vicm + v(diff)/2'
einn innsrc 0 vol='vicm - v(diff)/2'
rinp inpsrc inp 5k
rinn innsrc inn 5k
cinp inp 0 150f
cinn inn 0 150f

* chain: clock buffer, comparator, retime, dac
xclk vddclk 0 clk ck ckb clkbuf
xcmp vddcmp 0 ck inp inn q qb comparator
xret vddret 0 ckb q qb y yb retime
xdac vdddac 0 y yb refp refn tp tn dac

* references and the dac's 400k loads to the summing nodes
vrefp refpsrc 0 0.3
vrefn refnsrc 0 0
rrefp refpsrc refp 10
rrefn refnsrc refn 10
vsum sum 0 {0.067}
rtp tp sum 400k
rtn tn sum 400k

.control
save v(ck) v(q) v(qb) v(vddcmp) i(vcmp)
tran 0.05n 2500n

* sentinels: a failed meas keeps the old value
let half = v(vddcmp)[0] / 2
let dplus1 = -1
let dminus1 = -1
let dplus2 = -1
let dminus2 = -1
meas tran dplus1 trig v(ck) val=$&half rise=2 targ v(q) val=$&half rise=1 td=550n
meas tran dminus1 trig v(ck) val=$&half rise=3 targ v(q) val=$&half fall=1 td=1050n
meas tran dplus2 trig v(ck) val=$&half rise=4 targ v(q) val=$&half rise=1 td=1550n
meas tran dminus2 trig v(ck) val=$&half rise=5 targ v(q) val=$&half fall=1 td=2050n
meas tran qplus1 find v(q) at=840n
meas tran qminus1 find v(q) at=1340n
meas tran qplus2 find v(q) at=1840n
meas tran qminus2 find v(q) at=2340n
let icmp = 1
meas tran icmp avg i(vcmp) from=500n to=2500n

* figures
let slower = dplus1
if dplus2 > slower
  let slower = dplus2
end
if dminus1 > slower
  let slower = dminus1
end
if dminus2 > slower
  let slower = dminus2
end
let resolve_ns = slower / 1n
if (dplus1 < 0) | (dminus1 < 0) | (dplus2 < 0) | (dminus2 < 0)
  echo "resolve_ns = failed"
else
  echo "resolve_ns = $&resolve_ns"
end
let polarity = (qplus1 > half) & (qplus2 > half) & (qminus1 < half) & (qminus2 < half)
echo "polarity_ok = $&polarity"
let idd_ua = -icmp / 1u
if icmp > 0
  echo "idd_ua = failed"
else
  echo "idd_ua = $&idd_ua"
end
.endc
.end
