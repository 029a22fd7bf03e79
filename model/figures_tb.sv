// Darter-Bank model figures

`timescale 1ns/1fs

module figures_tb;

  `include "darter_bank_pins.svh"

  localparam real PERIOD_NS = 10.0;

  // time of each bit's last change on port A
  real    change_ns [0:7];
  reg [7:0] q_previous = 8'hxx;
  integer bit_index;

  always @(q_a) begin
    for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1)
      if (q_a[bit_index] !== q_previous[bit_index]) change_ns[bit_index] = $realtime;
    q_previous = q_a;
  end

  // Apply one access on each port and clock both at the same instant. An operation is "idle", "read"
  // or "write"; a port given "idle" gets an edge with CEN high.
  task automatic cycle(input string op_a, input [3:0] row_a, input [7:0] value_a,
                       input string op_b, input [3:0] row_b, input [7:0] value_b);
    cen_a = op_a == "idle";
    wen_a = op_a != "write";
    address_a = row_a;
    data_a = value_a;
    cen_b = op_b == "idle";
    wen_b = op_b != "write";
    address_b = row_b;
    data_b = value_b;
    #(PERIOD_NS / 2);
    clk_a = 1'b1;
    clk_b = 1'b1;
    #(PERIOD_NS / 2);
    clk_a = 1'b0;
    clk_b = 1'b0;
  endtask

  // slowest bit's Q change after the edge, in ns
  function automatic real clock_to_q(input real edge_time);
    integer i;
    real slowest;
    slowest = -1.0;
    for (i = 0; i < 8; i = i + 1)
      if (change_ns[i] - edge_time > slowest) slowest = change_ns[i] - edge_time;
    clock_to_q = slowest;
  endfunction

  real edge_time, diff_q, same_q, forced_q;
  real diff_energy, same_energy, forced_energy, diff_bitline, forced_bitline;
  real busy_write, busy_diff, busy_same, busy_longest;

  initial begin
    // start up, then write 55 and AA into rows 3 and 12 through port A
    cycle("idle", 0, 0, "idle", 0, 0);
    cycle("write", 3, 8'h55, "idle", 0, 0);
    cycle("write", 12, 8'hAA, "idle", 0, 0);
    busy_write = dut.last_busy_ns[0];
    cycle("read", 3, 0, "idle", 0, 0);
    if (q_a !== 8'h55) $fatal(1, "figures: port A read %h from row 3, not 55", q_a);

    // read a different row with port B idle
    edge_time = $realtime + PERIOD_NS / 2;
    cycle("read", 12, 0, "idle", 0, 0);
    if (q_a !== 8'hAA) $fatal(1, "figures: port A read %h from row 12, not AA", q_a);
    diff_q = clock_to_q(edge_time);
    diff_energy = dut.last_energy_pj[0];
    diff_bitline = dut.last_bitline_pj[0];
    busy_diff = dut.last_busy_ns[0];
    if (dut.last_same[0]) $fatal(1, "figures: the different-row read was timed as same-row");
    $display("clk_to_q_diff_ns = %0.4f", diff_q);
    $display("energy_read_diff_pj = %0.4f", diff_energy);
    $display("bitline_read_diff_pj = %0.5f", diff_bitline);
    $display("split_diff_mv = %0.2f", dut.last_split_mv[0]);
    $display("wl_pulse_diff_ns = %0.4f", dut.last_wl_pulse_ns[0]);

    // read one row on both ports with both edges together
    edge_time = $realtime + PERIOD_NS / 2;
    cycle("read", 3, 0, "read", 3, 0);
    if (q_a !== 8'h55 || q_b !== 8'h55) $fatal(1, "figures: same-row read gave %h and %h, not 55", q_a, q_b);
    same_q = clock_to_q(edge_time);
    same_energy = dut.last_energy_pj[0];
    busy_same = dut.last_busy_ns[0];
    if (!dut.last_same[0]) $fatal(1, "figures: the same-row read was timed as different-row");
    $display("clk_to_q_same_ns = %0.4f", same_q);
    $display("energy_read_same_pj = %0.4f", same_energy);
    $display("bitline_read_same_pj = %0.5f", dut.last_bitline_pj[0]);
    $display("split_same_mv = %0.2f", dut.last_split_mv[0]);
    $display("wl_pulse_same_ns = %0.4f", dut.last_wl_pulse_ns[0]);

    // read a different row again with TRACK_SAME forcing the same-row tracking
    track_same = 1'b1;
    edge_time = $realtime + PERIOD_NS / 2;
    cycle("read", 12, 0, "idle", 0, 0);
    if (q_a !== 8'hAA) $fatal(1, "figures: forced read gave %h from row 12, not AA", q_a);
    forced_q = clock_to_q(edge_time);
    forced_energy = dut.last_energy_pj[0];
    forced_bitline = dut.last_bitline_pj[0];
    track_same = 1'b0;
    $display("clk_to_q_forced_ns = %0.4f", forced_q);
    $display("energy_read_forced_pj = %0.4f", forced_energy);
    $display("bitline_read_forced_pj = %0.5f", forced_bitline);
    $display("split_forced_mv = %0.2f", dut.last_split_mv[0]);
    $display("wl_pulse_forced_ns = %0.4f", dut.last_wl_pulse_ns[0]);
    $display("precharge_saving_pct = %0.3f", 100.0 * (forced_bitline - diff_bitline) / forced_bitline);

    // busy time from the edge to the end of the busy register's clear, and the model's bound on it
    busy_longest = busy_write > busy_diff ? busy_write : busy_diff;
    if (busy_same > busy_longest) busy_longest = busy_same;
    if (dut.last_busy_ns[0] > busy_longest) busy_longest = dut.last_busy_ns[0];
    if (busy_longest > dut.BUSY_MAX_NS + 1.0e-6) $fatal(1, "figures: a busy time of %0.4f ns exceeds the bound %0.4f ns", busy_longest, dut.BUSY_MAX_NS);
    $display("busy_write_ns = %0.4f", busy_write);
    $display("busy_read_diff_ns = %0.4f", busy_diff);
    $display("busy_read_same_ns = %0.4f", busy_same);
    $display("busy_ns = %0.4f", busy_longest);
    $display("busy_bound_ns = %0.4f", dut.BUSY_MAX_NS);
    $display("figures: parameters of corner %s", `DARTER_CORNER);
    $finish;
  end

endmodule
