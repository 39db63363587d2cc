* khulomb comparator: strongarm, then a nand sr latch
.subckt comparator VDD VSS CK INP INN Q QB

* tail switch
* 2u/0.13u: sinks the pair's 100 uA-scale evaluation current with under 50 mV drop (own comparator run)
xtail tail CK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* input pair
* l=0.5u: vth 0.37 V at ss_cold against 0.52 V at 0.13u, so 0.18 V overdrive at a 0.55 V common mode (own vth run)
xinp fallp INP tail VSS sg13_lv_nmos w=2u l=0.5u ng=1
xinn falln INN tail VSS sg13_lv_nmos w=2u l=0.5u ng=1

* regenerative pair, nmos side
* minimum-ish width keeps the output nodes near 10 fF, so a 1 mV input resolves in about 1 ns
xregnp outp outn fallp VSS sg13_lv_nmos w=1u l=0.13u ng=1
xregnn outn outp falln VSS sg13_lv_nmos w=1u l=0.13u ng=1

* regenerative pair, pmos side
xregpp outp outn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xregpn outn outp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* reset to vdd while ck is low
* the inner nodes are reset too, so no charge from the last decision is left on them
xrstop outp CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xrston outn CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xrstfp fallp CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xrstfn falln CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* sr latch
* outp falls when inp > inn, which sets q; both nand inputs high (reset) hold the last decision
* each strongarm output drives the nand input next to its output, so both see the same load
xsetp1 Q outp VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsetp2 Q QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsetn1 Q outp setmid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xsetn2 setmid QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xrstp1 QB outn VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xrstp2 QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xrstn1 QB outn rstmid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xrstn2 rstmid Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* estimated wire loads
cwoutp outp VSS 2f
cwoutn outn VSS 2f
cwq Q VSS 2f
cwqb QB VSS 2f
.ends comparator
