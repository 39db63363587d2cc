* The cells of bench ota_ac
* dac, extracted by Magic
.subckt dac VDD VSS Y YB REFP REFN TP TN
.ends

.subckt bias VDD VSS IB
.ends

