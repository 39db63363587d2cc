* khulomb feedback dac: four transmission gates steering TP and TN between REFP and REFN
* Y and YB each drive two nmos and two pmos gates, so both gate lines carry the same load
.subckt dac VDD VSS Y YB REFP REFN TP TN

* y = 1: tp to refn
* nmos 4u/0.13u: ron 0.68 kOhm at 0.3 V at ss_cold (dac_ron bench); 1 kOhm allowed
xnpn TP Y REFN VSS sg13_lv_nmos w=4u l=0.13u ng=2
* pmos as wide as the nmos: its gate charge cancels the nmos's at the edge
xppn TP YB REFN VDD sg13_lv_pmos w=4u l=0.13u ng=2

* y = 1: tn to refp
* same size as every other gate, so tp and tn move alike
xnnp TN Y REFP VSS sg13_lv_nmos w=4u l=0.13u ng=2
xpnp TN YB REFP VDD sg13_lv_pmos w=4u l=0.13u ng=2

* y = 0: tp to refp
xnpp TP YB REFP VSS sg13_lv_nmos w=4u l=0.13u ng=2
xppp TP Y REFP VDD sg13_lv_pmos w=4u l=0.13u ng=2

* y = 0: tn to refn
xnnn TN YB REFN VSS sg13_lv_nmos w=4u l=0.13u ng=2
xpnn TN Y REFN VDD sg13_lv_pmos w=4u l=0.13u ng=2

* estimated wire loads
cwy Y VSS 3f
cwyb YB VSS 3f
cwtp TP VSS 3f
cwtn TN VSS 3f
.ends dac
