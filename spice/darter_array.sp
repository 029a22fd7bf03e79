* Darter-Bank bitcell array
* Written by scripts/gen_array.tcl (make arrays). Edit the script, not this file.

.subckt darter_array WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14
+ WLA15 WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 BLA0
+ BLAB0 BLB0 BLBB0 BLA1 BLAB1 BLB1 BLBB1 BLA2 BLAB2 BLB2 BLBB2 BLA3 BLAB3 BLB3 BLBB3 BLA4 BLAB4 BLB4
+ BLBB4 BLA5 BLAB5 BLB5 BLBB5 BLA6 BLAB6 BLB6 BLBB6 BLA7 BLAB7 BLB7 BLBB7 TWLA_A TWLA_B TBLA RA_BLAB
+ RA_BLB RA_BLBB TWLB_A TWLB_B TBLB RB_BLA RB_BLAB RB_BLBB VDDA VSS

* Main cells, row r and column c
Xcell_r0_c0 WLA0 WLB0 BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_bitcell
Xcell_r0_c1 WLA0 WLB0 BLA1 BLAB1 BLB1 BLBB1 VDDA VSS darter_bitcell
Xcell_r0_c2 WLA0 WLB0 BLA2 BLAB2 BLB2 BLBB2 VDDA VSS darter_bitcell
Xcell_r0_c3 WLA0 WLB0 BLA3 BLAB3 BLB3 BLBB3 VDDA VSS darter_bitcell
Xcell_r0_c4 WLA0 WLB0 BLA4 BLAB4 BLB4 BLBB4 VDDA VSS darter_bitcell
Xcell_r0_c5 WLA0 WLB0 BLA5 BLAB5 BLB5 BLBB5 VDDA VSS darter_bitcell
Xcell_r0_c6 WLA0 WLB0 BLA6 BLAB6 BLB6 BLBB6 VDDA VSS darter_bitcell
Xcell_r0_c7 WLA0 WLB0 BLA7 BLAB7 BLB7 BLBB7 VDDA VSS darter_bitcell
Xcell_r1_c0 WLA1 WLB1 BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_bitcell
Xcell_r1_c1 WLA1 WLB1 BLA1 BLAB1 BLB1 BLBB1 VDDA VSS darter_bitcell
Xcell_r1_c2 WLA1 WLB1 BLA2 BLAB2 BLB2 BLBB2 VDDA VSS darter_bitcell
Xcell_r1_c3 WLA1 WLB1 BLA3 BLAB3 BLB3 BLBB3 VDDA VSS darter_bitcell
Xcell_r1_c4 WLA1 WLB1 BLA4 BLAB4 BLB4 BLBB4 VDDA VSS darter_bitcell
Xcell_r1_c5 WLA1 WLB1 BLA5 BLAB5 BLB5 BLBB5 VDDA VSS darter_bitcell
Xcell_r1_c6 WLA1 WLB1 BLA6 BLAB6 BLB6 BLBB6 VDDA VSS darter_bitcell
Xcell_r1_c7 WLA1 WLB1 BLA7 BLAB7 BLB7 BLBB7 VDDA VSS darter_bitcell
Xcell_r2_c0 WLA2 WLB2 BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_bitcell
Xcell_r2_c1 WLA2 WLB2 BLA1 BLAB1 BLB1 BLBB1 VDDA VSS darter_bitcell
Xcell_r2_c2 WLA2 WLB2 BLA2 BLAB2 BLB2 BLBB2 VDDA VSS darter_bitcell
Xcell_r2_c3 WLA2 WLB2 BLA3 BLAB3 BLB3 BLBB3 VDDA VSS darter_bitcell
Xcell_r2_c4 WLA2 WLB2 BLA4 BLAB4 BLB4 BLBB4 VDDA VSS darter_bitcell
Xcell_r2_c5 WLA2 WLB2 BLA5 BLAB5 BLB5 BLBB5 VDDA VSS darter_bitcell
Xcell_r2_c6 WLA2 WLB2 BLA6 BLAB6 BLB6 BLBB6 VDDA VSS darter_bitcell
Xcell_r2_c7 WLA2 WLB2 BLA7 BLAB7 BLB7 BLBB7 VDDA VSS darter_bitcell
Xcell_r3_c0 WLA3 WLB3 BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_bitcell
Xcell_r3_c1 WLA3 WLB3 BLA1 BLAB1 BLB1 BLBB1 VDDA VSS darter_bitcell
Xcell_r3_c2 WLA3 WLB3 BLA2 BLAB2 BLB2 BLBB2 VDDA VSS darter_bitcell
Xcell_r3_c3 WLA3 WLB3 BLA3 BLAB3 BLB3 BLBB3 VDDA VSS darter_bitcell
Xcell_r3_c4 WLA3 WLB3 BLA4 BLAB4 BLB4 BLBB4 VDDA VSS darter_bitcell
Xcell_r3_c5 WLA3 WLB3 BLA5 BLAB5 BLB5 BLBB5 VDDA VSS darter_bitcell
Xcell_r3_c6 WLA3 WLB3 BLA6 BLAB6 BLB6 BLBB6 VDDA VSS darter_bitcell
Xcell_r3_c7 WLA3 WLB3 BLA7 BLAB7 BLB7 BLBB7 VDDA VSS darter_bitcell
Xcell_r4_c0 WLA4 WLB4 BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_bitcell
Xcell_r4_c1 WLA4 WLB4 BLA1 BLAB1 BLB1 BLBB1 VDDA VSS darter_bitcell
Xcell_r4_c2 WLA4 WLB4 BLA2 BLAB2 BLB2 BLBB2 VDDA VSS darter_bitcell
Xcell_r4_c3 WLA4 WLB4 BLA3 BLAB3 BLB3 BLBB3 VDDA VSS darter_bitcell
Xcell_r4_c4 WLA4 WLB4 BLA4 BLAB4 BLB4 BLBB4 VDDA VSS darter_bitcell
Xcell_r4_c5 WLA4 WLB4 BLA5 BLAB5 BLB5 BLBB5 VDDA VSS darter_bitcell
Xcell_r4_c6 WLA4 WLB4 BLA6 BLAB6 BLB6 BLBB6 VDDA VSS darter_bitcell
Xcell_r4_c7 WLA4 WLB4 BLA7 BLAB7 BLB7 BLBB7 VDDA VSS darter_bitcell
Xcell_r5_c0 WLA5 WLB5 BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_bitcell
Xcell_r5_c1 WLA5 WLB5 BLA1 BLAB1 BLB1 BLBB1 VDDA VSS darter_bitcell
Xcell_r5_c2 WLA5 WLB5 BLA2 BLAB2 BLB2 BLBB2 VDDA VSS darter_bitcell
Xcell_r5_c3 WLA5 WLB5 BLA3 BLAB3 BLB3 BLBB3 VDDA VSS darter_bitcell
Xcell_r5_c4 WLA5 WLB5 BLA4 BLAB4 BLB4 BLBB4 VDDA VSS darter_bitcell
Xcell_r5_c5 WLA5 WLB5 BLA5 BLAB5 BLB5 BLBB5 VDDA VSS darter_bitcell
Xcell_r5_c6 WLA5 WLB5 BLA6 BLAB6 BLB6 BLBB6 VDDA VSS darter_bitcell
Xcell_r5_c7 WLA5 WLB5 BLA7 BLAB7 BLB7 BLBB7 VDDA VSS darter_bitcell
Xcell_r6_c0 WLA6 WLB6 BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_bitcell
Xcell_r6_c1 WLA6 WLB6 BLA1 BLAB1 BLB1 BLBB1 VDDA VSS darter_bitcell
Xcell_r6_c2 WLA6 WLB6 BLA2 BLAB2 BLB2 BLBB2 VDDA VSS darter_bitcell
Xcell_r6_c3 WLA6 WLB6 BLA3 BLAB3 BLB3 BLBB3 VDDA VSS darter_bitcell
Xcell_r6_c4 WLA6 WLB6 BLA4 BLAB4 BLB4 BLBB4 VDDA VSS darter_bitcell
Xcell_r6_c5 WLA6 WLB6 BLA5 BLAB5 BLB5 BLBB5 VDDA VSS darter_bitcell
Xcell_r6_c6 WLA6 WLB6 BLA6 BLAB6 BLB6 BLBB6 VDDA VSS darter_bitcell
Xcell_r6_c7 WLA6 WLB6 BLA7 BLAB7 BLB7 BLBB7 VDDA VSS darter_bitcell
Xcell_r7_c0 WLA7 WLB7 BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_bitcell
Xcell_r7_c1 WLA7 WLB7 BLA1 BLAB1 BLB1 BLBB1 VDDA VSS darter_bitcell
Xcell_r7_c2 WLA7 WLB7 BLA2 BLAB2 BLB2 BLBB2 VDDA VSS darter_bitcell
Xcell_r7_c3 WLA7 WLB7 BLA3 BLAB3 BLB3 BLBB3 VDDA VSS darter_bitcell
Xcell_r7_c4 WLA7 WLB7 BLA4 BLAB4 BLB4 BLBB4 VDDA VSS darter_bitcell
Xcell_r7_c5 WLA7 WLB7 BLA5 BLAB5 BLB5 BLBB5 VDDA VSS darter_bitcell
Xcell_r7_c6 WLA7 WLB7 BLA6 BLAB6 BLB6 BLBB6 VDDA VSS darter_bitcell
Xcell_r7_c7 WLA7 WLB7 BLA7 BLAB7 BLB7 BLBB7 VDDA VSS darter_bitcell
Xcell_r8_c0 WLA8 WLB8 BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_bitcell
Xcell_r8_c1 WLA8 WLB8 BLA1 BLAB1 BLB1 BLBB1 VDDA VSS darter_bitcell
Xcell_r8_c2 WLA8 WLB8 BLA2 BLAB2 BLB2 BLBB2 VDDA VSS darter_bitcell
Xcell_r8_c3 WLA8 WLB8 BLA3 BLAB3 BLB3 BLBB3 VDDA VSS darter_bitcell
Xcell_r8_c4 WLA8 WLB8 BLA4 BLAB4 BLB4 BLBB4 VDDA VSS darter_bitcell
Xcell_r8_c5 WLA8 WLB8 BLA5 BLAB5 BLB5 BLBB5 VDDA VSS darter_bitcell
Xcell_r8_c6 WLA8 WLB8 BLA6 BLAB6 BLB6 BLBB6 VDDA VSS darter_bitcell
Xcell_r8_c7 WLA8 WLB8 BLA7 BLAB7 BLB7 BLBB7 VDDA VSS darter_bitcell
Xcell_r9_c0 WLA9 WLB9 BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_bitcell
Xcell_r9_c1 WLA9 WLB9 BLA1 BLAB1 BLB1 BLBB1 VDDA VSS darter_bitcell
Xcell_r9_c2 WLA9 WLB9 BLA2 BLAB2 BLB2 BLBB2 VDDA VSS darter_bitcell
Xcell_r9_c3 WLA9 WLB9 BLA3 BLAB3 BLB3 BLBB3 VDDA VSS darter_bitcell
Xcell_r9_c4 WLA9 WLB9 BLA4 BLAB4 BLB4 BLBB4 VDDA VSS darter_bitcell
Xcell_r9_c5 WLA9 WLB9 BLA5 BLAB5 BLB5 BLBB5 VDDA VSS darter_bitcell
Xcell_r9_c6 WLA9 WLB9 BLA6 BLAB6 BLB6 BLBB6 VDDA VSS darter_bitcell
Xcell_r9_c7 WLA9 WLB9 BLA7 BLAB7 BLB7 BLBB7 VDDA VSS darter_bitcell
Xcell_r10_c0 WLA10 WLB10 BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_bitcell
Xcell_r10_c1 WLA10 WLB10 BLA1 BLAB1 BLB1 BLBB1 VDDA VSS darter_bitcell
Xcell_r10_c2 WLA10 WLB10 BLA2 BLAB2 BLB2 BLBB2 VDDA VSS darter_bitcell
Xcell_r10_c3 WLA10 WLB10 BLA3 BLAB3 BLB3 BLBB3 VDDA VSS darter_bitcell
Xcell_r10_c4 WLA10 WLB10 BLA4 BLAB4 BLB4 BLBB4 VDDA VSS darter_bitcell
Xcell_r10_c5 WLA10 WLB10 BLA5 BLAB5 BLB5 BLBB5 VDDA VSS darter_bitcell
Xcell_r10_c6 WLA10 WLB10 BLA6 BLAB6 BLB6 BLBB6 VDDA VSS darter_bitcell
Xcell_r10_c7 WLA10 WLB10 BLA7 BLAB7 BLB7 BLBB7 VDDA VSS darter_bitcell
Xcell_r11_c0 WLA11 WLB11 BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_bitcell
Xcell_r11_c1 WLA11 WLB11 BLA1 BLAB1 BLB1 BLBB1 VDDA VSS darter_bitcell
Xcell_r11_c2 WLA11 WLB11 BLA2 BLAB2 BLB2 BLBB2 VDDA VSS darter_bitcell
Xcell_r11_c3 WLA11 WLB11 BLA3 BLAB3 BLB3 BLBB3 VDDA VSS darter_bitcell
Xcell_r11_c4 WLA11 WLB11 BLA4 BLAB4 BLB4 BLBB4 VDDA VSS darter_bitcell
Xcell_r11_c5 WLA11 WLB11 BLA5 BLAB5 BLB5 BLBB5 VDDA VSS darter_bitcell
Xcell_r11_c6 WLA11 WLB11 BLA6 BLAB6 BLB6 BLBB6 VDDA VSS darter_bitcell
Xcell_r11_c7 WLA11 WLB11 BLA7 BLAB7 BLB7 BLBB7 VDDA VSS darter_bitcell
Xcell_r12_c0 WLA12 WLB12 BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_bitcell
Xcell_r12_c1 WLA12 WLB12 BLA1 BLAB1 BLB1 BLBB1 VDDA VSS darter_bitcell
Xcell_r12_c2 WLA12 WLB12 BLA2 BLAB2 BLB2 BLBB2 VDDA VSS darter_bitcell
Xcell_r12_c3 WLA12 WLB12 BLA3 BLAB3 BLB3 BLBB3 VDDA VSS darter_bitcell
Xcell_r12_c4 WLA12 WLB12 BLA4 BLAB4 BLB4 BLBB4 VDDA VSS darter_bitcell
Xcell_r12_c5 WLA12 WLB12 BLA5 BLAB5 BLB5 BLBB5 VDDA VSS darter_bitcell
Xcell_r12_c6 WLA12 WLB12 BLA6 BLAB6 BLB6 BLBB6 VDDA VSS darter_bitcell
Xcell_r12_c7 WLA12 WLB12 BLA7 BLAB7 BLB7 BLBB7 VDDA VSS darter_bitcell
Xcell_r13_c0 WLA13 WLB13 BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_bitcell
Xcell_r13_c1 WLA13 WLB13 BLA1 BLAB1 BLB1 BLBB1 VDDA VSS darter_bitcell
Xcell_r13_c2 WLA13 WLB13 BLA2 BLAB2 BLB2 BLBB2 VDDA VSS darter_bitcell
Xcell_r13_c3 WLA13 WLB13 BLA3 BLAB3 BLB3 BLBB3 VDDA VSS darter_bitcell
Xcell_r13_c4 WLA13 WLB13 BLA4 BLAB4 BLB4 BLBB4 VDDA VSS darter_bitcell
Xcell_r13_c5 WLA13 WLB13 BLA5 BLAB5 BLB5 BLBB5 VDDA VSS darter_bitcell
Xcell_r13_c6 WLA13 WLB13 BLA6 BLAB6 BLB6 BLBB6 VDDA VSS darter_bitcell
Xcell_r13_c7 WLA13 WLB13 BLA7 BLAB7 BLB7 BLBB7 VDDA VSS darter_bitcell
Xcell_r14_c0 WLA14 WLB14 BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_bitcell
Xcell_r14_c1 WLA14 WLB14 BLA1 BLAB1 BLB1 BLBB1 VDDA VSS darter_bitcell
Xcell_r14_c2 WLA14 WLB14 BLA2 BLAB2 BLB2 BLBB2 VDDA VSS darter_bitcell
Xcell_r14_c3 WLA14 WLB14 BLA3 BLAB3 BLB3 BLBB3 VDDA VSS darter_bitcell
Xcell_r14_c4 WLA14 WLB14 BLA4 BLAB4 BLB4 BLBB4 VDDA VSS darter_bitcell
Xcell_r14_c5 WLA14 WLB14 BLA5 BLAB5 BLB5 BLBB5 VDDA VSS darter_bitcell
Xcell_r14_c6 WLA14 WLB14 BLA6 BLAB6 BLB6 BLBB6 VDDA VSS darter_bitcell
Xcell_r14_c7 WLA14 WLB14 BLA7 BLAB7 BLB7 BLBB7 VDDA VSS darter_bitcell
Xcell_r15_c0 WLA15 WLB15 BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_bitcell
Xcell_r15_c1 WLA15 WLB15 BLA1 BLAB1 BLB1 BLBB1 VDDA VSS darter_bitcell
Xcell_r15_c2 WLA15 WLB15 BLA2 BLAB2 BLB2 BLBB2 VDDA VSS darter_bitcell
Xcell_r15_c3 WLA15 WLB15 BLA3 BLAB3 BLB3 BLBB3 VDDA VSS darter_bitcell
Xcell_r15_c4 WLA15 WLB15 BLA4 BLAB4 BLB4 BLBB4 VDDA VSS darter_bitcell
Xcell_r15_c5 WLA15 WLB15 BLA5 BLAB5 BLB5 BLBB5 VDDA VSS darter_bitcell
Xcell_r15_c6 WLA15 WLB15 BLA6 BLAB6 BLB6 BLBB6 VDDA VSS darter_bitcell
Xcell_r15_c7 WLA15 WLB15 BLA7 BLAB7 BLB7 BLBB7 VDDA VSS darter_bitcell

