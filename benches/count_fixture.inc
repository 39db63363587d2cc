* supply and references, through their source impedances
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply VDD 1
vrefp refp_src 0 0.30
rrefp refp_src REFP 10
vrefn refn_src 0 0
rrefn refn_src REFN 10

* shunt input: vstart, then the step to vin
vsigp sigp 0 pwl(0 {vcm + vstart / 2} {tstep} {vcm + vstart / 2} {tstep + 100n} {vcm + vin / 2})
vsign sign 0 pwl(0 {vcm - vstart / 2} {tstep} {vcm - vstart / 2} {tstep + 100n} {vcm - vin / 2})
rsigp sigp INP 100
rsign sign INN 100

* clock from t = tramp, rising edges on the 500 ns grid
vclock clock_src 0 pulse(0 {vdd} {tramp} 1n 1n 249n 500n)
rclock clock_src CLK 1k

vreset reset_src 0 pwl(0 0 {treset} 0 {treset + 2n} {vdd})
rreset reset_src RSTN 1k

* chop enable: 1 for the chopped mode (the product's), 0 for the plain mode
vchopen chopen_src 0 pwl(0 0 {tramp} {chop * vdd})
rchopen chopen_src CHOPEN 1k

xmod VDD 0 INP INN REFP REFN CLK CHOP BIT modulator
xctrl VDD 0 CLK RSTN BIT CHOPEN CHOP VALID M18 M17 M16 M15 M14 M13 M12 M11 M10 M9 M8 M7 M6 M5 M4 M3 M2 M1 M0 ctrl_n128
