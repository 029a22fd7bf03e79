* tiny, from tiny.sv by sv2spice.tcl
.subckt tiny EN SEL0 SEL1 HIT0 HIT1 VDD VSS
Xtie one VDD VSS sg13g2_tiehi
Xinv0 sel_n0 SEL0 VDD VSS sg13g2_inv_1
Xinv1 sel_n1 SEL1 VDD VSS sg13g2_inv_1
Xhit0 HIT1 sel_n0 sel_n1 VDD VSS sg13g2_nor2_1
Xhit1 HIT0 EN one VDD VSS sg13g2_nand2_1
Xhold HIT0 sel_n0 EN SEL0 one VDD VSS sg13g2_dfrbp_1
.ends tiny