* Dummy rows at the bottom and top edges, gates grounded
Xedge_bottom_c0 VSS VSS BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_replica
Xedge_bottom_c1 VSS VSS BLA1 BLAB1 BLB1 BLBB1 VDDA VSS darter_replica
Xedge_bottom_c2 VSS VSS BLA2 BLAB2 BLB2 BLBB2 VDDA VSS darter_replica
Xedge_bottom_c3 VSS VSS BLA3 BLAB3 BLB3 BLBB3 VDDA VSS darter_replica
Xedge_bottom_c4 VSS VSS BLA4 BLAB4 BLB4 BLBB4 VDDA VSS darter_replica
Xedge_bottom_c5 VSS VSS BLA5 BLAB5 BLB5 BLBB5 VDDA VSS darter_replica
Xedge_bottom_c6 VSS VSS BLA6 BLAB6 BLB6 BLBB6 VDDA VSS darter_replica
Xedge_bottom_c7 VSS VSS BLA7 BLAB7 BLB7 BLBB7 VDDA VSS darter_replica
Xedge_top_c0 VSS VSS BLA0 BLAB0 BLB0 BLBB0 VDDA VSS darter_replica
Xedge_top_c1 VSS VSS BLA1 BLAB1 BLB1 BLBB1 VDDA VSS darter_replica
Xedge_top_c2 VSS VSS BLA2 BLAB2 BLB2 BLBB2 VDDA VSS darter_replica
Xedge_top_c3 VSS VSS BLA3 BLAB3 BLB3 BLBB3 VDDA VSS darter_replica
Xedge_top_c4 VSS VSS BLA4 BLAB4 BLB4 BLBB4 VDDA VSS darter_replica
Xedge_top_c5 VSS VSS BLA5 BLAB5 BLB5 BLBB5 VDDA VSS darter_replica
Xedge_top_c6 VSS VSS BLA6 BLAB6 BLB6 BLBB6 VDDA VSS darter_replica
Xedge_top_c7 VSS VSS BLA7 BLAB7 BLB7 BLBB7 VDDA VSS darter_replica

