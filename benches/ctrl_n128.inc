.subckt ctrl_n128 VDD VSS CLK RSTN BIT CHOPEN CHOP VALID M18 M17 M16 M15 M14 M13 M12 M11 M10 M9 M8 M7 M6 M5 M4 M3 M2 M1 M0

* inputs: threshold at mid supply
ain [%vd(CLK VSS) %vd(RSTN VSS) %vd(BIT VSS) %vd(CHOPEN VSS)] [dclk drstn dbit dchopen] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* controller input pins, estimated
cinclk CLK VSS 5f
cinbit BIT VSS 5f
cinrst RSTN VSS 5f

* n = 128
aone one logic_one
.model logic_one d_pullup(load=0)
azero zero logic_zero
.model logic_zero d_pulldown(load=0)

actrl [dclk drstn dbit dchopen zero zero zero zero zero zero zero zero zero zero zero one zero zero zero zero zero zero zero]
+ [dm18 dm17 dm16 dm15 dm14 dm13 dm12 dm11 dm10 dm9 dm8 dm7 dm6 dm5 dm4 dm3 dm2 dm1 dm0
+  dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0
+  dvalid derr dovr dchop] khulomb_ctrl
.model khulomb_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/khulomb_ctrl.vvp"]

* outputs for the record
aout [dvalid dm18 dm17 dm16 dm15 dm14 dm13 dm12 dm11 dm10 dm9 dm8 dm7 dm6 dm5 dm4 dm3 dm2 dm1 dm0]
+ [VALID M18 M17 M16 M15 M14 M13 M12 M11 M10 M9 M8 M7 M6 M5 M4 M3 M2 M1 M0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)

* chop phase to the modulator, through the output resistance of a small logic driver
achop [dchop] [chopdrive] bridge_chop
.model bridge_chop dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
rchop chopdrive CHOP 1k
.ends ctrl_n128
