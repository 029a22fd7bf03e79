Design review
=============

The Darter-Bank architecture was read against the specification by reviewers who had no part in it, and
the faults they could show were fixed before design work began. A second reading added two cases, and a
reading of the first cut, measured on its schematic, added the seven cases R3.1 to R3.7. A reading of the
later work on the model and the logic added R4.1 and R4.2. A reading of the release of 862b94c, with a
clean-clone CI run, the read path at tt with every block supply probed, the array's extraction and cases
against the model, added R5.1 to R5.13, and a reading of the work orders drawn from it added R6.1 to R6.5.
Runs of the front end on its kit cells' layout-extracted netlists added R7.1.
This table keeps each finding, its severity, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The precharge-saving figure counted the test mode's extra replica current. With TRACK_SAME high the
       replica cells' other-port pass gates drew about 35 fC from the VDDA holders, against about 60 fC for a
       whole read, so the bench would report about 35 % with no real saving.
     - high
     - The replica holders sit on VDD. VDDA feeds only the cells and the precharge of the main and tracking
       bitlines (darter_holder, spice/darter_bank.sp).
     - precharge_saving_pct of the function bench. The planted fault tracking_gate_twice feeds both
       inputs of the far-end NAND from the port's own row, so every read takes the same-row path, and must fail
       it.
   * - 2
     - A cell ratio of 4.6 gives I_same/I_diff = 0.85 and a saving of only 5 to 7 %.
     - high
     - Cell ratio r of about 2.7 in the first cut, settled with the rnm bench at fs_hot and the one-cell
       read current in both modes. The read margin and the write margin moved the cell since (design notes,
       sections on cell ratio and write margin) to PU 0.15/0.16, PD 0.28/0.25 and PG 0.15/0.50 (r = 3.7).
       The tracking wordline is pulled down at TRIP so the tracking bitline stops near the trip point.
     - rnm at every corner and precharge_saving_pct in CI; the one-cell read current of
       benches/cell_current.sp is a design bench, run with signoff sim and not in CI
   * - 3
     - WLEN opened the previous row, because the dummy decode started at CLK while the row select waits for
       the registers' clock-to-Q.
     - high
     - The dummy path starts at the busy register, whose clock passes two buffers that match the address
       registers' gated clock, through a matched NAND3 and NOR2 and one more gate (rtl/darter_frontend.sv).
     - function and traffic benches: every wordline pulse outside an access of its own row is an error
   * - 4
     - The traffic run would exceed ten CPU minutes.
     - high
     - A 22 ns slice of the whole macro was timed first, only measured nodes are saved and the KLU solver is
       used. The pattern holds the nine accesses that the binding row needs (each port writes two rows and
       reads the other port's two, and both ports read one written row together), 55 ns in all, and runs in
       341 to 365 CPU s at the five corners with eight runs on the machine (design notes, traffic run of nine
       accesses).
     - traffic_cpu at every corner; the CPU table in the README
   * - 5
     - Another port's write edge or the next column's falling line moved a reference bitline by 100 mV or more.
     - high
     - A supply track between the two ports' bitlines, mirrored columns, and coupling capacitors in the
       estimated wire load, now replaced by the drawn array (layout/darter_array.tcl).
     - split_diff on the column bench, whose cases include the other port writing opposite data into another
       row of column 0 inside the reader's wordline-to-sense window
   * - 6
     - The error budget left out the read cell's own mismatch and took a single device's A_VT for a pair.
     - medium
     - The sense-amplifier pair is sized for an offset sigma of at most 12 mV with 5.5 mV um for a pair.
     - split mismatch rows at tt; the project's row sense_offset_sigma (30 samples); the error budget in the
       datasheet
   * - 7
     - QA followed write data, because the sense-amplifier isolation stayed open during writes.
     - medium
     - The isolation is closed except during a read, and the output latch takes the sense amplifier only
       while SE is high.
     - function bench: Q is checked at the end of every cycle after a read, writes and no-operations included
   * - 8
     - The planted faults missed their rows.
     - medium
     - Each fault is aimed at a row that it moves (precharge saving, split and model agreement, LVS, the
       logic bench's one-hot check).
     - the [[fault]] entries tracking_gate_twice (precharge_saving), replica_tie (the array's LVS),
       replica_dummies (model_agreement) and predecoder_swap (logic_bench)
   * - 9
     - The model's agreement had no transistor reference.
     - medium
     - The model bench runs one extracted different-row read of the whole read path itself.
     - model_agreement (benches/model_reference.sp in the model bench at tt)
   * - 10
     - The traffic run never put port B's wordline inside port A's read.
     - medium
     - The function bench reads one written row through both ports with edge gaps of +130, 0 and -130 ps at
       every corner, and the traffic run's port B starts 3.039 ns late, so its fourth edge meets port A's
       fifth at 42 ns, where both ports read a row that port A wrote.
     - traffic and function print same_row_overlaps, measured from the wordline waveforms;
       tests/test_pattern.tcl checks the gaps and the meeting edges
   * - 11
     - Port B's split was measured nowhere.
     - medium
     - The column bench reads through both ports and reports the lower split of the two.
     - split_diff and split_same
   * - R2.1
     - A tracking wordline with nothing holding it low through a long idle drifts up through sixteen off PMOS,
       the replica cells then conduct, and the next read fires SE before its wordline has opened.
     - high
     - Each tracking wordline's pull-down is driven by WLEN_N, a NAND of READY and the trip latch, so it is on
       whenever the port is idle and from the trip on (darter_controller, darter_track_end).
     - the project's row tracking_wordline_idle (standby bench started with the tracking wordlines at 0.5 V);
       the function bench starts from the same state
   * - R2.2
     - The model flags a forbidden write only when wordline pulses overlap, so a write and a read of one word
       in overlapping clock cycles pass on the model while they are outside the specification.
     - medium
     - The model must flag a write when the two ports' clock cycles on that word overlap, whatever the
       wordline timing, and its bench must try both port orders with wordlines that do not overlap.
     - logic_bench (directed collisions in both port orders with wordlines that do not overlap). The pattern
       generator refuses such a pattern for every transistor bench.
   * - R3.1
     - The read spent far more bitline charge than its budget. The trip node carried WLEN's wide gates and
       WLEN drove sixteen wordline NANDs, so the wordline fell about 200 ps after the trip, the tracking
       bitline ran on to 0.21 V, the split at SE was 534 mV and a different-row read drew 99 fC of
       main-bitline and 25 fC of tracking precharge at tt.
     - high
     - A trip sensor on a node that carries one inverter, a latch and a driver, a wordline driver whose
       pull-up and NMOS pass gate take their source from WLEN, a 10 um WLEN stop, and 4 um tracking
       pull-downs driven from the latched trip. The trip reaches the wordline's fall in 89 ps at tt and
       66 ps at ff_hot on the extracted array, but the split at SE stays near 300 mV and the main-bitline
       charge above the project's 60 fC row (signoff/pending).
     - the project's row bitline_charge_diff (column bench at tt); split rows; benches/read_path.sp, a design bench
       run with signoff sim and not in CI
   * - R3.2
     - The precharge saving was 8.15 % on the function pattern and 7.72 % on the timing pattern at tt, with
       no margin, and the tracking precharge drew more in a different-row read than on the forced path.
     - high
     - The faster turn-off of R3.1, and the saving on the timing pattern as a row of its own.
     - precharge_saving (function bench) and the project's row precharge_saving_timing (timing bench), both
       at tt; the fault tracking_gate_twice must fail precharge_saving
   * - R3.3
     - WLEN could turn on again within an access if the write delay or the trip cleared before READY fell,
       a race of 22 ps at ff_hot and 15 ps with 8 fF more on READY.
     - medium
     - The trip latch is released only while READY is low, and WLEN needs READY high with the latch clear.
     - benches/read_path.sp (a design bench, run with signoff sim and not in CI) at ff_hot with 8 fF more
       on READY: WLEN peaks at 7.4 mV (read) and 87.5 mV
       (write) after its fall
   * - R3.4
     - The sense amplifier's tail holder fed the falling bitline through the latch NMOS while SE was low and
       the isolation open, so the latch saw 418 mV of a 534 mV split.
     - medium
     - The tail holder is gated by PCH_N, so the tail is charged only while the isolation is closed.
     - split rows in CI; benches/read_path.sp (a design bench, not in CI): the latch sees 312 of 365 mV at tt
   * - R3.5
     - One read cost 2.0 pJ against a 0.5 pJ plan, and the idle port clocked its fourteen registers every
       cycle (320 to 410 fC a cycle).
     - medium
     - The registers' clock is gated by CEN through sg13g2_lgcp_1, and the idle cycle fell to 13 fC. The
       busy register was later moved to its own two-buffer clock, so every edge reaches it and an idle edge
       clears it from any start-up state (55 fC an idle cycle). The controller's charge while SE is high was
       not cut (227 fC against 191 fC).
     - read_power in CI; benches/frontend.sp and benches/read_path.sp are design benches, run with signoff sim
       and not in CI
   * - R3.6
     - The traffic run took 2,167 s at tt against 600 CPU s, and the figure was ngspice's analysis time,
       which is wall-clock time.
     - high
     - cpu_s is the ngspice process's own user and system time (scripts/cpu_time.tcl, with its tests). The
       array and the latches start from .ic, trtol = 2 with noopiter was chosen against trtol = 1 at every
       corner, and the traffic pattern is 105 ns long. The same-row reads with edge gaps of +130, 0 and
       -130 ps moved to the function bench.
     - traffic_cpu at every corner, and the project's cpu rows of every transistor bench
   * - R3.7
     - CI summed to some 300 CPU minutes, too much for a two-core machine within 120 minutes.
     - high
     - Shorter function, power, traffic and column patterns (the column bench down to five cycles), and
       .ci/run prints the CPU sum of the whole run. The README's bench table gives each bench's CPU time at
       each corner.
     - .ci/run's CPU line
   * - R4.1
     - A model bench held only by a row at tt would run at tt alone, so the model would take its parameters
       from one corner of five.
     - medium
     - The model bench runs at every corner with the project's row model_clk_to_q_same there, and runs its
       whole-macro reference read at tt only.
     - model_clk_to_q_same and model_cpu at every corner; model_agreement at tt
   * - R4.2
     - The reset test could not pass, because Q holds until a port's next read, and with CEN gating the data
       and write registers stay unknown while a port is idle.
     - medium
     - The test applies the start-up sequence of the datasheet (an idle edge, then a write and a read on
       each port) and counts any unknown output after it. The row selects, BUSY and READY must be known
       from the first edge, which the busy register's own clock and the BUSY-gated predecoders give.
     - logic_reset
   * - R5.1
     - CI failed on a quiet machine. Every traffic run came in at 549 to 597 s, so the pending row of the
       traffic run's CPU time was stale, while a busy machine had given 704 to 743 s.
     - high
     - The traffic run holds the nine accesses that its row needs, 55 ns in all (R4 above), and the pending
       row is gone.
     - traffic_cpu at every corner
   * - R5.2
     - The bitline split was spent as energy. The tracking bitline tripped 0.75 V below its precharge with
       k = 2, the wordline stayed open 533 ps and the split at SE was 313 mV at tt, 144 and 124 mV above the
       100 mV floor after the error budget.
     - high
     - Not fixed. The trip point did not move (a PMOS sensor trips near |Vtp| below VDDA, 0.50 to 0.53 V), and
       a larger k on the redrawn array narrows the gap between the two modes' tracking times (design notes,
       tracking rows on the redrawn array and read path, fourth cut).
     - the project's row bitline_charge_diff, in signoff/pending with its attempts; split rows
   * - R5.3
     - A larger k alone would take the saving toward the floor, because the saving rows integrate VDDA and
       the tracking bitline's 25.7 fC counts in both modes.
     - high
     - k stays 2 until the trip point moves nearer the precharge level (R6.1).
     - precharge_saving and precharge_saving_timing at tt
   * - R5.4
     - The other port's write seemed to cost the reader 17 fC of main-bitline charge (82 fC in read_path
       against 98.8 fC in the column bench).
     - medium
     - The gap came from the column bench, which had a sense amplifier on column 0 alone. An amplifier's inner
       nodes hang on the bitlines during a read and are restored from VDD, so a column without one drew more
       from VDDA. The column bench now holds every column's periphery, and the write adds almost nothing.
     - bitline_charge_diff (column bench at tt); the row's description names the other port's write
   * - R5.5
     - Port A's tracking bitline was 6.2 % lighter than the bitlines it stands for, its gate lines missed the
       bitline landing pads, the tracking rows sat at the array's edge with no dummy row, and each tracking
       wordline ran the full 55 um.
     - high
     - The array was redrawn: replica gate lines over the landing pads, a dummy row at each edge, tracking
       rows near where their wordlines enter, Metal3 tracking wordlines 15.6 um long, and the two ports'
       wordlines 0.21 um apart.
     - the project's row tracking_bitline_match in darter_array (at most 2 %, 1.2 % on both ports)
   * - R5.6
     - Both replica columns sat at the array's left edge, so a drawn macro would need port B's tracking and
       every row's other-port state to cross the array.
     - high
     - Replica column B sits at the right edge, the mirror of A, and each row's tracking gate takes the other
       port's state from a small gate at that wordline's far end (R6.3).
     - darter_array's DRC and LVS; the column bench's shifted same-row reads
   * - R5.7
     - The controller drew 654 fC in a read, the front end 643 fC, and every sense amplifier repeated its own
       precharge control. Read power was 393 uW.
     - high
     - The amplifier's control is made once a port (PCH_N in the controller) and the data registers are
       clocked on writes only. Read power fell to 355.7 uW on the redrawn array, but the controller stays near
       700 fC, so the project's 330 uW row is open.
     - read_power and the project's row read_power_target (in signoff/pending) at tt
   * - R5.8
     - The clock reached the wordline in 1.10 ns at tt, and WLEN came back up to 157 mV after a write with
       8 fF more on READY.
     - medium
     - An 8 um write stop holds WLEN below 20 mV after every access at ff_hot with 8 fF more on READY. Five
       faster wordline drivers reached 0.80 to 0.86 ns but widened the split, so the clock-to-wordline target
       of 0.7 ns is open.
     - benches/read_path.sp, a design bench run with signoff sim and not in CI
   * - R5.9
     - CI summed to 197 and 232 CPU minutes, 100 to 116 minutes of wall time on two cores.
     - high
     - The traffic run cut to nine accesses and the function run to 6 ns cycles. The column bench keeps the
       five cases its rows need, its unread columns' output latches stand as their load and it runs gear at
       trtol = 4 (about a quarter less CPU time); the array's configuration no longer repeats it, and the
       whole-macro power run is simulated once instead of three times. The sum, 196.6 CPU minutes in the
       clean-clone run of commit 0e124d5 and 211.1 in that of commit 78f2b86 with the new tracking gate,
       stays above the 150 aimed at: the column bench's 35 runs are about half of it. Open.
     - .ci/run's CPU line
   * - R5.10
     - The model passed misuse silently: an edge while busy was dropped, an unknown CEN or WEN read as a read,
       and a write was judged against the other port's previous period.
     - high
     - An edge while busy and an unknown CEN, WEN or address are flagged and make the possible outcome
       unknown. A port's cycle ends at its next edge or 100 ns after its edge, and every write is judged
       against that.
     - logic_bench, whose cases hold each misuse in both ports
   * - R5.11
     - The model's read power (about 430 uW) was 8 % above the transistors' 393 uW.
     - medium
     - The periphery run reads one word twice, which splits the energy of an output that flips and of an
       input change from the rest.
     - the project's row model_power (model bench at tt, at most 10 %)
   * - R5.12
     - Parts of the model and the datasheet were not built: no long-traffic target, no read waveforms, no
       setup and hold, no minimum cycle, no write time or energy by corner, no VSS pin, no power-up statement.
     - medium
     - make long-traffic (over a million accesses), the setup_hold and read_waves design benches, and the
       datasheet's timing, energy and power-up sections.
     - the datasheet, with each figure's run
   * - R5.13
     - Some documents described a cell, a traffic pattern and a metal layer that were gone, and named design
       benches as coverage.
     - low
     - Rows 2, 4 and 10 and the design notes were brought up to date, and design benches are named as such.
     - this table
   * - R6.1
     - A larger k alone would take the saving to the floor while the split looked right.
     - high
     - The trip point and the tail from the trip to the wordline's fall come first, and k after them. The
       saving of the function pattern is printed at every step (design notes).
     - precharge_saving, precharge_saving_timing
   * - R6.2
     - CI's CPU would not fit a two-core machine once the macro is drawn.
     - high
     - As R5.9: the sum stays above the 150 minutes aimed at (README and design notes), with the column
       bench's five corners and 30 mismatch samples the largest part. Open.
     - .ci/run's CPU line
   * - R6.3
     - Both replica columns at the left edge forced the other port's state across the array.
     - high
     - As R5.6. The far-end gate switches the replica into its slow mode once the other wordline is half-way
       up, a stage later than the old WL_N. Through an inverter and a two-stacked pull-up the other-port
       tracking wordline came 256 ps behind the other wordline; a far-end NAND with one pull-up brings it 96
       ps earlier and the same-row split at tt from 287 to 300 mV (design notes, section Same-row tracking
       onset).
     - column bench, shifted same-row reads
   * - R6.4
     - The routed front end could not match the SPICE netlist in LVS, because the flow adds hold, clock and tie
       cells.
     - high
     - Taken up with the drawn periphery: the transistor benches and LVS will take sv2spice's conversion of
       the flow's final netlist.
     - not built yet
   * - R6.5
     - The function bench could not run on an extracted macro, whose flat extraction renames the nodes that
       its .ic and scorer use.
     - high
     - Taken up with the drawn macro: the assembly keeps instance names and labels the nets that the benches
       read, and the macro's own function bench starts with the start-up sequence.
     - not built yet
   * - R7.1
     - The datasheet's negative setup times of A and D came from the kit cells' schematic netlists; on
       layout-extracted netlists an access at those times takes the old word.
     - high
     - Removed; A and D have no characterised setup time.
     - datasheet, section Timing
