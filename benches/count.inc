.include $ROOT/ip/modulator.spice
.include $ROOT/benches/ctrl_n128.inc

* sequence: supply ramp, bias good, input step, reset release; at +/-135 mV arming can take 20 clocks after the 64-clock blank, so the run ends 224 clocks after reset
.param tramp=10u
.param tgood=20u
.param tstep={tgood + 32 * 500n}
.param treset={tstep + 4 * 500n}


* supply and references, through their source impedances
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply VDD 1
vrefp refp_src 0 0.30
rrefp refp_src REFP 10
vrefn refn_src 0 0
rrefn refn_src REFN 10

* shunt input: both pins at vcm, then the step to vin
vsigp sigp 0 pwl(0 {vcm} {tstep} {vcm} {tstep + 100n} {vcm + vin / 2})
vsign sign 0 pwl(0 {vcm} {tstep} {vcm} {tstep + 100n} {vcm - vin / 2})
rsigp sigp INP 100
rsign sign INN 100

* clock from t = tramp, rising edges on the 500 ns grid
vclock clock_src 0 pulse(0 {vdd} {tramp} 1n 1n 249n 500n)
rclock clock_src CLK 1k

vreset reset_src 0 pwl(0 0 {treset} 0 {treset + 2n} {vdd})
rreset reset_src RSTN 1k

xmod VDD 0 INP INN REFP REFN CLK BIT modulator
xctrl VDD 0 CLK RSTN BIT VALID M18 M17 M16 M15 M14 M13 M12 M11 M10 M9 M8 M7 M6 M5 M4 M3 M2 M1 M0 ctrl_n128

.control
set wr_singlescale
set wr_vecnames
save v(VALID) v(M18) v(M17) v(M16) v(M15) v(M14) v(M13) v(M12) v(M11) v(M10) v(M9) v(M8) v(M7) v(M6) v(M5) v(M4) v(M3) v(M2) v(M1) v(M0)
save v(xmod.OUTP) v(xmod.OUTN) v(sigp) v(sign) i(vsupply) v(BIT) v(CLK)
tran 5n 150u
wrdata count.txt v(VALID) v(M18) v(M17) v(M16) v(M15) v(M14) v(M13) v(M12) v(M11) v(M10) v(M9) v(M8) v(M7) v(M6) v(M5) v(M4) v(M3) v(M2) v(M1) v(M0) v(xmod.OUTP) v(xmod.OUTN) v(sigp) v(sign) i(vsupply) v(BIT) v(CLK)
.endc
