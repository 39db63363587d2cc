retime alone: rise and fall delay at the dac's and the choppers' gates, y and yb overlap, ch and chb overlap

.param vdd=1.2
.param vcm=0.025

vret vddret 0 {vdd}

* ckb as the clock buffer gives it at 2 MHz: low from about 100 ns to 350 ns of each period, so it rises
* at about 350 ns; its last inverter (1u/2u) into about 30 fF of gates and wire has edges near 0.1 ns
vckb ckb 0 pulse({vdd} 0 100n 0.1n 0.1n 250n 500n)

* d and db as the comparator's latch gives them: toggled each period, 5 ns after ck rises
vd dsrc 0 pulse(0 {vdd} 104.5n 1n 1n 499n 1000n)
vdb dbsrc 0 pulse({vdd} 0 104.5n 1n 1n 499n 1000n)
rd dsrc d 1k
rdb dbsrc db 1k
* chop toggled with d, opposite, so ch and chb each rise and fall against y's edges
vchop chopsrc 0 pulse({vdd} 0 104.5n 1n 1n 499n 1000n)
rchop chopsrc chop 1k

xret vddret 0 ckb d db chop y yb ch chb retime

* the wire to the ota, as in the modulator, and the choppers' gates: 1.7 um2 of gate each
cwch ch 0 20f
cwchb chb 0 20f
cgch ch 0 20f
cgchb chb 0 20f

* the dac's gates: on y and on yb two nmos and two pmos switches (4u, two fingers), each with its source
* and drain on the reference that it passes, as when the switch holds its summing node there
vrefp refp 0 0.3
vrefn refn 0 0
xgyn1 refn y refn 0 sg13_lv_nmos w=4u l=0.13u ng=2
xgyn2 refp y refp 0 sg13_lv_nmos w=4u l=0.13u ng=2
xgyp1 refp y refp vddret sg13_lv_pmos w=4u l=0.13u ng=2
xgyp2 refn y refn vddret sg13_lv_pmos w=4u l=0.13u ng=2
xgybn1 refn yb refn 0 sg13_lv_nmos w=4u l=0.13u ng=2
xgybn2 refp yb refp 0 sg13_lv_nmos w=4u l=0.13u ng=2
xgybp1 refp yb refp vddret sg13_lv_pmos w=4u l=0.13u ng=2
xgybp2 refn yb refn vddret sg13_lv_pmos w=4u l=0.13u ng=2

* wires to the dac, as in the chain's bench, the controller's input on y and its dummy on yb
cwy y 0 15f
cwyb yb 0 15f
cbit y 0 5f
cbitb yb 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(ckb) v(d) v(y) v(yb) v(chop) v(ch) v(chb) v(vddret)
* steps up to 2 ns between the clock edges; the step control takes some 12 ps at each edge
tran 0.05n 2600n 0 2n
wrdata retime.txt v(ckb) v(d) v(y) v(yb) v(chop) v(ch) v(chb) v(vddret)
.endc
.end
