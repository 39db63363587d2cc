.subckt ota VDD VSS INP INN OUTP OUTN IB CMO CMI CH CHB

* bias input
* 5 uA from the bias cell: 1 uA/um, vsg 0.5 V at l=1u, pmos_tt.csv
xdiode IB IB VDD VDD sg13_lv_pmos w=5u l=1u ng=1

* pmos mirrors from ib
* 20 uA tail: 0.27 uA/um at l=4u, pmos_tt.csv; the long channel keeps the output-cm path through cint and the input cm below unity gain
xtail tail IB VDD VDD sg13_lv_pmos w=74u l=4u ng=10
* 5 uA copies of the diode into the nmos bias diodes
xmirn nbias IB VDD VDD sg13_lv_pmos w=5u l=1u ng=1
xmirc ncas IB VDD VDD sg13_lv_pmos w=5u l=1u ng=1
xmirr vref IB VDD VDD sg13_lv_pmos w=5u l=1u ng=1

* nmos bias diodes
* 1 uA/um at l=4u, gm/id 11.5, nmos_tt.csv: the density of the fold sinks and cmfb tails
xnbias nbias nbias VSS VSS sg13_lv_nmos w=5u l=4u ng=1
* cascode gate: 15 uA/um at l=1u, vgs 0.56 V, nmos_tt.csv
* the cascodes' length, so the fold drains follow the cascodes' vgs: 0.26 V at tt, 0.21 V at ss_cold, 0.32 V at ff_hot,
* where sinks and cascodes share the room (91 and 82 mV); 0.2u/0.5u left the sinks 69 mV at ff_hot and 53 mV at ff_wcs
* 0.33 um2 for 11 mV sigma (mismatch.csv, 6.6 mV um), against 16 to 21 mV at 0.1 um2, which spread the sinks' margin
* by 11 mV sigma at ff_hot; l=2u gave ff_hot 64 mV more and ss_cold 31 mV less, w=0.32u left the pair a vsd of 199.8 mV at sf_hot
xncas ncas ncas VSS VSS sg13_lv_nmos w=0.33u l=1u ng=1
* output common mode: the same device, so the outputs sit near 0.56 V and the cmfb tails keep 0.20 V or more
xvref vref vref VSS VSS sg13_lv_nmos w=0.33u l=1u ng=1

* pmos cascode gate
* vsg 0.66 V at 2 uA/um, l=2u, pmos_tt.csv: leaves 0.24 V across the top sources
* it splits the room between cascodes and top sources: 73 mV and 81 mV left at sf_hot and ss_cold;
* at w=2u the second stage's higher stage nodes left the cascodes 39 mV at sf_hot
xpcassink pcas nbias VSS VSS sg13_lv_nmos w=5u l=4u ng=1
xpcas pcas pcas VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1

