.subckt comparator VDD VSS CK INP INN Q QB

* tail switch
* l=0.13u at full gate drive: its drop stays small beside the pair's 0.18 V overdrive
xtail tail CK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* input pair
* l=0.5u for its lower vth: 0.37 V at ss_cold against 0.52 V at 0.13u (psp op point), so
* 0.18 V overdrive at the 0.55 V input common mode; gm/id 9.6 at vgs 0.55, l=0.5, nmos_ss_cold.csv
xinp fallp INP tail VSS sg13_lv_nmos w=2u l=0.5u ng=1
xinn falln INN tail VSS sg13_lv_nmos w=2u l=0.5u ng=1

* regenerative pair, nmos side
* narrow, so the output nodes stay near 10 fF; fo4 55 ps at tt, delay_tt.csv
xregnp outp outn fallp VSS sg13_lv_nmos w=1u l=0.13u ng=1
xregnn outn outp falln VSS sg13_lv_nmos w=1u l=0.13u ng=1

* regenerative pair, pmos side
xregpp outp outn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xregpn outn outp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* reset to vdd while ck is low
* the pair's drains are reset too, so no charge from the last decision is left on them
xrstop outp CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xrston outn CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xrstfp fallp CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xrstfn falln CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* buffers
* the latch's gates load outp and outn by its state, which showed as a hysteresis above 1 mV, so each
* side drives two inverters that sit in one state during reset whatever the last decision
xbufpn1 outpb outp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xbufpp1 outpb outp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xbufpn2 setp outpb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbufpp2 setp outpb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xbufnn1 outnb outn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xbufnp1 outnb outn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xbufnn2 setn outnb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbufnp2 setn outnb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* sr latch
* outp falls when inp > inn and sets q; with both inputs high during reset the latch holds
xsetp1 Q setp VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsetp2 Q QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsetn1 Q setp setmid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xsetn2 setmid QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xrstp1 QB setn VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xrstp2 QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xrstn1 QB setn rstmid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xrstn2 rstmid Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* power-up state
* a symmetric latch that powers up with both inputs high sits at mid-rail, and the simulation
* stalls there; 6 fF on qb makes q win, and the retime samples half a clock later
xpreset QB VSS cap_cmim w=2u l=2u
.ends comparator