* Replica column A, tracking rows 1, 2, dummies grounded
Xreplica_a_bottom VSS VSS TBLA RA_BLAB RA_BLB RA_BLBB VDDA VSS darter_replica
Xreplica_a_r0 VSS VSS TBLA RA_BLAB RA_BLB RA_BLBB VDDA VSS darter_replica
Xreplica_a_r1 TWLA_A TWLA_B TBLA RA_BLAB RA_BLB RA_BLBB VDDA VSS darter_replica
Xreplica_a_r2 TWLA_A TWLA_B TBLA RA_BLAB RA_BLB RA_BLBB VDDA VSS darter_replica
Xreplica_a_r3 VSS VSS TBLA RA_BLAB RA_BLB RA_BLBB VDDA VSS darter_replica
Xreplica_a_r4 VSS VSS TBLA RA_BLAB RA_BLB RA_BLBB VDDA VSS darter_replica
Xreplica_a_r5 VSS VSS TBLA RA_BLAB RA_BLB RA_BLBB VDDA VSS darter_replica
Xreplica_a_r6 VSS VSS TBLA RA_BLAB RA_BLB RA_BLBB VDDA VSS darter_replica
Xreplica_a_r7 VSS VSS TBLA RA_BLAB RA_BLB RA_BLBB VDDA VSS darter_replica
Xreplica_a_r8 VSS VSS TBLA RA_BLAB RA_BLB RA_BLBB VDDA VSS darter_replica
Xreplica_a_r9 VSS VSS TBLA RA_BLAB RA_BLB RA_BLBB VDDA VSS darter_replica
Xreplica_a_r10 VSS VSS TBLA RA_BLAB RA_BLB RA_BLBB VDDA VSS darter_replica
Xreplica_a_r11 VSS VSS TBLA RA_BLAB RA_BLB RA_BLBB VDDA VSS darter_replica
Xreplica_a_r12 VSS VSS TBLA RA_BLAB RA_BLB RA_BLBB VDDA VSS darter_replica
Xreplica_a_r13 VSS VSS TBLA RA_BLAB RA_BLB RA_BLBB VDDA VSS darter_replica
Xreplica_a_r14 VSS VSS TBLA RA_BLAB RA_BLB RA_BLBB VDDA VSS darter_replica
Xreplica_a_r15 VSS VSS TBLA RA_BLAB RA_BLB RA_BLBB VDDA VSS darter_replica
Xreplica_a_top VSS VSS TBLA RA_BLAB RA_BLB RA_BLBB VDDA VSS darter_replica

