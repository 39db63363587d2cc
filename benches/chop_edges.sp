retime: the chopper's phases against the dac's edge, ch and chb beside y

.param vdd=1.2
.param vcm=0.025

* supplies, one a block
vclk vddclk 0 {vdd}
vret vddret 0 {vdd}
vdac vdddac 0 {vdd}

* 2 MHz clock, 1 ns edges through 1 kOhm; ckb rises at about 350 ns of each period
vclock clock 0 pulse(0 {vdd} 99.5n 1n 1n 249n 500n)
rclock clock clk 1k

* d toggled each period, as the comparator's latch gives it 20 ns after ck rises, so y moves at every load;
* chop toggled every second period, as the controller gives it, so ch rises and falls within the run
vd dsrc 0 pulse(0 {vdd} 119.5n 1n 1n 499n 1000n)
vdb dbsrc 0 pulse({vdd} 0 119.5n 1n 1n 499n 1000n)
rd dsrc d 1k
rdb dbsrc db 1k
vchop chopsrc 0 pulse(0 {vdd} 119.5n 1n 1n 999n 2000n)
rchop chopsrc chop 1k

xclk vddclk 0 clk ck ckb clkbuf
xret vddret 0 ckb d db chop y yb ch chb retime
* the wire to the ota and the choppers' gates, as in retime_tran
cwch ch 0 20f
cwchb chb 0 20f
cgch ch 0 20f
cgchb chb 0 20f
xdac vdddac 0 y yb refp refn tp tn dac

* wires between the cells, the comparator's clock gates, the controller's input on y and its dummy on yb
cwck ck 0 10f
ccmp ck 0 6f
cwckb ckb 0 10f
cwy y 0 15f
cwyb yb 0 15f
cbit y 0 5f
cbitb yb 0 5f

* references, and rref to a summing node
vrefp refpsrc 0 0.3
vrefn refnsrc 0 0
rrefp refpsrc refp 10
rrefn refnsrc refn 10
vsum sum 0 0.067
rtp tp sum 400k
rtn tn sum 400k

.control
set wr_singlescale
set wr_vecnames
save v(ckb) v(y) v(yb) v(ch) v(chb) v(vddret)
* steps up to 2 ns between the clock edges; the step control takes some 12 ps at each edge. The
* runs of 9b58771 at tt, ss_cold and ff_hot gave the skew of the 0.05 ns cap on f0acfd6 within 0.07 ps
tran 0.05n 2600n 0 2n
wrdata chop_edges.txt v(ckb) v(y) v(yb) v(ch) v(chb) v(vddret)
.endc
.end
