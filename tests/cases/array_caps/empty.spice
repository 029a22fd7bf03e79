* test array for array_caps.tcl
.subckt darter_array TBLA TBLB VSS
XBLA0 BLA0 g0 q0 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLAB0 BLAB0 g0 q0 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLB0 BLB0 g0 q0 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLBB0 BLBB0 g0 q0 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLA1 BLA1 g1 q1 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLAB1 BLAB1 g1 q1 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLB1 BLB1 g1 q1 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLBB1 BLBB1 g1 q1 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLA2 BLA2 g2 q2 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLAB2 BLAB2 g2 q2 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLB2 BLB2 g2 q2 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLBB2 BLBB2 g2 q2 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLA3 BLA3 g3 q3 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLAB3 BLAB3 g3 q3 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLB3 BLB3 g3 q3 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLBB3 BLBB3 g3 q3 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLA4 BLA4 g4 q4 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLAB4 BLAB4 g4 q4 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLB4 BLB4 g4 q4 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLBB4 BLBB4 g4 q4 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLA5 BLA5 g5 q5 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLAB5 BLAB5 g5 q5 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLB5 BLB5 g5 q5 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLBB5 BLBB5 g5 q5 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLA6 BLA6 g6 q6 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLAB6 BLAB6 g6 q6 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLB6 BLB6 g6 q6 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLBB6 BLBB6 g6 q6 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLA7 BLA7 g7 q7 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLAB7 BLAB7 g7 q7 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLB7 BLB7 g7 q7 VSS sg13_lv_nmos w=0.15u l=0.5u
XBLBB7 BLBB7 g7 q7 VSS sg13_lv_nmos w=0.15u l=0.5u
XTA1 TBLA ga qa VSS sg13_lv_nmos w=0.15u l=0.5u
XTB1 TBLB gb qb VSS sg13_lv_nmos w=0.15u l=0.5u
.ends
