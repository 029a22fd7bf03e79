// Darter-Bank timed model

`timescale 1ns/1fs

module darter_bank (
  input  wire       CLKA,
  input  wire       CENA,
  input  wire       WENA,
  input  wire [3:0] AA,
  input  wire [7:0] DA,
  output wire [7:0] QA,
  input  wire       CLKB,
  input  wire       CENB,
  input  wire       WENB,
  input  wire [3:0] AB,
  input  wire [7:0] DB,
  output wire [7:0] QB,
  input  wire       TRACK_SAME
);

  // Measured parameters come from block runs at one corner. The file has no default on purpose, so a
  // model built without it does not compile.
  `include "darter_bank_params.svh"

  // design constants
  localparam integer K_TRACK = 2;
  localparam integer ROWS = 16;
  localparam integer COLUMNS = 8;
  localparam real STEP_NS = 0.001;
  localparam real DONE_PULSE_NS = 0.05;
  localparam real NEVER_NS = 1.0e30;

  // A port's cycle ends at its next edge, or this long after its edge if the clock stops first. A write
  // to a word that the other port accesses in an overlapping cycle is a collision.
  localparam real CYCLE_MAX_NS = 100.0;

  // Longest busy time at this corner, from the edge to the end of the busy register's clear: a read timed
  // at the same-row current all along, or a write
  localparam real TRACK_SAME_NS = T_TRACK_ONSET_NS + C_TBL_FF * (VDDA_V - V_TRIP_V) / (K_TRACK * I_TRACK_SAME_UA);
  localparam real READ_TAIL_NS = T_TRIP_WL_NS > T_TRIP_SE_NS ? T_TRIP_WL_NS : T_TRIP_SE_NS;
  localparam real BUSY_READ_NS = T_CLK_READY_NS + T_READY_WL_NS + TRACK_SAME_NS + READ_TAIL_NS + T_RESTORE_NS
                                 + DONE_PULSE_NS;
  localparam real BUSY_WRITE_NS = T_CLK_READY_NS + T_READY_WL_NS + T_WRITE_PULSE_NS + T_RESTORE_NS + DONE_PULSE_NS;
  localparam real BUSY_MAX_NS = BUSY_READ_NS > BUSY_WRITE_NS ? BUSY_READ_NS : BUSY_WRITE_NS;

  // front ends, port A = 0 and port B = 1
  wire [15:0] rs_a, rs_b;
  wire [7:0]  dq_a, dq_b;
  wire        we_a, we_b, busy_a, busy_b, ready_a, ready_b;
  reg  [1:0]  done_n = 2'b11;

  darter_frontend front_a (
    .CLK(CLKA), .CEN(CENA), .WEN(WENA), .A(AA), .D(DA), .DONE_N(done_n[0]),
    .RS(rs_a), .DQ(dq_a), .WE(we_a), .BUSY(busy_a), .READY(ready_a)
  );

  darter_frontend front_b (
    .CLK(CLKB), .CEN(CENB), .WEN(WENB), .A(AB), .D(DB), .DONE_N(done_n[1]),
    .RS(rs_b), .DQ(dq_b), .WE(we_b), .BUSY(busy_b), .READY(ready_b)
  );

  // array and output latches, unknown at power-up
  reg [7:0] memory [0:ROWS-1];
  reg [7:0] q_latch [0:1];

  assign QA = q_latch[0];
  assign QB = q_latch[1];

  // clock cycle of each port, from the pins; an access is possible wherever CEN is not high
  real      edge_ns [0:1];
  real      busy_until_ns [0:1];
  reg       cycle_open [0:1];
  reg       cycle_may_write [0:1];
  reg       cycle_may_read [0:1];
  reg [3:0] cycle_address [0:1];
  reg       serve_next [0:1];
  reg [13:0] pins_last [0:1];

  // state of the access in flight
  reg     wordline_on [0:1];
  integer wordline_row [0:1];
  real    wordline_fall_ns [0:1];
  reg     spoil_q [0:1];
  reg     spoil_write [0:1];
  reg     q_updated [0:1];

  // counters, readable hierarchically
  integer reads_diff [0:1];
  integer reads_same [0:1];
  integer writes [0:1];
  integer idles [0:1];
  integer collisions [0:1];
  integer busy_edges [0:1];
  integer unknown_inputs [0:1];
  integer q_flips [0:1];
  integer input_toggles [0:1];
  real    energy_read_diff_pj [0:1];
  real    energy_read_same_pj [0:1];
  real    energy_write_pj [0:1];
  real    energy_idle_pj [0:1];
  real    energy_input_pj [0:1];
  real    bitline_read_diff_pj [0:1];
  real    bitline_read_same_pj [0:1];

  // figures of each port's last read and last access
  real    last_split_mv [0:1];
  real    last_swing_mv [0:1];
  real    last_wl_pulse_ns [0:1];
  real    last_track_ns [0:1];
  real    last_bitline_pj [0:1];
  real    last_energy_pj [0:1];
  real    last_busy_ns [0:1];
  reg     last_same [0:1];

  integer port, row;

  initial begin
    for (port = 0; port < 2; port = port + 1) begin
      q_latch[port] = 8'hxx;
      edge_ns[port] = -NEVER_NS;
      busy_until_ns[port] = -NEVER_NS;
      cycle_open[port] = 1'b0;
      cycle_may_write[port] = 1'b0;
      cycle_may_read[port] = 1'b0;
      cycle_address[port] = 4'h0;
      serve_next[port] = 1'b0;
      pins_last[port] = 14'bx;
      wordline_on[port] = 1'b0;
      wordline_row[port] = -1;
      wordline_fall_ns[port] = 0.0;
      spoil_q[port] = 1'b0;
      spoil_write[port] = 1'b0;
      q_updated[port] = 1'b0;
      reads_diff[port] = 0;
      reads_same[port] = 0;
      writes[port] = 0;
      idles[port] = 0;
      collisions[port] = 0;
      busy_edges[port] = 0;
      unknown_inputs[port] = 0;
      q_flips[port] = 0;
      input_toggles[port] = 0;
      energy_read_diff_pj[port] = 0.0;
      energy_read_same_pj[port] = 0.0;
      energy_write_pj[port] = 0.0;
      energy_idle_pj[port] = 0.0;
      energy_input_pj[port] = 0.0;
      bitline_read_diff_pj[port] = 0.0;
      bitline_read_same_pj[port] = 0.0;
      last_split_mv[port] = 0.0;
      last_swing_mv[port] = 0.0;
      last_wl_pulse_ns[port] = 0.0;
      last_track_ns[port] = 0.0;
      last_bitline_pj[port] = 0.0;
      last_energy_pj[port] = 0.0;
      last_busy_ns[port] = 0.0;
      last_same[port] = 1'b0;
    end
    for (row = 0; row < ROWS; row = row + 1)
      memory[row] = 8'hxx;
  end

  function automatic string port_name(input integer index);
    port_name = index == 0 ? "A" : "B";
  endfunction

  function automatic string verb(input logic may_write, input logic may_read);
    verb = may_write && may_read ? "may write or read" : may_write ? "writes" : "reads";
  endfunction

  // True unless a bit that both addresses know differs
  function automatic logic same_word(input logic [3:0] first, input logic [3:0] second);
    integer i;
    same_word = 1'b1;
    for (i = 0; i < 4; i = i + 1)
      if ((first[i] === 1'b0 || first[i] === 1'b1) && (second[i] === 1'b0 || second[i] === 1'b1)
          && first[i] !== second[i])
        same_word = 1'b0;
  endfunction

  // Make every word that an address may name unknown
  task automatic spoil_words(input logic [3:0] address);
    integer r;
    for (r = 0; r < ROWS; r = r + 1)
      if (same_word(r[3:0], address)) memory[r] = 8'hxx;
  endtask

  // Count the input pins that changed between known levels
  task automatic count_toggles(input integer own, input logic [13:0] pins);
    integer i, changed;
    changed = 0;
    for (i = 0; i < 14; i = i + 1)
      if ((pins_last[own][i] === 1'b0 || pins_last[own][i] === 1'b1) && pins[i] !== pins_last[own][i])
        changed = changed + 1;
    pins_last[own] = pins;
    input_toggles[own] = input_toggles[own] + changed;
    energy_input_pj[own] = energy_input_pj[own] + changed * E_PIN_TOGGLE_PJ;
  endtask

  always @(CENA, WENA, AA, DA) count_toggles(0, {CENA, WENA, AA, DA});
  always @(CENB, WENB, AB, DB) count_toggles(1, {CENB, WENB, AB, DB});

  // Start a port's clock cycle. An edge while the port is busy is dropped by the front end, but its
  // registers reload, so the access in flight and the dropped one both end unknown. An unknown CEN, WEN or
  // address makes unknown whatever the access may do. Then a write is judged against the other port's
  // open cycle.
  task automatic start_cycle(input integer own, input logic cen, input logic wen, input logic [3:0] address);
    integer other;
    real    now;
    reg     early, may_access, may_write, may_read, unknown;
    other = 1 - own;
    now = $realtime;
    early = now < busy_until_ns[own];
    may_access = cen !== 1'b1;
    may_write = may_access && wen !== 1'b1;
    may_read = may_access && wen !== 1'b0;
    unknown = (cen !== 1'b0 && cen !== 1'b1)
              || (may_access && ((wen !== 1'b0 && wen !== 1'b1) || ^address === 1'bx));

    // an edge while busy
    if (early) begin
      busy_edges[own] = busy_edges[own] + 1;
      $display("darter_bank: port %s clocked at %0.3f ns while busy since %0.3f ns, Q and any word it may write are unknown",
               port_name(own), now, edge_ns[own]);
      spoil_q[own] = 1'b1;
      q_latch[own] = 8'hxx;
      if (cycle_may_write[own]) begin
        spoil_write[own] = 1'b1;
        spoil_words(cycle_address[own]);
      end

      // the access in flight takes the reloaded registers
      if (may_write) begin
        spoil_write[own] = 1'b1;
        spoil_words(address);
      end
      serve_next[own] = 1'b0;
    end else begin
      spoil_q[own] = 1'b0;
      spoil_write[own] = 1'b0;
      q_updated[own] = 1'b0;
      serve_next[own] = cen === 1'b0;
      if (cen === 1'b0) busy_until_ns[own] = NEVER_NS;
      else if (cen !== 1'b1) busy_until_ns[own] = now + BUSY_MAX_NS;
    end

    // unknown inputs
    if (unknown) begin
      unknown_inputs[own] = unknown_inputs[own] + 1;
      $display("darter_bank: port %s clocked at %0.3f ns with CEN %b, WEN %b, address %b", port_name(own), now,
               cen, wen, address);
      if (may_read) begin
        spoil_q[own] = 1'b1;
        q_latch[own] = 8'hxx;
      end
      if (may_write) begin
        spoil_write[own] = 1'b1;
        spoil_words(address);
      end
    end

    // count an edge that starts no access
    if (cen === 1'b1) idles[own] = idles[own] + 1;
    if (!serve_next[own]) energy_idle_pj[own] = energy_idle_pj[own] + E_IDLE_PJ;

    // the new cycle
    edge_ns[own] = now;
    cycle_open[own] = may_access;
    cycle_may_write[own] = may_write;
    cycle_may_read[own] = may_read;
    cycle_address[own] = address;

    // Compare with the other port's open cycle once both ports' edges of this instant are in, because an
    // edge of the other port at the same instant ends its old cycle. Port A judges a pair of coincident
    // edges alone, so it is counted once.
    #0;
    if (!may_access || !cycle_open[other] || now >= edge_ns[other] + CYCLE_MAX_NS) return;
    if (own == 1 && edge_ns[other] == now) return;
    if (!same_word(address, cycle_address[other]) || !(may_write || cycle_may_write[other])) return;
    if (may_write) collisions[own] = collisions[own] + 1;
    if (cycle_may_write[other]) collisions[other] = collisions[other] + 1;
    $display("darter_bank: collision at %0.3f ns, port %s %s word %b while port %s %s it", now, port_name(own),
             verb(may_write, may_read), address, port_name(other), verb(cycle_may_write[other], cycle_may_read[other]));

    // spoil the reads and the written words of both
    if (may_write) begin
      spoil_write[own] = 1'b1;
      spoil_words(address);
    end
    if (cycle_may_write[other]) begin
      spoil_write[other] = 1'b1;
      spoil_words(cycle_address[other]);
    end
    if (may_read) spoil_q[own] = 1'b1;
    if (cycle_may_read[other]) begin
      spoil_q[other] = 1'b1;
      if (q_updated[other]) q_latch[other] = 8'hxx;
    end
  endtask

  always @(posedge CLKA) start_cycle(0, CENA, WENA, AA);
  always @(posedge CLKB) start_cycle(1, CENB, WENB, AB);

  // row of a one-hot select, -1 for none, several or unknown
  function automatic integer selected_row(input logic [15:0] selects);
    integer r;
    selected_row = -1;
    if (^selects !== 1'bx && $countones(selects) == 1)
      for (r = 0; r < ROWS; r = r + 1)
        if (selects[r]) selected_row = r;
  endfunction

  // Time over which the other port's wordline cannot change this port's cell current. While it is open
  // on the same row it stays open until the fall that the other port has predicted, which can only come
  // sooner through this port's own wordline. Otherwise it cannot open before its pending access reaches
  // the wordline, nor before a new edge could get there.
  function automatic real horizon(input integer own);
    integer other;
    real now, rise;
    other = 1 - own;
    now = $realtime;
    horizon = T_CLK_READY_NS + T_READY_WL_NS;
    rise = edge_ns[other] + T_CLK_READY_NS + T_READY_WL_NS;
    if (cycle_open[other] && rise >= now && rise - now < horizon) horizon = rise - now;
    if (wordline_on[other] && wordline_row[other] == wordline_row[own])
      horizon = wordline_fall_ns[other] > now ? wordline_fall_ns[other] - now : 0.0;
  endfunction

  // Latch Q after the sense and output delays, or unknown if the read was spoilt meanwhile
  task automatic update_q(input integer own, input logic [7:0] value);
    #(T_SE_Q_NS);
    q_latch[own] = spoil_q[own] ? 8'hxx : value;
    q_updated[own] = 1'b1;
  endtask

  // outputs that a new word moves, counting a change to or from unknown
  function automatic integer flips(input logic [7:0] old_word, input logic [7:0] new_word);
    integer i;
    flips = 0;
    for (i = 0; i < COLUMNS; i = i + 1)
      if (old_word[i] !== new_word[i]) flips = flips + 1;
  endfunction

  // One access from READY to the busy register's clear
  task automatic run_access(input integer own, input real access_edge, input logic [15:0] selects,
                            input logic write, input logic [7:0] data);
    integer address_row, r, other, moved;
    real    elapsed, step, trip_ns, track_v, track_rate, track_current, current, drop_v, split_v, to_fall;
    real    bitline_pj, energy_pj;
    reg     same, same_now, sensed;
    reg [7:0] value;

    // open the wordline
    address_row = selected_row(selects);
    wordline_row[own] = address_row;
    wordline_on[own] = 1'b1;
    q_updated[own] = 1'b0;

    if (write === 1'b1) begin
      wordline_fall_ns[own] = $realtime + T_WRITE_PULSE_NS;
      #(T_WRITE_PULSE_NS);
      wordline_on[own] = 1'b0;
      for (r = 0; r < ROWS; r = r + 1)
        if (selects[r] !== 1'b0)
          memory[r] = (spoil_write[own] || address_row < 0) ? 8'hxx : data;
      writes[own] = writes[own] + 1;
      energy_write_pj[own] = energy_write_pj[own] + 1.0e-3 * COLUMNS * C_BL_FF * VDDA_V * VDDA_V
                             + E_FRONT_PJ + E_CONTROL_WRITE_PJ;
    end else begin
      // Step the tracking bitline to its trip and the main bitline to the wordline's fall. The other
      // port's wordline sets the cell current of each step, so a partial overlap is timed piecewise.
      other = 1 - own;
      track_v = VDDA_V;
      drop_v = 0.0;
      split_v = 0.0;
      elapsed = 0.0;
      trip_ns = -1.0;
      sensed = 1'b0;
      same = TRACK_SAME === 1'b1;

      forever begin
        // let the other port's wordline open at this instant first
        #0;
        same_now = address_row >= 0 && wordline_on[other] && wordline_row[other] == address_row;
        current = same_now ? I_CELL_SAME_UA : I_CELL_DIFF_UA;

        // predict the wordline's fall at the present tracking current, for the other port's horizon
        if (trip_ns < 0.0) begin
          track_current = (same_now || TRACK_SAME === 1'b1) ? I_TRACK_SAME_UA : I_TRACK_DIFF_UA;
          to_fall = (elapsed < T_TRACK_ONSET_NS ? T_TRACK_ONSET_NS - elapsed : 0.0)
                    + (track_v - V_TRIP_V) * C_TBL_FF / (K_TRACK * track_current) + T_TRIP_WL_NS;
        end else begin
          to_fall = trip_ns + T_TRIP_WL_NS - elapsed;
        end
        wordline_fall_ns[own] = $realtime + (to_fall > 0.0 ? to_fall : 0.0);
        if (trip_ns < 0.0 && elapsed < T_TRACK_ONSET_NS - 1.0e-9) begin
          // the replica current has not set in
          track_rate = 0.0;
          step = T_TRACK_ONSET_NS - elapsed;
        end else if (trip_ns < 0.0) begin
          track_current = (same_now || TRACK_SAME === 1'b1) ? I_TRACK_SAME_UA : I_TRACK_DIFF_UA;
          if (same_now || TRACK_SAME === 1'b1) same = 1'b1;
          track_rate = K_TRACK * track_current / C_TBL_FF;
          step = (track_v - V_TRIP_V) / track_rate;
        end else if (!wordline_on[own] || (!sensed && T_TRIP_SE_NS < T_TRIP_WL_NS)) begin
          step = trip_ns + T_TRIP_SE_NS - elapsed;
        end else begin
          step = trip_ns + T_TRIP_WL_NS - elapsed;
        end
        if (step > STEP_NS && step > horizon(own)) step = horizon(own) > STEP_NS ? horizon(own) : STEP_NS;
        if (step > 0.0) #(step);
        else step = 0.0;
        elapsed = elapsed + step;
        if (wordline_on[own] && elapsed > T_BL_ONSET_NS)
          drop_v = drop_v + current * (elapsed - (elapsed - step > T_BL_ONSET_NS ? elapsed - step : T_BL_ONSET_NS)) / C_BL_FF;

        // trip, sense enable and wordline fall
        if (trip_ns < 0.0) begin
          track_v = track_v - track_rate * step;
          if (track_rate > 0.0 && track_v <= V_TRIP_V + 1.0e-9) trip_ns = elapsed;
        end
        if (trip_ns >= 0.0 && wordline_on[own] && elapsed >= trip_ns + T_TRIP_WL_NS - 1.0e-9)
          wordline_on[own] = 1'b0;
        if (trip_ns >= 0.0 && !sensed && elapsed >= trip_ns + T_TRIP_SE_NS - 1.0e-9) begin
          sensed = 1'b1;
          split_v = drop_v;
          value = address_row < 0 ? 8'hxx : memory[address_row];
          moved = flips(q_latch[own], spoil_q[own] ? 8'hxx : value);
          fork
            update_q(own, value);
          join_none
        end
        if (sensed && !wordline_on[own]) break;
      end

      // a write enable that is unknown may also have written the selected rows
      if (write !== 1'b0)
        for (r = 0; r < ROWS; r = r + 1)
          if (selects[r] !== 1'b0) memory[r] = 8'hxx;

      // precharge energy of the swing and the outputs that moved, then the read's count by tracking mode
      bitline_pj = 1.0e-3 * VDDA_V * (COLUMNS * C_BL_FF * drop_v + C_TBL_FF * (VDDA_V - V_TRIP_V));
      energy_pj = bitline_pj + E_FRONT_PJ + E_CONTROL_READ_PJ + moved * E_Q_FLIP_PJ;
      q_flips[own] = q_flips[own] + moved;
      if (same) begin
        reads_same[own] = reads_same[own] + 1;
        energy_read_same_pj[own] = energy_read_same_pj[own] + energy_pj;
        bitline_read_same_pj[own] = bitline_read_same_pj[own] + bitline_pj;
      end else begin
        reads_diff[own] = reads_diff[own] + 1;
        energy_read_diff_pj[own] = energy_read_diff_pj[own] + energy_pj;
        bitline_read_diff_pj[own] = bitline_read_diff_pj[own] + bitline_pj;
      end
      last_track_ns[own] = trip_ns;
      last_split_mv[own] = 1.0e3 * split_v;
      last_swing_mv[own] = 1.0e3 * drop_v;
      last_wl_pulse_ns[own] = trip_ns + T_TRIP_WL_NS;
      last_bitline_pj[own] = bitline_pj;
      last_energy_pj[own] = energy_pj;
      last_same[own] = same;
    end

    // restore the bitlines, then clear the busy register
    #(T_RESTORE_NS);
    done_n[own] = 1'b0;
    #(DONE_PULSE_NS);
    done_n[own] = 1'b1;
    busy_until_ns[own] = $realtime;
    last_busy_ns[own] = $realtime - access_edge;
  endtask

  // Sample the front end's row selects, data and write enable when the wordline opens, at the measured
  // time after the clock edge, because the gate-level front end makes READY at zero delay. Only an edge
  // that found the port idle is served.
  task automatic serve(input integer own);
    real access_edge;
    access_edge = edge_ns[own];
    serve_next[own] = 1'b0;
    #(access_edge + T_CLK_READY_NS + T_READY_WL_NS - $realtime);
    if (own == 0)
      run_access(0, access_edge, rs_a, we_a, dq_a);
    else
      run_access(1, access_edge, rs_b, we_b, dq_b);
  endtask

  always @(posedge ready_a) if (ready_a === 1'b1 && serve_next[0]) serve(0);
  always @(posedge ready_b) if (ready_b === 1'b1 && serve_next[1]) serve(1);

endmodule
