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
Cw0 BLA0 VSS 20e-15
Cw1 BLAB0 VSS 20e-15
Cw2 BLB0 VSS 20e-15
Cw3 BLBB0 VSS 20e-15
Cw4 BLA1 VSS 20e-15
Cw5 BLAB1 VSS 20e-15
Cw6 BLB1 VSS 20e-15
Cw7 BLBB1 VSS 20e-15
Cw8 BLA2 VSS 20e-15
Cw9 BLAB2 VSS 20e-15
Cw10 BLB2 VSS 20e-15
Cw11 BLBB2 VSS 20e-15
Cw12 BLA3 VSS 21e-15
Cw13 BLAB3 VSS 20e-15
Cw14 BLB3 VSS 20e-15
Cw15 BLBB3 VSS 20e-15
Cw16 BLA4 VSS 20e-15
Cw17 BLAB4 VSS 20e-15
Cw18 BLB4 VSS 20e-15
Cw19 BLBB4 VSS 20e-15
Cw20 BLA5 VSS 20e-15
Cw21 BLAB5 VSS 20e-15
Cw22 BLB5 VSS 20e-15
Cw23 BLBB5 VSS 20e-15
Cw24 BLA6 VSS 20e-15
Cw25 BLAB6 VSS 20e-15
Cw26 BLB6 VSS 20e-15
Cw27 BLBB6 VSS 20e-15
Cw28 BLA7 VSS 20e-15
Cw29 BLAB7 VSS 20e-15
Cw30 BLB7 VSS 20e-15
Cw31 BLBB7 VSS 20e-15
Cw32 TBLA VSS 12f
Cw33 TBLB VSS 22e-15
Cx1 TBLA VSS 8f
.ends
