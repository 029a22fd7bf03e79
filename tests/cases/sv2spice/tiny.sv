// Two-bit select for the converter tests

module tiny (
  input  wire       EN,
  input  wire [1:0] SEL,
  output wire [1:0] HIT
);

  wire [1:0] sel_n;
  wire       one;

  /* inverted selects */
  sg13g2_tiehi tie (.L_HI(one));
  sg13g2_inv_1 inv0 (.A(SEL[0]), .Y(sel_n[0]));
  sg13g2_inv_1 inv1 (.Y(sel_n[1]), .A(SEL[1]));

  // gated hits
  sg13g2_nor2_1 hit0 (.A(sel_n[0]), .B(sel_n[1]),
                      .Y(HIT[1]));
  sg13g2_nand2_1 hit1 (.A(EN), .B(one), .Y(HIT[0]));
  sg13g2_dfrbp_1 hold (.CLK(EN), .D(SEL[0]), .RESET_B(one), .Q(HIT[0]), .Q_N(sel_n[0]));

endmodule
