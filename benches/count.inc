.include $ROOT/ip/modulator.spice
.include $ROOT/benches/ctrl_n128.inc

* sequence: supply ramp, bias good, input step, reset release; at +/-135 mV arming can take 20 clocks after the 64-clock blank, so the run ends 224 clocks after reset (142 us)
.param tramp=10u
* the bias settles 0.013 us after the ramp at ss_cold at worst (bias_start), so it is good by 12 us
.param tgood=12u
.param tstep={tgood + 32 * 500n}
.param treset={tstep + 4 * 500n}
.param vstart=0

.include $ROOT/benches/count_fixture.inc

.control
set wr_singlescale
set wr_vecnames
save v(VALID) v(M18) v(M17) v(M16) v(M15) v(M14) v(M13) v(M12) v(M11) v(M10) v(M9) v(M8) v(M7) v(M6) v(M5) v(M4) v(M3) v(M2) v(M1) v(M0)
save v(xmod.OUTP) v(xmod.OUTN) v(sigp) v(sign) i(vsupply) v(BIT) v(CLK) v(CHOP) v(xmod.CH)
* start from the zero state, since the supply ramps from 0 V: at zero supply the drawn ota's nodes hang on
* leakage alone, and at ss_cold the operating point failed there and fell back to a transient one
* the controller's bridges make ngspice lower trtol to 1 for the whole circuit. No analog code model is
* in the loop, so 3 is taken: a quarter fewer steps, the same counts and v0, where 7 stopped at ss_cold
set xtrtol=3
* the tran step caps the step at 5 ns. A 20 ns cap took a quarter fewer timepoints and up to 16% less
* time, and stopped count_m135 at ss_cold ("timestep too small" at 59.5 us)
* the run stops 100 ns after the valid strobe, whose count the post reads 20 ns after it: 142 us is
* for count_m135's arming, and the others strobe up to 14.5 us sooner
stop when v(VALID) > 0.5
tran 5n 142u uic
let tstrobe = time[length(time) - 1]
if tstrobe < 141.9e-6
  delete all
  let tlate = tstrobe + 100e-9
  stop when time > $&tlate
  resume
end
wrdata count.txt v(VALID) v(M18) v(M17) v(M16) v(M15) v(M14) v(M13) v(M12) v(M11) v(M10) v(M9) v(M8) v(M7) v(M6) v(M5) v(M4) v(M3) v(M2) v(M1) v(M0) v(xmod.OUTP) v(xmod.OUTN) v(sigp) v(sign) i(vsupply) v(BIT) v(CLK) v(CHOP) v(xmod.CH)
.endc
