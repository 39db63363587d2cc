.subckt ota VDD VSS INP INN OUTP OUTN IB CMO CMI

* bias input
* 5 uA from the bias cell: 1 uA/um, vsg 0.5 V at l=1u, pmos_tt.csv
xdiode IB IB VDD VDD sg13_lv_pmos w=5u l=1u ng=1

* pmos mirrors from ib
* 20 uA tail: 0.29 uA/um at l=4u, pmos_tt.csv; the long channel keeps the output-cm path through cint and the input cm below unity gain
xtail tail IB VDD VDD sg13_lv_pmos w=74u l=4u ng=10
* 5 uA copies of the diode into the nmos bias diodes
xmirn nbias IB VDD VDD sg13_lv_pmos w=5u l=1u ng=1
xmirc ncas IB VDD VDD sg13_lv_pmos w=5u l=1u ng=1
xmirr vref IB VDD VDD sg13_lv_pmos w=5u l=1u ng=1

* nmos bias diodes
* same density as the fold sinks, 1.25 uA/um at l=4u
xnbias nbias nbias VSS VSS sg13_lv_nmos w=4u l=4u ng=1
* cascode gate: 0.2 V above the cascodes' vgs, so the pair's drains sit near 0.2 V
xncas ncas ncas VSS VSS sg13_lv_nmos w=0.8u l=2u ng=1
* output common mode: vgs 0.51 V at 6 uA/um, l=2u, nmos_tt.csv; it follows the comparator pair's vth
* the cmfb settles the outputs about 40 mV above it, 0.55 V at tt
xvref vref vref VSS VSS sg13_lv_nmos w=0.8u l=2u ng=1

* pmos cascode gate
* vsg 0.67 V at 5 uA, l=2u, pmos_tt.csv: leaves about 0.25 V across the top sources
xpcassink pcas nbias VSS VSS sg13_lv_nmos w=4u l=4u ng=1
xpcas pcas pcas VDD VDD sg13_lv_pmos w=2.6u l=2u ng=1

* input pair
* 10 uA each, 32 um2 each for 0.64 mV sigma (mismatch.csv, 3.6 mV um); gm/id 18 at l=1u, pmos_tt.csv
* the well sits at vdd: body effect raises vsg, which keeps vsd above 0.2 V at ff_hot with the gates at 50 mV
xinp foldp INP tail VDD sg13_lv_pmos w=32u l=1u ng=4
xinn foldn INN tail VDD sg13_lv_pmos w=32u l=1u ng=4

* fold sinks
* 15 uA each, 48 um2 for 0.78 mV at the input (mismatch.csv, 6 mV um); gm/id 12 at l=4u keeps gm below the pair's
xsinkp foldp nbias VSS VSS sg13_lv_nmos w=12u l=4u ng=2
xsinkn foldn nbias VSS VSS sg13_lv_nmos w=12u l=4u ng=2

* nmos cascodes
* 5 uA, gm/id 25 at l=1u, nmos_tt.csv
xcasnp stagep ncas foldp VSS sg13_lv_nmos w=5u l=1u ng=1
xcasnn stagen ncas foldn VSS sg13_lv_nmos w=5u l=1u ng=1

* pmos cascodes
* 5 uA at 0.5 uA/um, vsg 0.42 V at l=0.5u, pmos_tt.csv; short, so the stage nodes stay small
xcaspp stagep pcas topp VDD sg13_lv_pmos w=10u l=0.5u ng=2
xcaspn stagen pcas topn VDD sg13_lv_pmos w=10u l=0.5u ng=2

* top sources, driven by the cmfb
* 5 uA, 30 um2 each; gm/id 20 at l=2u, pmos_tt.csv
xtopp topp CMI VDD VDD sg13_lv_pmos w=15u l=2u ng=2
xtopn topn CMI VDD VDD sg13_lv_pmos w=15u l=2u ng=2

* second stage
* 25 uA, gm/id 10 at l=0.5u, nmos_tt.csv
xcsp OUTP stagep VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1
xcsn OUTN stagen VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1
xsrcp OUTP IB VDD VDD sg13_lv_pmos w=25u l=1u ng=5
xsrcn OUTN IB VDD VDD sg13_lv_pmos w=25u l=1u ng=5

* miller compensation
* 0.8 pF: about 25 MHz in the integrator with the pair's 165 uS; 5 kOhm is about (1 + cl/cc)/gm2
xccp stagep millerp cap_cmim w=23.1u l=23.1u
xccn stagen millern cap_cmim w=23.1u l=23.1u
xrzp millerp OUTP VSS rppd w=1u l=19.4u b=0
xrzn millern OUTN VSS rppd w=1u l=19.4u b=0

* cmfb amplifier
* two nmos pairs against vref; the pair on the outputs feeds the diode at cmo, which mirrors 1:1 into the top sources
* 5 uA a pair, same density as xnbias
xcmtaila cmtaila nbias VSS VSS sg13_lv_nmos w=4u l=4u ng=1
xcmtailb cmtailb nbias VSS VSS sg13_lv_nmos w=4u l=4u ng=1
* 2.5 uA each: vgs 0.34 V, gm/id 13 at l=1u, nmos_tt.csv; the low gm keeps the cm loop near 6 MHz
xcmsensep CMO OUTP cmtaila VSS sg13_lv_nmos w=1u l=1u ng=1
xcmrefa cmref vref cmtaila VSS sg13_lv_nmos w=1u l=1u ng=1
xcmsensen CMO OUTN cmtailb VSS sg13_lv_nmos w=1u l=1u ng=1
xcmrefb cmref vref cmtailb VSS sg13_lv_nmos w=1u l=1u ng=1
* the top sources' size, so cmo copies 1:1; cmref's load matches it, so both pairs see one drain voltage
xcmdiode CMO CMO VDD VDD sg13_lv_pmos w=15u l=2u ng=2
xcmload cmref cmref VDD VDD sg13_lv_pmos w=15u l=2u ng=2
.ends ota
