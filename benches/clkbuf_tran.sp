clkbuf skew between ck and ckb, supply current at 2 MHz

.param vdd=1.2
.param vcm=0.025
.param vicm=0.55

* supplies, one a block so the buffer's current is read alone
vclk vddclk 0 {vdd}
vcmp vddcmp 0 {vdd}
vret vddret 0 {vdd}

* 2 MHz clock, 1 ns edges through 1 kOhm
vclock clock 0 pulse(0 {vdd} 99.5n 1n 1n 249n 500n)
rclock clock clk 1k

* the comparator and the retime as the loads of ck and ckb, fed as in the loop
vinp inpsrc 0 {vicm + 5m}
vinn innsrc 0 {vicm - 5m}
rinp inpsrc inp 5k
rinn innsrc inn 5k
xclk vddclk 0 clk ck ckb clkbuf
xcmp vddcmp 0 ck inp inn q qb comparator
xret vddret 0 ckb q qb 0 y yb ch chb retime
cwch ch 0 20f
cwchb chb 0 20f

* wires between the cells
cwck ck 0 10f
cwckb ckb 0 10f
cwq q 0 5f
cwqb qb 0 5f
cwy y 0 20f
cwyb yb 0 20f

* a tighter step control than the default once steps may reach 2 ns: with reltol 1e-4 and trtol 7
* the skew at ss_cold moved from 14.8 to 18.5 ps, where tighter runs agree on 15.9 ps
.option reltol=1e-5 trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(ck) v(ckb) v(vddclk) i(vclk)
* steps up to 2 ns between the clock edges. The runs of 9b58771 at tt, ss_cold and ff_hot gave the
* figures of runs at reltol 1e-6 within 0.02 ps and 0.05%; the 0.05 ns cap on f0acfd6 was up to
* 1.1 ps and 1% off
tran 0.05n 1600n 0 2n
wrdata clkbuf.txt v(clk) v(ck) v(ckb) v(vddclk) i(vclk)
.endc
.end
