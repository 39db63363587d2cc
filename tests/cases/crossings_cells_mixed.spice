* The cells of bench ota_ac
* dac, extracted by Magic
.subckt dac VDD VSS Y YB REFP REFN TP TN
X0 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
.ends

* bias
.subckt bias VDD VSS IB
* bias input
xdiode IB IB VDD VDD sg13_lv_pmos w=5u l=1u
.ends

