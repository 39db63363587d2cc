.subckt retime VDD VSS CKB D DB CHOP Y YB CH CHB

* local clock phases
xckn ckn CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xckp ckn CKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xcpn ckp ckn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xcpp ckp ckn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* y and yb come from two equal flip-flops, one on d and one on db, so their paths match edge for edge
xffy VDD VSS ckp ckn D Y retimestage
xffyb VDD VSS ckp ckn DB YB retimestage
* the chopper's phases: one flip-flop, so ch and chb are complementary from power-up on
* its own clock phases: on ckp and ckn its gates slowed their edges and opened 40 ps of y and yb overlap at ss_cold
xchckn chckn CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xchckp chckn CKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* chckp's inverter twice the first's: drawn, chckp carries about 11 fF of wire, and at 0.5u/1u chckp
* followed chckn by 105 ps at tt, so the slave passed a one sooner than a zero and ch's rise led its fall
* (half difference 26 ps at ss_cold on the extracted retime; 5 ps at this size)
xchcpn chckp chckn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xchcpp chckp chckn VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xffch VDD VSS chckp chckn CHOP CH CHB chopstage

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
.ends retimestage

.subckt chopstage VDD VSS ckp ckn d y yb

* master, as in retimestage
xmtn d ckn m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtp d ckp m VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmin mb m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmip mb m VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmfn mf mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmfp mf mb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmkn mf ckp m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmkp mf ckn m VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* power-up state, as in retimestage: the slave passes mb and its copy, so y and yb start complementary
xpreset m VSS cap_cmim w=1.4u l=1.4u
* a driven copy of m for the slave: m itself holds only through the weak keeper
* 1.5 times the master's inverter, since mb also carries the keeper: ch and chb then move within 16 ps at ss_cold
xmbn mbb mb VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1
xmbp mbb mb VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1

* slave, open while ckp is high
* both nodes are written at once from settled nodes, so y and yb move together, not an inverter apart
* pmos 1u: these nodes drive the buffers directly and carry the preset caps; at 0.5u their rise lagged their fall by 23 ps at ss_cold
xstn mb ckp s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xstp mb ckn s VDD sg13_lv_pmos w=1u l=0.13u ng=1
xsbtn mbb ckp sb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xsbtp mbb ckn sb VDD sg13_lv_pmos w=1u l=0.13u ng=1
* power-up state of the slave: with ckb low from the start it holds unwritten, and at ss_cold s and sb
* sat equal up to vdd 0.84 V; these start s low and sb high, equal loads so ch and chb keep their timing
xpresets s VSS cap_cmim w=1.4u l=1.4u
xpresetsb sb VDD cap_cmim w=1.4u l=1.4u
* keepers, each closed while the slave holds
xsfn sf sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xsfp sf sb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xskn sf ckn s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xskp sf ckp s VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsbfn sbf s VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xsbfp sbf s VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xsbkn sbf ckn sb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xsbkp sbf ckp sb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* output buffers, equal, as the retimestage's
* into the choppers' gates, about 15 fF, and the wire to the ota
xban yi sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbap yi sb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xbbn y yi VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xbbp y yi VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xbban ybi s VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbbap ybi s VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xbbbn yb ybi VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xbbbp yb ybi VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
.ends chopstage
