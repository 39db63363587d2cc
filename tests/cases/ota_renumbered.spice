* ip/ota.spice renumbered and reordered, choppers included, xtail split in two halves and four devices with drain and source swapped, as an extracted netlist may have them
.subckt ota VDD VSS INP INN OUTP OUTN IB CMO CMI CH CHB
x1 IB IB VDD VDD sg13_lv_pmos w=5u l=1u ng=1
x3 tail IB VDD VDD sg13_lv_pmos w=37u l=4u ng=5
x5 ncas IB VDD VDD sg13_lv_pmos w=5u l=1u ng=1
x7 nbias nbias VSS VSS sg13_lv_nmos w=5u l=4u ng=1
x9 vref vref VSS VSS sg13_lv_nmos w=0.2u l=0.5u ng=1
x11 pcas pcas VDD VDD sg13_lv_pmos w=2u l=2u ng=1
x13 foldn gaten tail VDD sg13_lv_pmos w=32u l=1u ng=4
x15 foldn nbias VSS VSS sg13_lv_nmos w=15u l=4u ng=3
x17 foldn ncas firstn VSS sg13_lv_nmos w=8u l=1u ng=2
x19 firstn pcas topn VDD sg13_lv_pmos w=20u l=0.5u ng=4
x21 topn CMI VDD VDD sg13_lv_pmos w=30u l=1u ng=4
x39 gaten CH INN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
x41 INP CHB gaten VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
x43 stagen CH firstn VSS sg13_lv_nmos w=4u l=0.13u ng=1
x45 firstn CHB stagen VDD sg13_lv_pmos w=8u l=0.13u ng=1
x47 stagen CHB firstp VSS sg13_lv_nmos w=4u l=0.13u ng=1
x49 stagen CH firstp VDD sg13_lv_pmos w=8u l=0.13u ng=1
x23 OUTN stagen VSS VSS sg13_lv_nmos w=2u l=1u ng=1
x25 OUTN IB VDD VDD sg13_lv_pmos w=25u l=1u ng=5
x27 stagen millern cap_cmim w=23.1u l=23.1u
x29 millern OUTN VSS rppd w=1u l=46u b=0
x31 cmtailb nbias VSS VSS sg13_lv_nmos w=5u l=4u ng=1
x33 cmref vref cmtaila VSS sg13_lv_nmos w=4u l=1u ng=1
x35 cmtailb vref cmref VSS sg13_lv_nmos w=4u l=1u ng=1
x37 cmref cmref VDD VDD sg13_lv_pmos w=30u l=1u ng=4
x2 tail IB VDD VDD sg13_lv_pmos w=37u l=4u ng=5
x4 nbias IB VDD VDD sg13_lv_pmos w=5u l=1u ng=1
x6 vref IB VDD VDD sg13_lv_pmos w=5u l=1u ng=1
x8 ncas ncas VSS VSS sg13_lv_nmos w=0.2u l=0.5u ng=1
x10 pcas nbias VSS VSS sg13_lv_nmos w=5u l=4u ng=1
x12 foldp gatep tail VDD sg13_lv_pmos w=32u l=1u ng=4
x14 VSS nbias foldp VSS sg13_lv_nmos w=15u l=4u ng=3
x16 firstp ncas foldp VSS sg13_lv_nmos w=8u l=1u ng=2
x18 firstp pcas topp VDD sg13_lv_pmos w=20u l=0.5u ng=4
x20 VDD CMI topp VDD sg13_lv_pmos w=30u l=1u ng=4
x38 gatep CH INP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
x40 gatep CHB INN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
x42 firstp CH stagep VSS sg13_lv_nmos w=4u l=0.13u ng=1
x44 stagep CHB firstp VDD sg13_lv_pmos w=8u l=0.13u ng=1
x46 stagep CHB firstn VSS sg13_lv_nmos w=4u l=0.13u ng=1
x48 firstn CH stagep VDD sg13_lv_pmos w=8u l=0.13u ng=1
x22 OUTP stagep VSS VSS sg13_lv_nmos w=2u l=1u ng=1
x24 OUTP IB VDD VDD sg13_lv_pmos w=25u l=1u ng=5
x26 stagep millerp cap_cmim w=23.1u l=23.1u
x28 millerp OUTP VSS rppd w=1u l=46u b=0
x30 cmtaila nbias VSS VSS sg13_lv_nmos w=5u l=4u ng=1
x32 CMO OUTP cmtaila VSS sg13_lv_nmos w=4u l=1u ng=1
x34 CMO OUTN cmtailb VSS sg13_lv_nmos w=4u l=1u ng=1
x36 CMO CMO VDD VDD sg13_lv_pmos w=30u l=1u ng=4
.ends ota
