* Darter-Bank macro

.subckt darter_bank CLKA CENA WENA AA0 AA1 AA2 AA3 DA0 DA1 DA2 DA3 DA4 DA5 DA6 DA7 QA0 QA1 QA2 QA3 QA4 QA5 QA6 QA7
+ CLKB CENB WENB AB0 AB1 AB2 AB3 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7
+ TRACK_SAME VDD VDDA VSS

* port A
xporta CLKA CENA WENA AA0 AA1 AA2 AA3 DA0 DA1 DA2 DA3 DA4 DA5 DA6 DA7 QA0 QA1 QA2 QA3 QA4 QA5 QA6 QA7
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLA_N0 WLA_N1 WLA_N2 WLA_N3 WLA_N4 WLA_N5 WLA_N6 WLA_N7 WLA_N8 WLA_N9 WLA_N10 WLA_N11 WLA_N12 WLA_N13 WLA_N14 WLA_N15
+ BLA0 BLAB0 BLA1 BLAB1 BLA2 BLAB2 BLA3 BLAB3 BLA4 BLAB4 BLA5 BLAB5 BLA6 BLAB6 BLA7 BLAB7
+ TBLA RA_BLAB TWLA_A TWLA_B TRACK_SAME VDD VDDA VSS darter_port

* port B
xportb CLKB CENB WENB AB0 AB1 AB2 AB3 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLB_N0 WLB_N1 WLB_N2 WLB_N3 WLB_N4 WLB_N5 WLB_N6 WLB_N7 WLB_N8 WLB_N9 WLB_N10 WLB_N11 WLB_N12 WLB_N13 WLB_N14 WLB_N15
+ BLB0 BLBB0 BLB1 BLBB1 BLB2 BLBB2 BLB3 BLBB3 BLB4 BLBB4 BLB5 BLBB5 BLB6 BLBB6 BLB7 BLBB7
+ TBLB RB_BLBB TWLB_B TWLB_A TRACK_SAME VDD VDDA VSS darter_port

* Port A's tracking gates sit on the left beside its wordline drivers. Each takes port B's row state from
* an inverter on WLB at the wordline's left (far) end, so only the wordlines cross the array. Port B mirrors.
xtracka0 WLA_N0 WLB0 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka1 WLA_N1 WLB1 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka2 WLA_N2 WLB2 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka3 WLA_N3 WLB3 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka4 WLA_N4 WLB4 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka5 WLA_N5 WLB5 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka6 WLA_N6 WLB6 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka7 WLA_N7 WLB7 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka8 WLA_N8 WLB8 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka9 WLA_N9 WLB9 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka10 WLA_N10 WLB10 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka11 WLA_N11 WLB11 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka12 WLA_N12 WLB12 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka13 WLA_N13 WLB13 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka14 WLA_N14 WLB14 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka15 WLA_N15 WLB15 TWLA_A TWLA_B VDD VSS darter_track_gate

xtrackb0 WLB_N0 WLA0 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb1 WLB_N1 WLA1 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb2 WLB_N2 WLA2 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb3 WLB_N3 WLA3 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb4 WLB_N4 WLA4 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb5 WLB_N5 WLA5 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb6 WLB_N6 WLA6 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb7 WLB_N7 WLA7 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb8 WLB_N8 WLA8 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb9 WLB_N9 WLA9 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb10 WLB_N10 WLA10 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb11 WLB_N11 WLA11 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb12 WLB_N12 WLA12 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb13 WLB_N13 WLA13 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb14 WLB_N14 WLA14 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb15 WLB_N15 WLA15 TWLB_B TWLB_A VDD VSS darter_track_gate

* Tracking buses of the gating columns, about 62 um of Metal3 along 18 rows at an estimated 0.1 fF/um.
* The drawn array holds only each tracking wordline's run to its tracking rows.
Cbus_twla_a TWLA_A VSS 6.2f
Cbus_twla_b TWLA_B VSS 6.2f
Cbus_twlb_a TWLB_A VSS 6.2f
Cbus_twlb_b TWLB_B VSS 6.2f

* holders of the replica columns' unused bitlines
xholda RA_BLB RA_BLBB VDD VSS darter_holder
xholdb RB_BLA RB_BLAB VDD VSS darter_holder

* bitcell array with both replica columns
xarray WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ BLA0 BLAB0 BLB0 BLBB0 BLA1 BLAB1 BLB1 BLBB1 BLA2 BLAB2 BLB2 BLBB2 BLA3 BLAB3 BLB3 BLBB3 BLA4 BLAB4 BLB4 BLBB4 BLA5 BLAB5 BLB5 BLBB5 BLA6 BLAB6 BLB6 BLBB6 BLA7 BLAB7 BLB7 BLBB7
+ TWLA_A TWLA_B TBLA RA_BLAB RA_BLB RA_BLBB TWLB_A TWLB_B TBLB RB_BLA RB_BLAB RB_BLBB VDDA VSS darter_array
.ends