* Replica column B, tracking rows 13, 14, dummies grounded
Xreplica_b_bottom VSS VSS RB_BLA RB_BLAB TBLB RB_BLBB VDDA VSS darter_replica
Xreplica_b_r0 VSS VSS RB_BLA RB_BLAB TBLB RB_BLBB VDDA VSS darter_replica
Xreplica_b_r1 VSS VSS RB_BLA RB_BLAB TBLB RB_BLBB VDDA VSS darter_replica
Xreplica_b_r2 VSS VSS RB_BLA RB_BLAB TBLB RB_BLBB VDDA VSS darter_replica
Xreplica_b_r3 VSS VSS RB_BLA RB_BLAB TBLB RB_BLBB VDDA VSS darter_replica
Xreplica_b_r4 VSS VSS RB_BLA RB_BLAB TBLB RB_BLBB VDDA VSS darter_replica
Xreplica_b_r5 VSS VSS RB_BLA RB_BLAB TBLB RB_BLBB VDDA VSS darter_replica
Xreplica_b_r6 VSS VSS RB_BLA RB_BLAB TBLB RB_BLBB VDDA VSS darter_replica
Xreplica_b_r7 VSS VSS RB_BLA RB_BLAB TBLB RB_BLBB VDDA VSS darter_replica
Xreplica_b_r8 VSS VSS RB_BLA RB_BLAB TBLB RB_BLBB VDDA VSS darter_replica
Xreplica_b_r9 VSS VSS RB_BLA RB_BLAB TBLB RB_BLBB VDDA VSS darter_replica
Xreplica_b_r10 VSS VSS RB_BLA RB_BLAB TBLB RB_BLBB VDDA VSS darter_replica
Xreplica_b_r11 VSS VSS RB_BLA RB_BLAB TBLB RB_BLBB VDDA VSS darter_replica
Xreplica_b_r12 VSS VSS RB_BLA RB_BLAB TBLB RB_BLBB VDDA VSS darter_replica
Xreplica_b_r13 TWLB_A TWLB_B RB_BLA RB_BLAB TBLB RB_BLBB VDDA VSS darter_replica
Xreplica_b_r14 TWLB_A TWLB_B RB_BLA RB_BLAB TBLB RB_BLBB VDDA VSS darter_replica
Xreplica_b_r15 VSS VSS RB_BLA RB_BLAB TBLB RB_BLBB VDDA VSS darter_replica
Xreplica_b_top VSS VSS RB_BLA RB_BLAB TBLB RB_BLBB VDDA VSS darter_replica

.ends darter_array
