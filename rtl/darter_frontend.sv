// Darter-Bank port front end

module darter_frontend (
  input  wire        CLK,
  input  wire        CEN,
  input  wire        WEN,
  input  wire [3:0]  A,
  input  wire [7:0]  D,
  input  wire        DONE_N,
  output wire [15:0] RS,
  output wire [7:0]  DQ,
  output wire        WE,
  output wire        BUSY,
  output wire        READY
);

  wire       one, zero, cen_n, clk_gated, clk_buf, busy_delayed, busy_clk, busy_n;
  wire       write_go, data_clk;
  wire [3:0] a_q, a_qn;
  wire       wen_q;
  wire [3:0] pre_low, pre_high;
  wire       dummy_pre, dummy_rs;
  wire [3:0] load_y;

  // tie cells
  sg13g2_tiehi tie_one  (.L_HI(one));
  sg13g2_tielo tie_zero (.L_LO(zero));

  // Gate the register clock with CEN, so an idle port's registers hold still
  sg13g2_inv_1   cen_inv  (.A(CEN), .Y(cen_n));
  sg13g2_lgcp_1  clk_gate (.CLK(CLK), .GATE(cen_n), .GCLK(clk_gated));
  sg13g2_buf_4   clk_drv  (.A(clk_gated), .X(clk_buf));

  // Clock the busy register on every edge, so an idle edge clears a register that powered up set or
  // unknown. Two small buffers bring BUSY within a few tens of picoseconds of the address outputs for less
  // charge than a second lgcp. READY's dummy path starts at BUSY, so this path must track the gated one.
  sg13g2_buf_1   busy_delay (.A(CLK), .X(busy_delayed));
  sg13g2_buf_1   busy_drv   (.A(busy_delayed), .X(busy_clk));

  // address registers
  sg13g2_dfrbp_1 a_reg0 (.CLK(clk_buf), .D(A[0]), .RESET_B(one), .Q(a_q[0]), .Q_N(a_qn[0]));
  sg13g2_dfrbp_1 a_reg1 (.CLK(clk_buf), .D(A[1]), .RESET_B(one), .Q(a_q[1]), .Q_N(a_qn[1]));
  sg13g2_dfrbp_1 a_reg2 (.CLK(clk_buf), .D(A[2]), .RESET_B(one), .Q(a_q[2]), .Q_N(a_qn[2]));
  sg13g2_dfrbp_1 a_reg3 (.CLK(clk_buf), .D(A[3]), .RESET_B(one), .Q(a_q[3]), .Q_N(a_qn[3]));

  // Clock the data registers on writes only. A read leaves them as they are, and the write driver looks
  // at them only while WREN is high.
  sg13g2_nor2_1  write_sel (.A(CEN), .B(WEN), .Y(write_go));
  sg13g2_lgcp_1  data_gate (.CLK(CLK), .GATE(write_go), .GCLK(data_clk));

  // data and write-enable registers; the data needs no Q_N
  sg13g2_dfrbpq_1 d_reg0 (.CLK(data_clk), .D(D[0]), .RESET_B(one), .Q(DQ[0]));
  sg13g2_dfrbpq_1 d_reg1 (.CLK(data_clk), .D(D[1]), .RESET_B(one), .Q(DQ[1]));
  sg13g2_dfrbpq_1 d_reg2 (.CLK(data_clk), .D(D[2]), .RESET_B(one), .Q(DQ[2]));
  sg13g2_dfrbpq_1 d_reg3 (.CLK(data_clk), .D(D[3]), .RESET_B(one), .Q(DQ[3]));
  sg13g2_dfrbpq_1 d_reg4 (.CLK(data_clk), .D(D[4]), .RESET_B(one), .Q(DQ[4]));
  sg13g2_dfrbpq_1 d_reg5 (.CLK(data_clk), .D(D[5]), .RESET_B(one), .Q(DQ[5]));
  sg13g2_dfrbpq_1 d_reg6 (.CLK(data_clk), .D(D[6]), .RESET_B(one), .Q(DQ[6]));
  sg13g2_dfrbpq_1 d_reg7 (.CLK(data_clk), .D(D[7]), .RESET_B(one), .Q(DQ[7]));
  sg13g2_dfrbp_1  wen_reg (.CLK(clk_buf), .D(WEN), .RESET_B(one), .Q(wen_q), .Q_N(WE));

  // busy register, cleared by the controller
  sg13g2_dfrbp_1 busy_reg (.CLK(busy_clk), .D(cen_n), .RESET_B(DONE_N), .Q(BUSY), .Q_N(busy_n));

  // Predecode A[1:0] while busy, active low. Gating this group alone holds every row select low while
  // BUSY is low, whatever the address registers hold, and keeps BUSY's load small.
  sg13g2_nand3_1 pre_low0 (.A(a_qn[1]), .B(a_qn[0]), .C(BUSY), .Y(pre_low[0]));
  sg13g2_nand3_1 pre_low1 (.A(a_qn[1]), .B(a_q[0]), .C(BUSY), .Y(pre_low[1]));
  sg13g2_nand3_1 pre_low2 (.A(a_q[1]), .B(a_qn[0]), .C(BUSY), .Y(pre_low[2]));
  sg13g2_nand3_1 pre_low3 (.A(a_q[1]), .B(a_q[0]), .C(BUSY), .Y(pre_low[3]));

  // predecode A[3:2], active low
  sg13g2_nand2_1 pre_high0 (.A(a_qn[3]), .B(a_qn[2]), .Y(pre_high[0]));
  sg13g2_nand2_1 pre_high1 (.A(a_qn[3]), .B(a_q[2]), .Y(pre_high[1]));
  sg13g2_nand2_1 pre_high2 (.A(a_q[3]), .B(a_qn[2]), .Y(pre_high[2]));
  sg13g2_nand2_1 pre_high3 (.A(a_q[3]), .B(a_q[2]), .Y(pre_high[3]));

  // row selects
  sg13g2_nor2_1 row0  (.A(pre_high[0]), .B(pre_low[0]), .Y(RS[0]));
  sg13g2_nor2_1 row1  (.A(pre_high[0]), .B(pre_low[1]), .Y(RS[1]));
  sg13g2_nor2_1 row2  (.A(pre_high[0]), .B(pre_low[2]), .Y(RS[2]));
  sg13g2_nor2_1 row3  (.A(pre_high[0]), .B(pre_low[3]), .Y(RS[3]));
  sg13g2_nor2_1 row4  (.A(pre_high[1]), .B(pre_low[0]), .Y(RS[4]));
  sg13g2_nor2_1 row5  (.A(pre_high[1]), .B(pre_low[1]), .Y(RS[5]));
  sg13g2_nor2_1 row6  (.A(pre_high[1]), .B(pre_low[2]), .Y(RS[6]));
  sg13g2_nor2_1 row7  (.A(pre_high[1]), .B(pre_low[3]), .Y(RS[7]));
  sg13g2_nor2_1 row8  (.A(pre_high[2]), .B(pre_low[0]), .Y(RS[8]));
  sg13g2_nor2_1 row9  (.A(pre_high[2]), .B(pre_low[1]), .Y(RS[9]));
  sg13g2_nor2_1 row10 (.A(pre_high[2]), .B(pre_low[2]), .Y(RS[10]));
  sg13g2_nor2_1 row11 (.A(pre_high[2]), .B(pre_low[3]), .Y(RS[11]));
  sg13g2_nor2_1 row12 (.A(pre_high[3]), .B(pre_low[0]), .Y(RS[12]));
  sg13g2_nor2_1 row13 (.A(pre_high[3]), .B(pre_low[1]), .Y(RS[13]));
  sg13g2_nor2_1 row14 (.A(pre_high[3]), .B(pre_low[2]), .Y(RS[14]));
  sg13g2_nor2_1 row15 (.A(pre_high[3]), .B(pre_low[3]), .Y(RS[15]));

  // Time READY with a copy of the decode path plus one gate. Each dummy stage carries the fanout of its
  // real counterpart, and BUSY enters the dummy NAND3 on the same input as in the predecoders, so every
  // row select has settled before READY rises.
  sg13g2_nand3_1 dummy_nand (.A(one), .B(one), .C(BUSY), .Y(dummy_pre));
  sg13g2_nor2_1  dummy_nor  (.A(dummy_pre), .B(zero), .Y(dummy_rs));
  sg13g2_nor2_1  load_pre1  (.A(dummy_pre), .B(one), .Y(load_y[0]));
  sg13g2_nor2_1  load_pre2  (.A(dummy_pre), .B(one), .Y(load_y[1]));
  sg13g2_nor2_1  load_pre3  (.A(dummy_pre), .B(one), .Y(load_y[2]));
  sg13g2_nand2_1 load_rs    (.A(dummy_rs), .B(zero), .Y(load_y[3]));
  sg13g2_buf_2   ready_buf  (.A(dummy_rs), .X(READY));

endmodule
