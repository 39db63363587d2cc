.subckt dac VDD VSS Y YB REFP REFN TP TN

* y = 1: tp to refn
* nmos 4u: 615 ohm at 0.30 V with a 8u pmos, tgate_ss_cold.csv wn=4; 0.68 kOhm here with the 4u pmos
xnpn TP Y REFN VSS sg13_lv_nmos w=4u l=0.13u ng=2
* the pmos halves never conduct at 0 to 0.3 V; each stays for its overlap charge, opposite to the nmos's at an edge
xppn TP YB REFN VDD sg13_lv_pmos w=4u l=0.13u ng=2

* y = 1: tn to refp
* every gate the same size, so tp and tn move alike and y and yb carry one gate load (drawn, yb runs on
* the outer tracks: 10.1 fF of wire against 8.7 fF on y, extracted)
xnnp TN Y REFP VSS sg13_lv_nmos w=4u l=0.13u ng=2
xpnp TN YB REFP VDD sg13_lv_pmos w=4u l=0.13u ng=2

* y = 0: tp to refp
xnpp TP YB REFP VSS sg13_lv_nmos w=4u l=0.13u ng=2
xppp TP Y REFP VDD sg13_lv_pmos w=4u l=0.13u ng=2

* y = 0: tn to refn
xnnn TN YB REFN VSS sg13_lv_nmos w=4u l=0.13u ng=2
xpnn TN Y REFN VDD sg13_lv_pmos w=4u l=0.13u ng=2
.ends dac
