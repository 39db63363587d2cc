.subckt retime VDD VSS CKB D DB Y YB

* local clock phases
xckn ckn CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xckp ckn CKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcpn ckp ckn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcpp ckp ckn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* y and yb come from two equal flip-flops, one on d and one on db, so their paths match edge for edge
xffy VDD VSS ckp ckn D Y retimestage
xffyb VDD VSS ckp ckn DB YB retimestage

.ends retime

.subckt retimestage VDD VSS ckp ckn d y

* master, open while ckp is low
xmtn d ckn m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtp d ckp m VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmin mb m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmip mb m VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* small feedback: it only holds m while the input gate is off
xmfn mf mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmfp mf mb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmkn mf ckp m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmkp mf ckn m VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* power-up state
* the master holds through the supply ramp, since ckb is high until the clock starts; unwritten and
* symmetric, it sat at mid-rail and the simulation stalled at ss_cold, so 3 fF on m makes it start low
xpreset m VSS cap_cmim w=1.4u l=1.4u

* slave, open while ckp is high
xstn mb ckp s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xstp mb ckn s VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsin sb s VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xsip sb s VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xsfn sf sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xsfp sf sb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xskn sf ckn s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xskp sf ckp s VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* output buffer
* taper of 4 into the dac's four 4u gates plus wire, about 50 fF; fo4 54 ps at tt, delay_tt.csv wn=2
xban yi sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbap yi sb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xbbn y yi VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xbbp y yi VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* estimated wire loads
cwy y VSS 5f
.ends retimestage