* input chopper: ch passes INP to gatep and INN to gaten, chb crosses them
* nmos alone, since the gates sit at 50 to 83 mV: 2.2 kOhm at ss_cold, with the pair's 0.1 pF a pole near 700 MHz
* small, for little channel charge, 0.56 fC at tt: its mismatch enters at 2 f_chop rin, 0.1 uV a 0.001 fC,
* so the 15 uV share allows 0.15 fC at 3 sigma, a quarter of the charge
xinpass1 gatep CH INP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xinpass2 gaten CH INN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xincross1 gaten CHB INP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xincross2 gatep CHB INN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* input pair
* 10 uA each at 0.62 uA/um: gm/id 17 at l=0.5u, pmos_tt.csv, the gm of the earlier 32u/1u pair
* small gates, since the chop recharges them: each chop edge swaps the gates between the summing nodes, which
* carry the ota's input that drives the integrator's ramp (cc/cint times the dac's current over gm1, about 0.3 mV),
* and the summing nodes give 2 cg times it an edge, whose sign follows the bit at the edge, not the chop;
* 32 um2 made 17 uV of chop_dynamic without mismatch (schematic), 8 um2 makes 6.6 uV
* 8 um2 for 1.3 mV sigma (mismatch.csv, 3.6 mV um): the chop removes it from the null, and the plain offset keeps 6.8 mV at 3 sigma
* the well sits at vdd: body effect raises vsg, which keeps vsd above 0.2 V at ff_hot with the gates at 50 mV
xinp foldp gatep tail VDD sg13_lv_pmos w=16u l=0.5u ng=4
xinn foldn gaten tail VDD sg13_lv_pmos w=16u l=0.5u ng=4

* fold sinks
* 15 uA each, 60 um2 for 0.69 mV at the input (mismatch.csv, 6 mV um); 1 uA/um, gm/id 11.5 at l=4u, nmos_tt.csv
* their gm equals the pair's (170 uS at tt): a lower gm/id needs more vds than ff_hot leaves, where they have the least margin
xsinkp foldp nbias VSS VSS sg13_lv_nmos w=15u l=4u ng=3
xsinkn foldn nbias VSS VSS sg13_lv_nmos w=15u l=4u ng=3

* nmos cascodes
* 5 uA at 0.62 uA/um, gm/id 21 at l=1u, nmos_tt.csv
xcasnp firstp ncas foldp VSS sg13_lv_nmos w=8u l=1u ng=2
xcasnn firstn ncas foldn VSS sg13_lv_nmos w=8u l=1u ng=2

* pmos cascodes
* 5 uA at 0.25 uA/um, gm/id 22 at l=0.5u, pmos_tt.csv; wide for a low vdsat, since sf at 1.08 V and 85 C leaves them the least room
xcaspp firstp pcas topp VDD sg13_lv_pmos w=20u l=0.5u ng=4
xcaspn firstn pcas topn VDD sg13_lv_pmos w=20u l=0.5u ng=4

* top sources, driven by the cmfb
* 5 uA, 30 um2 each; 0.16 uA/um, gm/id 21 at l=1u, pmos_tt.csv: gm 100 uS, below the pair's
xtopp topp CMI VDD VDD sg13_lv_pmos w=30u l=1u ng=4
xtopn topn CMI VDD VDD sg13_lv_pmos w=30u l=1u ng=4

* output chopper: ch passes firstp to stagep and firstn to stagen, chb crosses them
* transmission gates, since both devices are weak at 0.5 V; they carry no dc current
* at ss_cold the stage nodes sit at 0.52 V, where neither device is far on: 4u/8u give about 12 kOhm there,
* a pole with the cascode drains' capacitance well above the 23 MHz crossover; at 2u/4u it was 35 kOhm, at 0.5u/1u 160 kOhm
* their charge lands after the chopper, unchopped but divided by gm1: 1 fC of mismatch is 4 uV at the input
xoutpassnp stagep CH firstp VSS sg13_lv_nmos w=4u l=0.13u ng=1
xoutpasspp stagep CHB firstp VDD sg13_lv_pmos w=8u l=0.13u ng=1
xoutpassnn stagen CH firstn VSS sg13_lv_nmos w=4u l=0.13u ng=1
xoutpasspn stagen CHB firstn VDD sg13_lv_pmos w=8u l=0.13u ng=1
xoutcrossnp stagen CHB firstp VSS sg13_lv_nmos w=4u l=0.13u ng=1
xoutcrosspp stagen CH firstp VDD sg13_lv_pmos w=8u l=0.13u ng=1
xoutcrossnn stagep CHB firstn VSS sg13_lv_nmos w=4u l=0.13u ng=1
xoutcrosspn stagep CH firstn VDD sg13_lv_pmos w=8u l=0.13u ng=1

* second stage
* 25 uA at 12.5 uA/um, gm/id 6.6 at l=1u, nmos_tt.csv: vgs 0.52 V holds the stage nodes high enough for the nmos cascodes at ff_hot
* 2 um2 for 4.2 mV sigma (mismatch.csv): over the first stage's gain of 600 at tt, 32 uV at the input at 3 sigma, inside
* the 45 uV share of the chopped offset; at w=3u l=1u vgs fell 25 mV and the cascodes had 29 mV left at ff_hot
xcsp OUTP stagep VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xcsn OUTN stagen VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xsrcp OUTP IB VDD VDD sg13_lv_pmos w=25u l=1u ng=5
xsrcn OUTN IB VDD VDD sg13_lv_pmos w=25u l=1u ng=5

* miller compensation
* 1 pF: about 22 MHz in the integrator with the pair's 170 uS; 12 kOhm, above 1/gm2 (about 6 kOhm), puts the zero in the left half plane
* at 8 kOhm the longer second stage left 59 deg at ff_hot, and at 10.4 kOhm the drawn choppers left 62 deg
* at 0.8 pF the output chopper's resistance left 58 deg at ss with bcs passives, whose smaller caps raise the crossover
xccp stagep millerp cap_cmim w=25.8u l=25.8u
xccn stagen millern cap_cmim w=25.8u l=25.8u
xrzp millerp OUTP VSS rppd w=1u l=46u b=0
xrzn millern OUTN VSS rppd w=1u l=46u b=0

* cmfb amplifier
* two nmos pairs against vref; the pair on the outputs feeds the diode at cmo, which mirrors 1:1 into the top sources
* 5 uA a pair, same density as xnbias
xcmtaila cmtaila nbias VSS VSS sg13_lv_nmos w=5u l=4u ng=1
xcmtailb cmtailb nbias VSS VSS sg13_lv_nmos w=5u l=4u ng=1
* 2.5 uA each at 0.62 uA/um: gm/id 21 at l=1u, nmos_tt.csv; vgs 0.29 V with the source at 0.27 V, which leaves the tails their vds
xcmsensep CMO OUTP cmtaila VSS sg13_lv_nmos w=4u l=1u ng=1
xcmrefa cmref vref cmtaila VSS sg13_lv_nmos w=4u l=1u ng=1
xcmsensen CMO OUTN cmtailb VSS sg13_lv_nmos w=4u l=1u ng=1
xcmrefb cmref vref cmtailb VSS sg13_lv_nmos w=4u l=1u ng=1
* the top sources' size, so cmo copies 1:1; cmref's load matches it, so both pairs see one drain voltage
* l=1u keeps the gate load on cmo small: at l=2u the cmo pole cost the cm loop 11 degrees at ff_hot
xcmdiode CMO CMO VDD VDD sg13_lv_pmos w=30u l=1u ng=4
xcmload cmref cmref VDD VDD sg13_lv_pmos w=30u l=1u ng=4
.ends ota
