// Darter-Bank testbench pins and model

  reg        clk_a = 1'b0, cen_a = 1'b1, wen_a = 1'b1;
  reg        clk_b = 1'b0, cen_b = 1'b1, wen_b = 1'b1;
  reg  [3:0] address_a = 4'h0, address_b = 4'h0;
  reg  [7:0] data_a = 8'h00, data_b = 8'h00;
  reg        track_same = 1'b0;
  wire [7:0] q_a, q_b;

  darter_bank dut (
    .CLKA(clk_a), .CENA(cen_a), .WENA(wen_a), .AA(address_a), .DA(data_a), .QA(q_a),
    .CLKB(clk_b), .CENB(cen_b), .WENB(wen_b), .AB(address_b), .DB(data_b), .QB(q_b),
    .TRACK_SAME(track_same)
  );
