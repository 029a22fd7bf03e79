// Darter-Bank logic testbench

`timescale 1ns/1fs

module logic_bench;

  localparam real SETUP_NS = 1.0;
  localparam integer IDLE = 0, READ = 1, WRITE = 2;
  localparam integer RANDOM = 0, DIRECTED = 1, SWEEP = 2;

  `include "darter_bank_pins.svh"

  integer failures = 0;
  integer read_failures = 0;
  integer row_failures = 0;
  integer seed = 20261221;
  integer mode = SWEEP;
  integer same_row_percent = 30;
  reg     rows_on = 1'b1;

  // expected array contents
  reg [7:0] shadow [0:15];

  // Each port's access in its running cycle (slot 0) and the one set up for its next edge (slot 1)
  reg       slot_access [0:1][0:1];
  reg       slot_write [0:1][0:1];
  reg [3:0] slot_address [0:1][0:1];
  real      slot_start [0:1][0:1];
  real      slot_end [0:1][0:1];
  reg [7:0] slot_data [0:1][0:1];
  reg       slot_expect_x [0:1][0:1];
  reg       slot_spoils [0:1][0:1];

  // read check of each port, made at its next edge
  reg [7:0] q_expected [0:1];
  reg       q_known [0:1];

  // address register of each port, kept from the pins
  reg [3:0] registered_address [0:1];
  integer   accesses [0:1];
  integer   ready_count [0:1];
  integer   port, row;

  // directed sequence, one entry per edge
  integer   directed_op [0:1][0:31];
  reg [3:0] directed_address [0:1][0:31];
  reg [7:0] directed_data [0:1][0:31];
  reg       directed_expect_x [0:1][0:31];
  reg       directed_spoils [0:1][0:31];

  initial begin
    for (port = 0; port < 2; port = port + 1) begin
      slot_access[port][0] = 1'b0;
      slot_access[port][1] = 1'b0;
      slot_end[port][0] = 0.0;
      slot_end[port][1] = 0.0;
      q_known[port] = 1'b0;
      q_expected[port] = 8'hxx;
      registered_address[port] = 4'hx;
      accesses[port] = 0;
      ready_count[port] = 0;
    end
    for (row = 0; row < 16; row = row + 1)
      shadow[row] = 8'hxx;
  end

  function [7:0] port_name(input integer index);
    port_name = index == 0 ? "A" : "B";
  endfunction

  task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= 20) $display("logic_bench: FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // drive one port's pins
  task automatic set_pins(input integer own, input integer op, input [3:0] address, input [7:0] data);
    if (own == 0) begin
      cen_a = op == IDLE;
      wen_a = op != WRITE;
      address_a = address;
      data_a = data;
    end else begin
      cen_b = op == IDLE;
      wen_b = op != WRITE;
      address_b = address;
      data_b = data;
    end
  endtask

  // True when an access of the other port that is known so far shares the word and overlaps the cycle
  function automatic logic conflicts(input integer own, input real start, input real stop,
                                     input logic write, input [3:0] address);
    integer other, slot;
    other = 1 - own;
    conflicts = 1'b0;
    for (slot = 0; slot < 2; slot = slot + 1)
      if (slot_access[other][slot] && slot_address[other][slot] == address
          && (write || slot_write[other][slot])
          && slot_start[other][slot] < stop && start < slot_end[other][slot])
        conflicts = 1'b1;
  endfunction

  // Choose the next access of a port in random traffic. A read takes the other port's row with the
  // given chance, so that same-row reads occur, and no access may collide with the other port. A cycle
  // runs to the port's next edge, or to the model's longest cycle after its edge where the clock stops.
  task automatic choose_random(input integer own, input real start, input real stop, output integer op,
                               output [3:0] address, output [7:0] data);
    integer draw, attempt, other;
    other = 1 - own;
    draw = $unsigned($random(seed)) % 100;
    op = draw < 10 ? IDLE : draw < 40 ? WRITE : READ;
    data = $unsigned($random(seed));
    address = $unsigned($random(seed));
    if (op == READ && ($unsigned($random(seed)) % 100) < same_row_percent) begin
      if (slot_access[other][1] && !slot_write[other][1]) address = slot_address[other][1];
      else if (slot_access[other][0] && !slot_write[other][0]) address = slot_address[other][0];
    end
    attempt = 0;
    while (op != IDLE && conflicts(own, start, stop, op == WRITE, address)) begin
      address = address + 1;
      attempt = attempt + 1;
      if (attempt == 16) op = IDLE;
    end
  endtask

  // Run one port's clock for a number of cycles, setting up each access before its edge
  task automatic run_port(input integer own, input real first_edge, input real period, input integer cycles);
    integer k, op;
    reg [3:0] address;
    reg [7:0] data;
    real edge_time, cycle_end;
    for (k = 0; k < cycles; k = k + 1) begin
      edge_time = first_edge + k * period;
      cycle_end = edge_time + (k == cycles - 1 || period > dut.CYCLE_MAX_NS ? dut.CYCLE_MAX_NS : period);
      #(edge_time - SETUP_NS - $realtime);

      // set up the access
      slot_expect_x[own][1] = 1'b0;
      slot_spoils[own][1] = 1'b0;
      if (mode == RANDOM) begin
        choose_random(own, edge_time, cycle_end, op, address, data);
      end else if (mode == SWEEP) begin
        op = IDLE;
        address = 0;
        if (own == 0 && k >= 2 && k < 18) begin op = WRITE; address = k - 2; end
        if (own == 1 && k >= 3 && k < 19) begin op = READ; address = k - 3; end
        if (own == 1 && k >= 20 && k < 36) begin op = WRITE; address = k - 20; end
        if (own == 0 && k >= 22 && k < 38) begin op = READ; address = k - 22; end
        data = $unsigned($random(seed));
      end else begin
        op = directed_op[own][k];
        address = directed_address[own][k];
        data = directed_data[own][k];
        slot_expect_x[own][1] = directed_expect_x[own][k];
        slot_spoils[own][1] = directed_spoils[own][k];
      end
      slot_access[own][1] = op != IDLE;
      slot_write[own][1] = op == WRITE;
      slot_address[own][1] = address;
      slot_data[own][1] = data;
      slot_start[own][1] = edge_time;
      slot_end[own][1] = cycle_end;
      set_pins(own, op, address, data);

      #(edge_time - $realtime);
      clock_edge(own);
      if (own == 0) clk_a = 1'b1; else clk_b = 1'b1;
      #(period / 2);
      if (own == 0) clk_a = 1'b0; else clk_b = 1'b0;
      check_idle(own);
    end
  endtask

  // Check the last read's Q, then start the new cycle in the scoreboard
  task automatic clock_edge(input integer own);
    reg [7:0] q;
    q = own == 0 ? q_a : q_b;
    if (q_known[own] && q !== q_expected[own]) begin
      read_failures = read_failures + 1;
      fail($sformatf("port %s Q is %h, expected %h", port_name(own), q, q_expected[own]));
    end

    slot_access[own][0] = slot_access[own][1];
    slot_write[own][0] = slot_write[own][1];
    slot_address[own][0] = slot_address[own][1];
    slot_start[own][0] = slot_start[own][1];
    slot_end[own][0] = slot_end[own][1];
    slot_access[own][1] = 1'b0;
    if (!slot_access[own][0]) return;

    accesses[own] = accesses[own] + 1;
    registered_address[own] = slot_address[own][0];
    if (slot_write[own][0]) begin
      shadow[slot_address[own][0]] = slot_spoils[own][1] ? 8'hxx : slot_data[own][1];
    end else begin
      q_expected[own] = slot_expect_x[own][1] ? 8'hxx : shadow[slot_address[own][0]];
      q_known[own] = 1'b1;
    end
  endtask

  // Between accesses no row may be selected
  task automatic check_idle(input integer own);
    reg busy;
    reg [15:0] selects;
    busy = own == 0 ? dut.busy_a : dut.busy_b;
    selects = own == 0 ? dut.rs_a : dut.rs_b;
    if (busy !== 1'b0 || selects !== 16'h0000)
      fail($sformatf("port %s is busy (%b) or selects rows %h half a cycle after its edge",
                     port_name(own), busy, selects));
  endtask

  // Check the row selects against a one-hot of the registered address when READY rises
  task automatic check_rows(input integer own);
    reg [15:0] selects;
    if (!rows_on) return;
    #0.01;
    selects = own == 0 ? dut.rs_a : dut.rs_b;
    ready_count[own] = ready_count[own] + 1;
    if (selects !== (16'h0001 << registered_address[own])) begin
      row_failures = row_failures + 1;
      fail($sformatf("port %s selects rows %h for address %0d", port_name(own), selects,
                     registered_address[own]));
    end
  endtask

  always @(posedge dut.ready_a) check_rows(0);
  always @(posedge dut.ready_b) check_rows(1);

  // Run both clocks for one phase
  task automatic run_phase(input real period_a, input real period_b, input real offset_b,
                           input integer cycles_a, input integer cycles_b);
    real start;
    start = $realtime + 2.0 * SETUP_NS;
    fork
      run_port(0, start, period_a, cycles_a);
      run_port(1, start + offset_b, period_b, cycles_b);
    join
  endtask

  integer same_before, k_entry;

  task automatic directed_entry(input integer own, input integer k, input integer op, input [3:0] address,
                                input [7:0] data, input logic expect_x, input logic spoils);
    directed_op[own][k] = op;
    directed_address[own][k] = address;
    directed_data[own][k] = data;
    directed_expect_x[own][k] = expect_x;
    directed_spoils[own][k] = spoils;
  endtask

  // the model's three misuse flags, by kind and port
  localparam integer COLLISION = 0, BUSY = 1, UNKNOWN = 2;
  integer flags_before [0:2][0:1];

  function automatic integer flag_count(input integer kind, input integer own);
    case (kind)
      COLLISION: flag_count = dut.collisions[own];
      BUSY: flag_count = dut.busy_edges[own];
      default: flag_count = dut.unknown_inputs[own];
    endcase
  endfunction

  function automatic string flag_name(input integer kind);
    flag_name = kind == COLLISION ? "collision" : kind == BUSY ? "busy" : "unknown-input";
  endfunction

  // Check how many flags of each kind a phase raised on each port, then take the counts afresh
  task automatic check_flags(input string phase, input integer kind, input integer expected_a,
                             input integer expected_b);
    integer k, own, found [0:1];
    for (own = 0; own < 2; own = own + 1) found[own] = flag_count(kind, own) - flags_before[kind][own];
    $display("logic_bench: %s: %s flags %0d on port A and %0d on port B", phase, flag_name(kind), found[0], found[1]);
    if (found[0] != expected_a || found[1] != expected_b)
      fail($sformatf("%s raised %0d and %0d %s flags, expected %0d and %0d", phase, found[0], found[1],
                     flag_name(kind), expected_a, expected_b));
    for (k = 0; k < 3; k = k + 1)
      if (k != kind)
        for (own = 0; own < 2; own = own + 1)
          if (flag_count(k, own) != flags_before[k][own])
            fail($sformatf("%s raised %0d %s flags on port %s", phase, flag_count(k, own) - flags_before[k][own],
                           flag_name(k), port_name(own)));
    for (k = 0; k < 3; k = k + 1)
      for (own = 0; own < 2; own = own + 1) flags_before[k][own] = flag_count(k, own);
  endtask

  task automatic check_collisions(input string phase, input integer expected_a, input integer expected_b);
    check_flags(phase, COLLISION, expected_a, expected_b);
  endtask

  // One edge of a port at a given time, its pins set shortly before. Misuse cases drive unknown levels.
  localparam real PIN_LEAD_NS = 0.15;
  localparam real PULSE_HIGH_NS = 0.15;

  task automatic pulse(input integer own, input real at, input logic cen, input logic wen, input logic [3:0] address,
                       input logic [7:0] data);
    #(at - PIN_LEAD_NS - $realtime);
    if (own == 0) begin
      cen_a = cen; wen_a = wen; address_a = address; data_a = data;
    end else begin
      cen_b = cen; wen_b = wen; address_b = address; data_b = data;
    end
    #(PIN_LEAD_NS);
    if (own == 0) clk_a = 1'b1; else clk_b = 1'b1;
    #(PULSE_HIGH_NS);
    if (own == 0) clk_a = 1'b0; else clk_b = 1'b0;
  endtask

  task automatic write_word(input integer own, input real at, input logic [3:0] address, input logic [7:0] data);
    pulse(own, at, 1'b0, 1'b0, address, data);
  endtask

  task automatic read_word(input integer own, input real at, input logic [3:0] address);
    pulse(own, at, 1'b0, 1'b1, address, 8'h00);
  endtask

  task automatic idle_edge(input integer own, input real at);
    pulse(own, at, 1'b1, 1'b1, 4'h0, 8'h00);
  endtask

  // Q of a port some time after its last edge, against a word or unknown (8'hxx)
  task automatic expect_q(input string name, input integer own, input logic [7:0] expected);
    reg [7:0] q;
    q = own == 0 ? q_a : q_b;
    if (q !== expected) fail($sformatf("%s: port %s Q is %h, expected %h", name, port_name(own), q, expected));
  endtask

  task automatic expect_word(input string name, input integer address, input logic [7:0] expected);
    if (dut.memory[address] !== expected)
      fail($sformatf("%s: word %0d holds %h, expected %h", name, address, dut.memory[address], expected));
  endtask

  // Misuse cases on their own clock patterns. Each raises its flag and leaves its outcome unknown, and a
  // legal access beside it stays known. Each check waits until 1 ns before the next edge.
  task automatic misuse_cases();
    real t, early, open, ready_at, period_b;
    integer k;
    ready_at = dut.T_CLK_READY_NS + dut.T_READY_WL_NS;
    early = 0.5 * ready_at;
    open = ready_at + 0.1;
    period_b = 1000.0 / 77.0;

    // known words in every row that the cases use
    t = $realtime + 10.0;
    for (k = 0; k < 16; k = k + 1) write_word(0, t + 10.0 * k, k, 8'h11 * k + 8'h01);
    t = t + 170.0;
    #(t - 1.0 - $realtime);
    for (k = 0; k < 3; k = k + 1) check_flags("known words", k, 0, 0);

    // Port A reads, then is clocked for a write before its wordline opens: Q and the word it may write
    // are lost, and the word it read stays
    $display("logic_bench: edge while busy, port A");
    read_word(0, t, 3);
    write_word(0, t + early, 8, 8'hE1);
    t = t + 10.0;
    #(t - 1.0 - $realtime);
    check_flags("port A clocked while busy", BUSY, 1, 0);
    expect_q("port A clocked while busy", 0, 8'hxx);
    expect_word("port A clocked while busy", 8, 8'hxx);
    expect_word("port A clocked while busy", 3, 8'h34);
    read_word(0, t, 3);
    t = t + 10.0;
    #(t - 1.0 - $realtime);
    expect_q("port A after the busy case", 0, 8'h34);

    // Port B writes, then is clocked for a read while its wordline is open: the word being written and Q
    // are lost
    $display("logic_bench: edge while busy, port B");
    write_word(1, t, 6, 8'h5A);
    read_word(1, t + open, 7);
    t = t + 10.0;
    #(t - 1.0 - $realtime);
    check_flags("port B clocked while busy", BUSY, 0, 1);
    expect_q("port B clocked while busy", 1, 8'hxx);
    expect_word("port B clocked while busy", 6, 8'hxx);
    expect_word("port B clocked while busy", 7, 8'h78);

    // unknown CEN with a read, then with a write
    $display("logic_bench: unknown CEN, WEN and address");
    read_word(0, t, 2);
    t = t + 10.0;
    #(t - 1.0 - $realtime);
    expect_q("read before unknown CEN", 0, 8'h23);
    pulse(0, t, 1'bx, 1'b1, 4'd2, 8'h00);
    t = t + 10.0;
    #(t - 1.0 - $realtime);
    check_flags("unknown CEN with a read", UNKNOWN, 1, 0);
    expect_q("unknown CEN with a read", 0, 8'hxx);
    pulse(0, t, 1'bx, 1'b0, 4'd9, 8'h9C);
    t = t + 10.0;
    #(t - 1.0 - $realtime);
    check_flags("unknown CEN with a write", UNKNOWN, 1, 0);
    expect_word("unknown CEN with a write", 9, 8'hxx);
    expect_word("unknown CEN with a write", 5, 8'h56);

    // unknown WEN: a read or a write of word 10
    read_word(1, t, 2);
    t = t + 10.0;
    #(t - 1.0 - $realtime);
    expect_q("read before unknown WEN", 1, 8'h23);
    pulse(1, t, 1'b0, 1'bx, 4'd10, 8'hA5);
    t = t + 10.0;
    #(t - 1.0 - $realtime);
    check_flags("unknown WEN", UNKNOWN, 0, 1);
    expect_q("unknown WEN", 1, 8'hxx);
    expect_word("unknown WEN", 10, 8'hxx);

    // an unknown address bit: a write may hit words 12 and 14, and a read gives an unknown Q
    pulse(0, t, 1'b0, 1'b0, 4'b11x0, 8'h3E);
    t = t + 10.0;
    #(t - 1.0 - $realtime);
    check_flags("unknown address on a write", UNKNOWN, 1, 0);
    expect_word("unknown address on a write", 12, 8'hxx);
    expect_word("unknown address on a write", 14, 8'hxx);
    expect_word("unknown address on a write", 13, 8'hDE);
    read_word(1, t, 2);
    t = t + 10.0;
    #(t - 1.0 - $realtime);
    pulse(1, t, 1'b0, 1'b1, 4'b0x01, 8'h00);
    t = t + 10.0;
    #(t - 1.0 - $realtime);
    check_flags("unknown address on a read", UNKNOWN, 0, 1);
    expect_q("unknown address on a read", 1, 8'hxx);

    // Port B reads word 1 and its clock stops. Port A writes word 1 50 ns later, inside B's longest cycle,
    // and word 0 once that cycle is over.
    $display("logic_bench: write against a stopped clock");
    read_word(1, t, 1);
    t = t + 50.0;
    #(t - 1.0 - $realtime);
    expect_q("read before the stopped clock", 1, 8'h12);
    write_word(0, t, 1, 8'hC7);
    t = t + 10.0;
    #(t - 1.0 - $realtime);
    check_flags("write against a stopped clock", COLLISION, 1, 0);
    expect_q("write against a stopped clock", 1, 8'hxx);
    expect_word("write against a stopped clock", 1, 8'hxx);
    read_word(1, t, 0);
    t = t + dut.CYCLE_MAX_NS + 10.0;
    #(t - 1.0 - $realtime);
    write_word(0, t, 0, 8'h4B);
    t = t + 10.0;
    #(t - 1.0 - $realtime);
    check_flags("write after the longest cycle", COLLISION, 0, 0);
    expect_q("write after the longest cycle", 1, 8'h01);
    expect_word("write after the longest cycle", 0, 8'h4B);

    // Port B runs at 77 MHz, reads word 4, and takes its next edge 20 ns later. Port A writes word 4
    // 15 ns after that read.
    $display("logic_bench: write 15 ns after a read whose next edge comes 20 ns after it");
    for (k = 0; k < 6; k = k + 1) idle_edge(1, t + period_b * k);
    t = t + period_b * 6;
    #(t - 1.0 - $realtime);
    fork
      begin
        read_word(1, t, 4);
        idle_edge(1, t + 20.0);
      end
      write_word(0, t + 15.0, 4, 8'h0F);
    join
    t = t + 30.0;
    #(t - 1.0 - $realtime);
    check_flags("write 15 ns into a 20 ns cycle", COLLISION, 1, 0);
    expect_q("write 15 ns into a 20 ns cycle", 1, 8'hxx);
    expect_word("write 15 ns into a 20 ns cycle", 4, 8'hxx);
  endtask

  initial begin
    if ($value$plusargs("seed=%d", seed)) $display("logic_bench: seed %0d", seed);
    for (k_entry = 0; k_entry < 3; k_entry = k_entry + 1) begin
      flags_before[k_entry][0] = 0;
      flags_before[k_entry][1] = 0;
    end

    // write every word through one port and read it through the other, then the reverse
    mode = SWEEP;
    $display("logic_bench: address sweep on both ports");
    run_phase(10.0, 10.0, 5.0, 40, 40);
    check_collisions("address sweep", 0, 0);

    // random traffic at several clock ratios
    mode = RANDOM;
    $display("logic_bench: random traffic at 100 and 77 MHz");
    run_phase(10.0, 12.987, 0.26, 3000, 2310);
    check_collisions("100 and 77 MHz", 0, 0);
    $display("logic_bench: random traffic at 100 MHz on both ports, 3.1 ns apart");
    run_phase(10.0, 10.0, 3.1, 1000, 1000);
    check_collisions("100 MHz, 3.1 ns apart", 0, 0);
    $display("logic_bench: random traffic at 100 MHz on both ports, 0.1 ns apart, mostly same-row reads");
    same_row_percent = 80;
    same_before = dut.reads_same[0] + dut.reads_same[1];
    run_phase(10.0, 10.0, 0.1, 1000, 1000);
    check_collisions("100 MHz, 0.1 ns apart", 0, 0);
    $display("logic_bench: %0d same-row reads", dut.reads_same[0] + dut.reads_same[1] - same_before);
    if (dut.reads_same[0] + dut.reads_same[1] == same_before) fail("no read was timed as same-row");
    same_row_percent = 30;
    $display("logic_bench: random traffic at 100 and 33 MHz");
    run_phase(10.0, 30.3, 1.7, 3000, 990);
    check_collisions("100 and 33 MHz", 0, 0);
    $display("logic_bench: random traffic at 77 and 100 MHz");
    run_phase(12.987, 10.0, 4.4, 1000, 1298);
    check_collisions("77 and 100 MHz", 0, 0);

    // Collide in both port orders with wordlines that never overlap. Port B's edges trail port A's by
    // 4 ns, so each access falls inside the other port's running cycle. A collision spoils the read and
    // the written word alike.
    for (k_entry = 0; k_entry < 32; k_entry = k_entry + 1) begin
      directed_entry(0, k_entry, IDLE, 0, 0, 0, 0);
      directed_entry(1, k_entry, IDLE, 0, 0, 0, 0);
    end
    directed_entry(0, 2, WRITE, 5, 8'h3C, 0, 1);
    directed_entry(1, 2, READ, 5, 0, 1, 0);
    directed_entry(0, 4, READ, 5, 0, 1, 0);
    directed_entry(1, 4, WRITE, 5, 8'hD1, 0, 1);
    directed_entry(1, 6, WRITE, 9, 8'h96, 0, 1);
    directed_entry(0, 7, READ, 9, 0, 1, 0);
    directed_entry(1, 9, READ, 9, 0, 1, 0);
    directed_entry(0, 10, WRITE, 9, 8'h69, 0, 1);
    directed_entry(0, 12, WRITE, 7, 8'h11, 0, 1);
    directed_entry(1, 12, WRITE, 7, 8'h22, 0, 1);
    directed_entry(0, 14, READ, 7, 0, 0, 0);

    // the same word in cycles that do not overlap
    directed_entry(0, 15, WRITE, 11, 8'h5A, 0, 0);
    directed_entry(1, 16, READ, 11, 0, 0, 0);
    directed_entry(1, 17, WRITE, 13, 8'hC3, 0, 0);
    directed_entry(0, 19, READ, 13, 0, 0, 0);

    // restore the spoilt words
    directed_entry(0, 21, WRITE, 5, 8'hE7, 0, 0);
    directed_entry(0, 22, WRITE, 7, 8'h18, 0, 0);
    directed_entry(0, 23, WRITE, 9, 8'hF0, 0, 0);
    directed_entry(1, 25, READ, 5, 0, 0, 0);
    directed_entry(1, 26, READ, 7, 0, 0, 0);
    directed_entry(1, 27, READ, 9, 0, 0, 0);
    mode = DIRECTED;
    $display("logic_bench: collisions in both port orders");
    run_phase(10.0, 10.0, 4.0, 32, 32);
    check_collisions("directed collisions", 3, 3);

    // every access must have raised READY once
    for (port = 0; port < 2; port = port + 1)
      if (ready_count[port] != accesses[port])
        fail($sformatf("port %s raised READY %0d times for %0d accesses", port_name(port), ready_count[port],
                       accesses[port]));
    $display("logic_bench: %0d and %0d accesses, %0d and %0d reads timed as same-row", accesses[0], accesses[1],
             dut.reads_same[0], dut.reads_same[1]);

    // misuse on irregular clocks, with the row check off because unknown addresses select no one row
    rows_on = 1'b0;
    misuse_cases();
    $display("logic_bench: %0d wrong reads, %0d wrong row selects, %0d other failures", read_failures,
             row_failures, failures - read_failures - row_failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
