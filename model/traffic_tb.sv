// Darter-Bank long traffic on the model

`timescale 1ns/1fs

module traffic_tb;

  localparam real SETUP_NS = 1.0;
  localparam integer IDLE = 0, READ = 1, WRITE = 2;

  `include "darter_bank_pins.svh"

  integer cycles = 20000;
  integer steps = 5;
  integer seed = 77100;
  integer same_row_percent = 0;
  integer idle_percent = 10;
  integer write_percent = 20;
  integer leader = -1;
  integer failures = 0;
  integer reads_checked = 0;
  integer csv, step;
  string  csv_path;

  reg [7:0] shadow [0:15];

  // each port's running access (slot 0) and the one set up for its next edge (slot 1)
  reg       slot_access [0:1][0:1];
  reg       slot_write [0:1][0:1];
  reg [3:0] slot_address [0:1][0:1];
  reg [7:0] slot_data [0:1][0:1];
  real      slot_start [0:1][0:1];
  real      slot_end [0:1][0:1];
  reg [7:0] q_expected [0:1];
  reg       q_known [0:1];
  integer   port;

  initial begin
    for (port = 0; port < 2; port = port + 1) begin
      slot_access[port][0] = 1'b0;
      slot_access[port][1] = 1'b0;
      q_known[port] = 1'b0;
    end
  end

  function automatic logic conflicts(input integer own, input real start, input real stop, input logic write,
                                     input [3:0] address);
    integer other, slot;
    other = 1 - own;
    conflicts = 1'b0;
    for (slot = 0; slot < 2; slot = slot + 1)
      if (slot_access[other][slot] && slot_address[other][slot] == address
          && (write || slot_write[other][slot])
          && slot_start[other][slot] < stop && start < slot_end[other][slot])
        conflicts = 1'b1;
  endfunction

  // Run one port for a number of cycles. Reads take the other port's row with the set chance, and no
  // access collides with the other port, so every read has a known answer. A cycle runs to the port's
  // next edge, or to the model's longest cycle after the phase's last edge.
  task automatic run_port(input integer own, input real first_edge, input real period, input integer count,
                          input logic initialise);
    integer k, op, other, draw, attempt;
    reg [3:0] address;
    reg [7:0] data, q;
    real edge_time, cycle_end;
    other = 1 - own;
    for (k = 0; k < count; k = k + 1) begin
      edge_time = first_edge + k * period;
      cycle_end = edge_time + (k == count - 1 || period > dut.CYCLE_MAX_NS ? dut.CYCLE_MAX_NS : period);
      #(edge_time - SETUP_NS - $realtime);

      // a follower chooses after its leader when their edges coincide
      if (leader >= 0 && own != leader) #(0.001);

      // choose the access
      draw = $unsigned($random(seed)) % 100;
      op = draw < idle_percent ? IDLE : draw < idle_percent + write_percent ? WRITE : READ;
      address = $unsigned($random(seed));
      data = $unsigned($random(seed));
      if (op == READ && own != leader && $unsigned($random(seed)) % 100 < same_row_percent) begin
        if (slot_access[other][1] && !slot_write[other][1]) address = slot_address[other][1];
        else if (slot_access[other][0] && !slot_write[other][0]) address = slot_address[other][0];
      end
      if (initialise) begin
        op = own == 0 && k < 16 ? WRITE : IDLE;
        address = k;
      end
      attempt = 0;
      while (op != IDLE && conflicts(own, edge_time, cycle_end, op == WRITE, address)) begin
        address = address + 1;
        attempt = attempt + 1;
        if (attempt == 16) op = IDLE;
      end
      slot_access[own][1] = op != IDLE;
      slot_write[own][1] = op == WRITE;
      slot_address[own][1] = address;
      slot_data[own][1] = data;
      slot_start[own][1] = edge_time;
      slot_end[own][1] = cycle_end;
      if (own == 0) begin
        cen_a = op == IDLE; wen_a = op != WRITE; address_a = address; data_a = data;
      end else begin
        cen_b = op == IDLE; wen_b = op != WRITE; address_b = address; data_b = data;
      end

      // check the last read, then start the cycle
      #(edge_time - $realtime);
      q = own == 0 ? q_a : q_b;
      if (q_known[own]) begin
        reads_checked = reads_checked + 1;
        if (q !== q_expected[own]) begin
          failures = failures + 1;
          if (failures <= 10)
            $display("traffic: port %0d read %h at %0.3f ns, expected %h", own, q, $realtime, q_expected[own]);
        end
        q_known[own] = 1'b0;
      end
      slot_access[own][0] = slot_access[own][1];
      slot_write[own][0] = slot_write[own][1];
      slot_address[own][0] = slot_address[own][1];
      slot_start[own][0] = slot_start[own][1];
      slot_end[own][0] = slot_end[own][1];
      slot_access[own][1] = 1'b0;
      if (op == WRITE) shadow[address] = data;
      if (op == READ) begin
        q_expected[own] = shadow[address];
        q_known[own] = 1'b1;
      end
      if (own == 0) clk_a = 1'b1; else clk_b = 1'b1;
      #(period / 2);
      if (own == 0) clk_a = 1'b0; else clk_b = 1'b0;
    end
  endtask

  // read counts and energies of both ports together
  function automatic real total_read_energy();
    total_read_energy = dut.energy_read_diff_pj[0] + dut.energy_read_diff_pj[1]
                        + dut.energy_read_same_pj[0] + dut.energy_read_same_pj[1];
  endfunction

  function automatic real total_bitline_energy();
    total_bitline_energy = dut.bitline_read_diff_pj[0] + dut.bitline_read_diff_pj[1]
                           + dut.bitline_read_same_pj[0] + dut.bitline_read_same_pj[1];
  endfunction

  integer accesses_before, diff_before, same_before, reads, diff_reads, same_reads, total_reads, total_same;
  integer total_accesses, offset_step;
  real    energy_before, bitline_before, start;

  function automatic integer accesses_now();
    accesses_now = dut.reads_diff[0] + dut.reads_diff[1] + dut.reads_same[0] + dut.reads_same[1] + dut.writes[0]
                   + dut.writes[1];
  endfunction

  // Run both clocks for one point of a sweep and write its line: port A's cycles, port B's edges offset
  // from port A's, reads taking the other port's row with the given chance
  task automatic run_point(input string sweep, input real period_a, input real period_b, input real offset,
                           input integer request_percent);
    same_row_percent = request_percent;
    accesses_before = accesses_now();
    diff_before = dut.reads_diff[0] + dut.reads_diff[1];
    same_before = dut.reads_same[0] + dut.reads_same[1];
    energy_before = total_read_energy();
    bitline_before = total_bitline_energy();
    start = $realtime + 2.0 * SETUP_NS;
    fork
      run_port(0, start, period_a, cycles, 1'b0);
      run_port(1, start + offset, period_b, $rtoi(cycles * period_a / period_b), 1'b0);
    join
    #(period_a > period_b ? period_a : period_b);

    diff_reads = dut.reads_diff[0] + dut.reads_diff[1] - diff_before;
    same_reads = dut.reads_same[0] + dut.reads_same[1] - same_before;
    reads = diff_reads + same_reads;
    if (reads == 0) $fatal(1, "traffic: no read at %s, offset %0.2f ns", sweep, offset);
    total_reads = total_reads + reads;
    total_same = total_same + same_reads;
    total_accesses = total_accesses + accesses_now() - accesses_before;
    $display("traffic: %s MHz, offset %0.2f ns, %0d %% of reads on the other port's row: %0d of %0d reads same-row",
             sweep, offset, request_percent, same_reads, reads);
    $fdisplay(csv, "%0s,%0.3f,%0.3f,%0.3f,%0d,%0d,%0d,%0.5f,%0.5f,%0.5f", sweep, 1.0e3 / period_a, 1.0e3 / period_b,
              offset, request_percent, reads, same_reads, 1.0 * same_reads / reads,
              (total_read_energy() - energy_before) / reads, (total_bitline_energy() - bitline_before) / reads);
  endtask

  initial begin
    if (!$value$plusargs("csv=%s", csv_path)) $fatal(1, "traffic: no +csv=PATH given");
    if ($value$plusargs("cycles=%d", cycles)) $display("traffic: %0d cycles of port A a point", cycles);
    csv = $fopen(csv_path, "w");
    if (csv == 0) $fatal(1, "traffic: cannot write %s", csv_path);
    $fdisplay(csv, "sweep,clock_a_mhz,clock_b_mhz,offset_ns,same_row_request_pct,reads,same_row_reads,same_row_share,energy_pj_per_read,bitline_energy_pj_per_read");

    // fill the array through port A
    start = $realtime + 2.0 * SETUP_NS;
    fork
      run_port(0, start, 10.0, 18, 1'b1);
      run_port(1, start + 0.26, 1000.0 / 77.0, 14, 1'b1);
    join
    total_reads = 0;
    total_same = 0;
    total_accesses = 0;

    // 100 and 77 MHz with mixed traffic, the other port's row asked for more and more often
    for (step = 0; step <= steps; step = step + 1)
      run_point("100/77", 10.0, 1000.0 / 77.0, 0.26, 100 * step / steps);

    // Both ports at 100 MHz reading one row together, port B's edges later by up to 1 ns, so the share
    // of reads whose wordlines overlap falls from all to none. Port A picks its rows freely and port B
    // follows it, because two followers would keep one row for good.
    idle_percent = 0;
    write_percent = 0;
    leader = 0;
    for (offset_step = 0; offset_step <= 20; offset_step = offset_step + 1)
      run_point("100/100", 10.0, 10.0, 0.05 * offset_step, 100);
    $fclose(csv);

    $display("accesses = %0d", total_accesses);
    $display("reads_same = %0d", total_same);
    $display("reads_total = %0d", total_reads);
    $display("long_traffic_reads_checked = %0d", reads_checked);
    $display("long_traffic_collisions = %0d", dut.collisions[0] + dut.collisions[1]);
    $display("long_traffic_flags = %0d", dut.collisions[0] + dut.collisions[1] + dut.busy_edges[0]
             + dut.busy_edges[1] + dut.unknown_inputs[0] + dut.unknown_inputs[1]);
    $display("long_traffic_failures = %0d", failures + dut.collisions[0] + dut.collisions[1] + dut.busy_edges[0]
             + dut.busy_edges[1] + dut.unknown_inputs[0] + dut.unknown_inputs[1]);
    $finish;
  end

endmodule
