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

* tracking gating, one per row
xtrack0 WLA_N0 WLB_N0 TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
xtrack1 WLA_N1 WLB_N1 TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
xtrack2 WLA_N2 WLB_N2 TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
xtrack3 WLA_N3 WLB_N3 TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
xtrack4 WLA_N4 WLB_N4 TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
xtrack5 WLA_N5 WLB_N5 TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
xtrack6 WLA_N6 WLB_N6 TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
xtrack7 WLA_N7 WLB_N7 TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
xtrack8 WLA_N8 WLB_N8 TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
xtrack9 WLA_N9 WLB_N9 TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
xtrack10 WLA_N10 WLB_N10 TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
xtrack11 WLA_N11 WLB_N11 TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
xtrack12 WLA_N12 WLB_N12 TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
xtrack13 WLA_N13 WLB_N13 TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
xtrack14 WLA_N14 WLB_N14 TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
xtrack15 WLA_N15 WLB_N15 TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate

* holders of the replica columns' unused bitlines
xholda RA_BLB RA_BLBB VDD VSS darter_holder
xholdb RB_BLA RB_BLAB VDD VSS darter_holder

* bitcell array with both replica columns
xarray WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ BLA0 BLAB0 BLB0 BLBB0 BLA1 BLAB1 BLB1 BLBB1 BLA2 BLAB2 BLB2 BLBB2 BLA3 BLAB3 BLB3 BLBB3 BLA4 BLAB4 BLB4 BLBB4 BLA5 BLAB5 BLB5 BLBB5 BLA6 BLAB6 BLB6 BLBB6 BLA7 BLAB7 BLB7 BLBB7
+ TWLA_A TWLA_B TBLA RA_BLAB RA_BLB RA_BLBB TWLB_A TWLB_B TBLB RB_BLA RB_BLAB RB_BLBB VDDA VSS darter_array
.ends
