// Darter-Bank reset test

`timescale 1ns/1fs

module logic_reset;

  localparam real PERIOD_A_NS = 10.0;
  localparam real PERIOD_B_NS = 12.987;
  localparam real SAMPLE_NS = 0.25;
  localparam integer RANDOM_CYCLES = 400;

  `include "darter_bank_pins.svh"

  // port B starts on another word
  initial address_b = 4'h1;

  integer unknown_outputs = 0;
  integer samples = 0;
  integer seed = 7;
  real    first_edge [0:1];
  real    sequence_end [0:1];

  initial begin
    first_edge[0] = -1.0;
    first_edge[1] = -1.0;
    sequence_end[0] = -1.0;
    sequence_end[1] = -1.0;
  end

  // Count every unknown or undriven bit of a group
  task automatic check_known(input string name, input [63:0] value, input integer width);
    integer i, bad;
    bad = 0;
    for (i = 0; i < width; i = i + 1)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) bad = bad + 1;
    if (bad > 0) begin
      if (unknown_outputs < 20) $display("logic_reset: %0.3f ns: %s has %0d unknown bits", $realtime, name, bad);
      unknown_outputs = unknown_outputs + bad;
    end
  endtask

  // Sample the front ends from each port's first edge, and every output once its sequence has ended
  always begin
    #(SAMPLE_NS);
    samples = samples + 1;
    if (first_edge[0] >= 0.0 && $realtime > first_edge[0]) begin
      check_known("port A row selects", dut.rs_a, 16);
      check_known("port A BUSY", dut.busy_a, 1);
      check_known("port A READY", dut.ready_a, 1);
    end
    if (first_edge[1] >= 0.0 && $realtime > first_edge[1]) begin
      check_known("port B row selects", dut.rs_b, 16);
      check_known("port B BUSY", dut.busy_b, 1);
      check_known("port B READY", dut.ready_b, 1);
    end
    if (sequence_end[0] >= 0.0 && sequence_end[1] >= 0.0) begin
      check_known("port A data", dut.dq_a, 8);
      check_known("port A write enable", dut.we_a, 1);
      check_known("QA", q_a, 8);
      check_known("port B data", dut.dq_b, 8);
      check_known("port B write enable", dut.we_b, 1);
      check_known("QB", q_b, 8);
    end
  end

  // Port A uses the even words and port B the odd ones, and each reads only words that it has written,
  // so the traffic is legal and no read returns a word that was never written.
  task automatic run_port(input integer own, input real period, input real offset);
    integer k, op;
    reg [15:0] written;
    reg [3:0] address;
    reg [7:0] data;
    written = 16'h0000;
    #(offset);
    for (k = 0; k < RANDOM_CYCLES + 3; k = k + 1) begin
      // pick the access: idle, then a write and a read, then random traffic
      if (k == 0) op = 0;
      else if (k == 1) op = 2;
      else if (k == 2) op = 1;
      else op = $unsigned($random(seed)) % 3;
      address = 2 * ($unsigned($random(seed)) % 8) + own;
      if (k <= 2) address = own;
      if (op == 1 && !written[address]) op = 2;
      data = $unsigned($random(seed));
      if (op == 2) written[address] = 1'b1;

      // drive the pins a quarter period ahead of the edge
      if (own == 0) begin
        cen_a = op == 0; wen_a = op != 2; address_a = address; data_a = data;
      end else begin
        cen_b = op == 0; wen_b = op != 2; address_b = address; data_b = data;
      end
      #(period / 4);
      if (k == 0) first_edge[own] = $realtime;
      if (k == 3) sequence_end[own] = $realtime;
      if (own == 0) clk_a = 1'b1; else clk_b = 1'b1;
      #(period / 2);
      if (own == 0) clk_a = 1'b0; else clk_b = 1'b0;
      #(period / 4);
    end
  endtask

  initial begin
    $display("logic_reset: start-up sequence, then %0d random cycles a port", RANDOM_CYCLES);
    fork
      run_port(0, PERIOD_A_NS, 0.0);
      run_port(1, PERIOD_B_NS, 0.26);
    join
    #(2 * PERIOD_B_NS);
    $display("logic_reset: %0d samples", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
