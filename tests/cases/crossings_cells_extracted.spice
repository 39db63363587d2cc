* The cells of bench ota_ac
* dac, extracted by Magic
.subckt dac VDD VSS Y YB REFP REFN TP TN
X0 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X1 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X2 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X3 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X4 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X5 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X6 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X7 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X8 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X9 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X10 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X11 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X12 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X13 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X14 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X15 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X16 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X17 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X18 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X19 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X20 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X21 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X22 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X23 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X24 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X25 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X26 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X27 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X28 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X29 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X30 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X31 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X32 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X33 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X34 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X35 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X36 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X37 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X38 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X39 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X40 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X41 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X42 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X43 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X44 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X45 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X46 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X47 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X48 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X49 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X50 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X51 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X52 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X53 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X54 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X55 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X56 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X57 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X58 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
X59 TN YB REFP VDD sg13_lv_pmos w=2u l=0.13u
.ends

* bias, extracted by Magic
.subckt bias VDD VSS IB
X0 IB IB VDD VDD sg13_lv_pmos w=5u l=1u
.ends

