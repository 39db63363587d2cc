.subckt frontend VSS INP INN TP TN XP XN OUTP OUTN

* rin, 200 kOhm: four 50k rppd units (129.2 Ohm/um at w=2u plus 35 Ohm of heads: 386.6u gives 50.0k)
* w=2u, not 1u, for matching: the kit's rppd varies a unit by smm_rsh/sqrt(w l) in sheet resistance and
* smm_w/sqrt(l) in width, 0.060 % sigma here against 0.129 % at w=1u l=194.3u. rin and rref sit outside
* the chopper; with the summing nodes at 67 mV, rin's ratio error acts on 42 mV (less the input's 25 mV)
* and rref's on 83 mV (0.15 V mid-level less 67 mV) through rin/rref = 1/2: about 22 uV sigma of chopped
* residue, 47 uV at w=1u. w=3u would give 14 uV at 2.25 times the area; 89 fF a unit to VSS at w=2u
xrinp1 INP rinp1 VSS rppd w=2u l=386.6u b=0
xrinp2 rinp1 rinp2 VSS rppd w=2u l=386.6u b=0
xrinp3 rinp2 rinp3 VSS rppd w=2u l=386.6u b=0
xrinp4 rinp3 XP VSS rppd w=2u l=386.6u b=0
xrinn1 INN rinn1 VSS rppd w=2u l=386.6u b=0
xrinn2 rinn1 rinn2 VSS rppd w=2u l=386.6u b=0
xrinn3 rinn2 rinn3 VSS rppd w=2u l=386.6u b=0
xrinn4 rinn3 XN VSS rppd w=2u l=386.6u b=0

* rref, 2 rin less 1 kOhm, the gate resistance the dac is allowed at ss_cold, so full scale stays at 150 mV or above
* the same units as rin, so the ratio holds at every corner; 378.8u in the last unit gives its 49.0k
xrrefp1 TP rrefp1 VSS rppd w=2u l=386.6u b=0
xrrefp2 rrefp1 rrefp2 VSS rppd w=2u l=386.6u b=0
xrrefp3 rrefp2 rrefp3 VSS rppd w=2u l=386.6u b=0
xrrefp4 rrefp3 rrefp4 VSS rppd w=2u l=386.6u b=0
xrrefp5 rrefp4 rrefp5 VSS rppd w=2u l=386.6u b=0
xrrefp6 rrefp5 rrefp6 VSS rppd w=2u l=386.6u b=0
xrrefp7 rrefp6 rrefp7 VSS rppd w=2u l=386.6u b=0
xrrefp8 rrefp7 XP VSS rppd w=2u l=378.8u b=0
xrrefn1 TN rrefn1 VSS rppd w=2u l=386.6u b=0
xrrefn2 rrefn1 rrefn2 VSS rppd w=2u l=386.6u b=0
xrrefn3 rrefn2 rrefn3 VSS rppd w=2u l=386.6u b=0
xrrefn4 rrefn3 rrefn4 VSS rppd w=2u l=386.6u b=0
xrrefn5 rrefn4 rrefn5 VSS rppd w=2u l=386.6u b=0
xrrefn6 rrefn5 rrefn6 VSS rppd w=2u l=386.6u b=0
xrrefn7 rrefn6 rrefn7 VSS rppd w=2u l=386.6u b=0
xrrefn8 rrefn7 XN VSS rppd w=2u l=378.8u b=0

* cint: 16 pF a side as four 4 pF cmim units; top plate on the summing node, bottom plate on the driven output
xcintp1 XP OUTP cap_cmim w=51.6u l=51.6u
xcintp2 XP OUTP cap_cmim w=51.6u l=51.6u
xcintp3 XP OUTP cap_cmim w=51.6u l=51.6u
xcintp4 XP OUTP cap_cmim w=51.6u l=51.6u
xcintn1 XN OUTN cap_cmim w=51.6u l=51.6u
xcintn2 XN OUTN cap_cmim w=51.6u l=51.6u
xcintn3 XN OUTN cap_cmim w=51.6u l=51.6u
xcintn4 XN OUTN cap_cmim w=51.6u l=51.6u
.ends frontend
