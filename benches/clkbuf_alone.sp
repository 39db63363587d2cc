clkbuf alone: skew between ck and ckb, supply current at 2 MHz, the comparator and the retime as its loads

.param vdd=1.2
.param vcm=0.025
.param vicm=0.55

* the loads from their schematics; only the clock buffer is judged here
.include $ROOT/ip/comparator.spice
.include $ROOT/ip/retime.spice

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

* a tighter step control than the default once steps may reach 2 ns, as in clkbuf_tran
.option reltol=1e-5 trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(ck) v(ckb) v(vddclk) i(vclk)
* steps up to 2 ns between the clock edges; the step control takes some 12 ps at each edge
tran 0.05n 1600n 0 2n
wrdata clkbuf.txt v(clk) v(ck) v(ckb) v(vddclk) i(vclk)
.endc
.end
