* power-up count run: the deck sets vin, chop and clocks, then includes this
.include $ROOT/ip/modulator.spice
.include $ROOT/benches/ctrl_n128.inc

* input there from t = 0; reset released two clocks after the ramp, once vdd is valid and the clock runs
.param tramp=10u
.param vstart={vin}
.param tstep={tramp}
.param treset={tramp + 2 * 500n}

* the run ends by a clock count, not by a result: the deck sets clocks
.param tstop={tramp + clocks * 500n}

.include $ROOT/benches/count_fixture.inc

* zero state at t = 0, as in the count benches
.tran 5n {tstop} uic

.control
set wr_singlescale
set wr_vecnames
save v(VALID) v(M18) v(M17) v(M16) v(M15) v(M14) v(M13) v(M12) v(M11) v(M10) v(M9) v(M8) v(M7) v(M6) v(M5) v(M4) v(M3) v(M2) v(M1) v(M0)
save v(xmod.OUTP) v(xmod.OUTN) v(sigp) v(sign) i(vsupply) v(BIT) v(CLK) v(CHOP) v(xmod.CH)
* the controller's bridges make ngspice lower trtol to 1 for the whole circuit, and 1 is kept here: with 3,
* as in the 128-clock count decks, count_powerup stopped at ss_cold on "Timestep too small" at 115.25 us
* (make powerup on f91c859); the power-up runs stay outside CI, so their time matters less
set xtrtol=1
run
wrdata count.txt v(VALID) v(M18) v(M17) v(M16) v(M15) v(M14) v(M13) v(M12) v(M11) v(M10) v(M9) v(M8) v(M7) v(M6) v(M5) v(M4) v(M3) v(M2) v(M1) v(M0) v(xmod.OUTP) v(xmod.OUTN) v(sigp) v(sign) i(vsupply) v(BIT) v(CLK) v(CHOP) v(xmod.CH)
.endc
