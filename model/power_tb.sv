// Darter-Bank model power on a whole-macro stimulus

`timescale 1ns/1fs

module power_tb;

  `include "darter_bank_pins.svh"

  integer events, status, own, row, value, count, reads, failures;
  reg [3:0] address;
  reg [7:0] data;
  integer   cen, wen, level;
  real      at, from_ns, to_ns, energy_from, energy_to, bitline_from, bitline_to;
  reg [8*16-1:0] kind;
  string    path;
  reg       window_set;
  integer   read_row [0:1];

  // energy drawn by both ports so far, and the bitline precharge part of it
  function automatic real total_energy();
    integer p;
    total_energy = 0.0;
    for (p = 0; p < 2; p = p + 1)
      total_energy = total_energy + dut.energy_read_diff_pj[p] + dut.energy_read_same_pj[p] + dut.energy_write_pj[p]
                     + dut.energy_idle_pj[p] + dut.energy_input_pj[p];
  endfunction

  function automatic real bitline_energy();
    bitline_energy = dut.bitline_read_diff_pj[0] + dut.bitline_read_diff_pj[1] + dut.bitline_read_same_pj[0]
                     + dut.bitline_read_same_pj[1];
  endfunction

  // A window's end must fall between accesses, because the model books an access's energy when it ends
  task automatic check_quiet(input string name);
    integer p;
    for (p = 0; p < 2; p = p + 1)
      if (dut.busy_until_ns[p] > $realtime)
        $fatal(1, "power: port %0d is busy at the window's %s, %0.3f ns", p, name, $realtime);
  endtask

  // Check the word of a port's last read, then note the row of its new one
  task automatic check_read(input integer p, input integer new_row);
    reg [7:0] q;
    q = p == 0 ? q_a : q_b;
    if (read_row[p] >= 0) begin
      reads = reads + 1;
      if (q !== dut.memory[read_row[p]]) begin
        failures = failures + 1;
        $display("power: port %0d read %h from row %0d at %0.3f ns, which holds %h", p, q, read_row[p], $realtime,
                 dut.memory[read_row[p]]);
      end
    end
    read_row[p] = new_row;
  endtask

  // at a rising edge, the row that the port reads or -1
  task automatic clock_read(input integer p);
    reg cen_now, wen_now;
    reg [3:0] address_now;
    cen_now = p == 0 ? cen_a : cen_b;
    wen_now = p == 0 ? wen_a : wen_b;
    address_now = p == 0 ? address_a : address_b;
    check_read(p, cen_now === 1'b0 && wen_now === 1'b1 ? address_now : -1);
  endtask

  // Events, one a line in time order: "word ROW VALUE" and "q PORT VALUE" at the start, then
  // "pins PORT TIME CEN WEN ADDRESS DATA", "clock PORT TIME LEVEL", "from TIME" and "to TIME"
  initial begin
    if (!$value$plusargs("events=%s", path)) $fatal(1, "power: no +events=PATH given");
    events = $fopen(path, "r");
    if (events == 0) $fatal(1, "power: cannot read %s", path);
    window_set = 1'b0;
    reads = 0;
    failures = 0;
    read_row[0] = -1;
    read_row[1] = -1;
    from_ns = -1.0;
    to_ns = -1.0;
    count = 0;
    while (!$feof(events)) begin
      status = $fscanf(events, "%s", kind);
      if (status != 1) begin
        if ($feof(events)) break;
        $fatal(1, "power: %s: cannot read event %0d", path, count + 1);
      end
      count = count + 1;
      case (kind)
        "word": begin
          if ($fscanf(events, "%d %d", row, value) != 2 || row < 0 || row > 15) $fatal(1, "power: garbled word event %0d", count);
          dut.memory[row] = value;
        end
        "q": begin
          if ($fscanf(events, "%d %d", own, value) != 2 || own < 0 || own > 1) $fatal(1, "power: garbled q event %0d", count);
          dut.q_latch[own] = value;
        end
        "pins": begin
          if ($fscanf(events, "%d %f %d %d %d %d", own, at, cen, wen, row, value) != 6 || own < 0 || own > 1)
            $fatal(1, "power: garbled pins event %0d", count);
          if (at < $realtime) $fatal(1, "power: event %0d at %0.3f ns is out of order", count, at);
          #(at - $realtime);
          address = row;
          data = value;
          if (own == 0) begin
            cen_a = cen; wen_a = wen; address_a = address; data_a = data;
          end else begin
            cen_b = cen; wen_b = wen; address_b = address; data_b = data;
          end
        end
        "clock": begin
          if ($fscanf(events, "%d %f %d", own, at, level) != 3 || own < 0 || own > 1)
            $fatal(1, "power: garbled clock event %0d", count);
          if (at < $realtime) $fatal(1, "power: event %0d at %0.3f ns is out of order", count, at);
          #(at - $realtime);
          if (level != 0) clock_read(own);
          if (own == 0) clk_a = level != 0; else clk_b = level != 0;
        end
        "from", "to": begin
          if ($fscanf(events, "%f", at) != 1) $fatal(1, "power: garbled window event %0d", count);
          if (at < $realtime) $fatal(1, "power: event %0d at %0.3f ns is out of order", count, at);
          #(at - $realtime);
          check_quiet(kind);
          if (kind == "from") begin
            from_ns = at;
            energy_from = total_energy();
            bitline_from = bitline_energy();
          end else begin
            to_ns = at;
            energy_to = total_energy();
            bitline_to = bitline_energy();
          end
        end
        default: $fatal(1, "power: %s: unknown event '%0s'", path, kind);
      endcase
    end
    $fclose(events);
    if (from_ns < 0.0 || to_ns <= from_ns) $fatal(1, "power: %s gives no window", path);
    #(10.0);
    check_read(0, -1);
    check_read(1, -1);
    if (failures > 0) $fatal(1, "power: %0d of %0d reads were wrong", failures, reads);
    if (dut.collisions[0] + dut.collisions[1] + dut.busy_edges[0] + dut.busy_edges[1] + dut.unknown_inputs[0]
        + dut.unknown_inputs[1] > 0)
      $fatal(1, "power: the stimulus raised a misuse flag");
    $display("power: %0d reads checked, window %0.3f to %0.3f ns", reads, from_ns, to_ns);
    $display("model_power_uw = %0.4f", 1.0e3 * (energy_to - energy_from) / (to_ns - from_ns));
    $display("model_power_bitline_uw = %0.4f", 1.0e3 * (bitline_to - bitline_from) / (to_ns - from_ns));
    $finish;
  end

endmodule
