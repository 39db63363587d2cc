.subckt clkbuf VDD VSS CLK CK CKB

* receiver
* small, so the 1 ns edge through the source impedance costs little crowbar current
xrecn clkn CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xrecp clkn CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* ckb: two inverters
* wn 0.5 then 1, fo4 55 ps at tt, delay_tt.csv; the last one drives about 30 fF of clock gates and wire
xbn1 ckbmid clkn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbp1 ckbmid clkn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xbn2 CKB ckbmid VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xbp2 CKB ckbmid VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* ck: a gate held on, then one inverter
* the gate stands in for the first inverter of the ckb side, so both paths have two stages of delay
xpassn ckmid VDD clkn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpassp ckmid VSS clkn VDD sg13_lv_pmos w=1u l=0.13u ng=1
xan2 CK ckmid VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xap2 CK ckmid VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends clkbuf
