Darter-Bank datasheet
=====================

Darter-Bank is a 16-word by 8-bit true dual-port SRAM macro on IHP SG13G2 (sg13_lv MOS) for the mailboxes
between processor cores. Both ports read and write, each on its own clock, and the two clocks may differ in
phase and frequency. Each row is one word, so every access opens all eight columns of one row.

Each port times its reads from a replica column. The selected row's gate raises the replica's own tracking
wordline, and raises its other-port tracking wordline only when a small NAND at the far end of the other
port's wordline of the same row sees that wordline open, so the replica slows down exactly when both ports
open the same row, as the real cell does. A read of a row that the other port does not hold open
therefore ends its wordline pulse early and draws less precharge charge than a read forced onto the
same-row path.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLKA, CLKB
     - input
     - port clock; a rising edge starts an access
   * - CENA, CENB
     - input
     - chip enable, active low; high is a no-operation
   * - WENA, WENB
     - input
     - write enable, active low; high reads
   * - AA[3:0], AB[3:0]
     - input
     - row address
   * - DA[7:0], DB[7:0]
     - input
     - write data
   * - QA[7:0], QB[7:0]
     - output
     - read data, held until the port's next read; rated for 10 fF
   * - TRACK_SAME
     - input
     - test input; high forces both ports' tracking onto the same-row path
   * - VDD
     - supply
     - periphery and replica holders, 1.2 V (1.08 to 1.32 V)
   * - VDDA
     - supply
     - bitcells, replica cells and the precharge of the main and tracking bitlines, at VDD's level
   * - VSS
     - supply
     - ground of the periphery and the array

Operation
---------

A port samples CEN, WEN, A and D on the rising edge of its clock, within the setup and hold times of the
Timing section. With CEN low and WEN high it reads the
addressed word onto Q, and with CEN and WEN low it writes D into it. With CEN high the edge is a
no-operation and the port's registers do not clock. Q changes only on a read, so writes and no-operations
leave it holding the last word read. Each access is self-timed: a busy flag set by the edge is cleared by the
port's controller once the bitlines are precharged again, and the next edge may come after that.

Both ports may read the same word in overlapping cycles. Such a same-row read is legal and slower, because
the second pass gate on the cell's storage node lowers its read current, and the replica column follows it.
A write to a word that the other port reads or writes in an overlapping clock cycle is outside the
specification, whatever the wordline timing: the reading port's Q and, for two writes, the word itself are
then undefined. The timed model flags each such write and makes the affected Q unknown.

TRACK_SAME is a test input. Held high, it forces both ports' replica columns onto the same-row path, so that
you can measure what the early end of a different-row read saves. Tie it low in use.

Power-up
--------

The macro holds no feedback amplifier and no self-biased block. Every node is driven by a logic gate, a latch,
a precharge device or a bitcell, so no stability or start-up analysis applies beyond the power-up into idle.
The standby bench shows that power-up: the whole macro (extracted array, periphery schematics) with VDD and
VDDA ramped from 0 to 1.2 V in 2 ns, both clocks stopped low, and the tracking wordlines started at 0.5 V. Its
figures at tt (standby bench at tt in the clean-clone CI run of commit 78f2b86):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Supply current from 40 to 60 ns
     - 125.5 nA (limit 200 nA)
   * - Highest tracking wordline from 40 to 60 ns
     - 0.0007 mV
   * - CPU time
     - 66 s

In the waveforms of the same run no wordline rose above 0.27 V during the ramp (WLB14 at 1.44 ns, with
VDD near 0.86 V), and every wordline stayed below 0.2 uV from 40 to 60 ns.

Start-up
--------

The macro has no reset pin. After the supplies are up, give each port one clock edge with CEN high. That
edge clears the port's busy flag from any power-up state, and from then on the port's row selects, busy
flag and ready signal are defined. Q holds no defined word until the port's first read, so follow the idle
edge with a write and a read on each port before you rely on Q. The model's reset test (logic_reset) applies
exactly this sequence and finds no unknown output after it.

Timed model
-----------

model/darter_bank.sv is a timed, real-number SystemVerilog model with the macro's pins. It holds the two
port front ends as their structural netlists on the kit's cell models, and for each port a timed core that
follows the macro's equations. After a clock edge the wordline rises when the front end's ready signal and
the wordline driver's delay have passed. The replica's current sets in after its onset, and the tracking
bitline falls from VDDA to the trip level at k I_track / C_TBL, with k = 2 and the same-row current for as
long as the other port's wordline is open on the same row. The trip fires the sense amplifiers and ends the
wordline, and Q follows after the sense and output delay. The main bitlines fall at I_cell / C_BL over the
same wordline pulse, which gives the split at sense enable and the precharge energy of the read. The model
counts energy by port and access mode, and flags collisions.

The model reads its measured parameters from darter_bank_params.svh, which the model bench writes from
block runs at each corner (build/signoff/darter_bank/spec/model/CORNER/params/ after `make check`). It has no
defaults, so it does not compile without that file. Compile it with the front end and the kit's cell
models, for example:

    iverilog -g2012 -I build/signoff/darter_bank/spec/model/tt/params -I model -s your_top \
        model/darter_bank.sv rtl/darter_frontend.sv your_top.sv \
        $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v \
        $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v

The counters collisions, busy_edges, unknown_inputs, reads_diff, reads_same, writes, idles, q_flips and
input_toggles, and the energies energy_read_diff_pj, energy_read_same_pj, energy_write_pj, energy_idle_pj and
energy_input_pj, are arrays indexed by port (0 for A, 1 for B) that a testbench reads hierarchically. A
collision, an edge that comes while its port is busy and an unknown CEN, WEN or address at an edge are each
counted and make the outcome that the access may have unknown (Q, the word it may write, or both).

Operating conditions
--------------------

The macro is characterised at five corners of the kit's sg13_lv devices. VDDA always takes VDD's value.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD and VDDA
     - Temperature
   * - tt
     - typical
     - 1.2 V
     - 27 C
   * - ss_cold
     - slow
     - 1.08 V
     - -40 C
   * - ff_hot
     - fast
     - 1.32 V
     - 85 C
   * - sf_cold
     - slow NMOS, fast PMOS
     - 1.08 V
     - -40 C
   * - fs_hot
     - fast NMOS, slow PMOS
     - 1.08 V
     - 85 C

Every figure below names its source: a transistor bench of the darter_bank configuration on the extracted
array and the periphery's schematics, a schematic bench, the timed model, or the OpenROAD flow. The figures
come from the clean-clone run of .ci/run on commit 78f2b86.

Timing
------

.. list-table::
   :header-rows: 1

   * - Corner
     - Same-row clock-to-Q, transistors
     - Clock-to-Q, model, different row
     - Clock-to-Q, model, same row
   * - tt
     - 2.47 ns
     - 2.39 ns
     - 2.51 ns
   * - ss_cold
     - 4.02 ns
     - 3.95 ns
     - 4.17 ns
   * - ff_hot
     - 1.72 ns
     - 1.65 ns
     - 1.73 ns
   * - sf_cold
     - 3.10 ns
     - 3.01 ns
     - 3.17 ns
   * - fs_hot
     - 3.20 ns
     - 3.10 ns
     - 3.29 ns

Clock-to-Q runs from the clock pin's half-supply crossing to the slowest output's, with 10 fF on each output
(function bench, extracted array). The specification's limit is 5 ns at the worst corner. The model takes its
delays from block runs at each corner. At tt it reads in 2.390 ns, 2.0 % faster than one whole-macro read of
the extracted transistors (2.439 ns), against the specification's 10 % (model bench at tt in the CI run
above).

A port's cycle starts at its clock edge and ends at its next edge, or 100 ns after the edge if the clock
stops first. The collision rule of the Operation section is judged on these cycles, so a write to a word
that the other port read up to 100 ns earlier is outside the specification when the reading port has
taken no edge since. A collision leaves the read's Q and the written word undefined.

Each port is busy from its clock edge until its controller has restored the bitlines and cleared the
busy register. A write is the longest access, and a same-row read is longer than a different-row one. The
minimum cycle is the longest busy time at the slowest corner with a fifth to spare:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Busy time, different-row read
     - 2.80 ns
     - 4.55 ns
     - 1.96 ns
     - 3.50 ns
     - 3.60 ns
   * - Busy time, same-row read
     - 2.93 ns
     - 4.77 ns
     - 2.04 ns
     - 3.66 ns
     - 3.78 ns
   * - Busy time, write
     - 3.02 ns
     - 4.93 ns
     - 2.10 ns
     - 3.78 ns
     - 3.88 ns
   * - Longest busy time with a fifth to spare
     - 3.63 ns
     - 5.91 ns
     - 2.51 ns
     - 4.54 ns
     - 4.66 ns

The minimum cycle of each port is therefore 5.91 ns, set by a write at ss_cold. The busy times come from the
model (model bench at each corner in the CI run above). The periods of both clocks
of the specification (100 and 77 MHz) are well above the minimum cycle.

Each pin must hold its level from its setup time before the clock pin's half-supply crossing until its
hold time after it. WEN and CEN have positive setup times, because they enable the clock gates themselves;
A and D have hold times only (see below the table). The table gives the larger of the two directions of
each pin:

.. list-table::
   :header-rows: 1

   * - Pin and time
     - Worst
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - A, hold
     - 229 ps (ss_cold)
     - 133 ps
     - 229 ps
     - 99 ps
     - 197 ps
     - 161 ps
   * - D, hold
     - 229 ps (ss_cold)
     - 139 ps
     - 229 ps
     - 99 ps
     - 185 ps
     - 167 ps
   * - WEN, setup
     - 179 ps (ss_cold)
     - 112 ps
     - 179 ps
     - 80 ps
     - 145 ps
     - 149 ps
   * - WEN, hold
     - 154 ps (ss_cold)
     - 101 ps
     - 154 ps
     - 74 ps
     - 131 ps
     - 126 ps
   * - CEN, setup
     - 206 ps (ss_cold)
     - 125 ps
     - 206 ps
     - 87 ps
     - 160 ps
     - 166 ps
   * - CEN, hold
     - 61 ps (ss_cold)
     - 35 ps
     - 61 ps
     - 28 ps
     - 59 ps
     - 35 ps

The times are measured between the half-supply crossings of the pin and of CLK at the front end's inputs, with
each pin driven through a kit buffer (sg13g2_buf_1, CLK through sg13g2_buf_2) and each output loaded by its
next stage (setup_hold bench, signoff sim at each corner on the circuits of commit 5303bb7, whose data
registers are clocked on writes only). The circuit is the front end's schematic with the kit cells'
schematic netlists and no routing. The routed block holds the flow's hold buffers and clock buffers, which
move these times and were not simulated. Each time is the passing end of a bisection of
nine steps between -0.6 and 1.2 ns, so it is within 3.5 ps of the boundary. An access passes when the row
selects, the write flag and the data registers hold the new levels as READY rises and still 2.2 ns after the
edge. The address and the data are taken on a write, so the data registers are clocked however the front end
gates them. WEN is judged both ways: a write must load the write flag and the data, and a read must leave the
write flag clear. CEN is judged both ways too: an access must set the busy register and clock the gated
registers, and a no-operation must leave BUSY below half supply.

A and D have no characterised setup time. Because the registers' clock runs through the front end's clock
gate and driver, the setup_hold bench finds negative setup times for A and D at every corner, but it runs
the kit cells' schematic netlists, which lack the capacitance of each cell's own layout. In runs of the same
bench, and of the front end wired as the macro wires it, with each kit cell of the front end taken as the
netlist extracted from its layout, an access whose A or D changed at those times after CLK's crossing took
the old address or data at every corner that was tried. Those times therefore do not hold for the placed
cells, and no setup time of A or D has been measured on extracted cells.

.. image:: plots/read_waves.png

The picture shows port A's different-row read of row 9 and its same-row read of row 6, with port B reading row
6 on the same clock edge, on the timing pattern (read_waves bench, signoff sim at tt on the circuits of commit
78f2b86, extracted array, drawn by `make read-waves`). BL and BLB are column 1's bitline pair and Q is QA1.
The figures above each panel run from CLK's half-supply crossing: the wordline reaches half supply after 1.40
ns (different row) and 1.39 ns (same row), and SE after 2.10 and 2.17 ns, with splits of 310 and 303 mV.
The tracking bitline stops at 0.45 V in the different-row read and at 0.49 V in the same-row one, and
precharge restores every line before the end of each panel.

The cell's write time runs from the wordline's half-supply crossing to the moment the storage nodes
cross, with the bitline pulled low by a kit inverter and port B idle (cell_write bench, bitcell schematic,
signoff sim at each corner on the circuits of commit 1d5bba5):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Cell write time
     - 131 ps
     - 158 ps
     - 131 ps
     - 157 ps
     - 136 ps

Of the crossed corners the slowest write takes 206 ps, at the sf process, 85 C and 1.32 V (Design notes,
section Cell write margin).

An edge that comes while the port is busy starts no access. The controller ignores it, but the port's
registers take its address, data and write enable, so the access in flight may finish on the new row or
turn into a write. Q and every word that either access may write are then undefined. An edge with CEN high
while the port is busy clears the busy register early, with the same result. An unknown level of CEN, WEN
or an address bit at an edge leaves undefined every word that the access may write, and Q if it may read.
The model counts each case (busy_edges, unknown_inputs and collisions, indexed by port) and makes the
affected Q and words unknown.

Energy and power
----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value at tt
     - Source
   * - Supply power, both ports reading random rows at 100 and 77 MHz
     - 355.4 uW (limit 400 uW; the project's target of 330 uW is not met)
     - power bench, extracted array
   * - Standby current, clocks stopped
     - 125 nA (limit 200 nA); 4.9 uA at ff_hot against the 2 uA stretch row
     - standby bench, extracted array
   * - Precharge saving of a different-row read against the forced same-row path
     - 11.1 % on the function pattern and 12.1 % on the timing pattern (limit 8 %)
     - function and timing benches, extracted array
   * - Port A's main-bitline precharge charge of a different-row read beside port B's write
     - 93.5 fC, 28.1 fC on the tracking bitline; 90.0 and 26.9 fC in a same-row read with both wordlines
       together (the project's limit on the first is 60 fC, not met)
     - column bench, extracted array
   * - Read energy from both supplies, different row and same row, all eight outputs moving
     - 2.07 pJ in both modes: 0.51 pJ of front end, 0.93 pJ of controller, wordline drivers and tracking,
       0.30 pJ of columns, 0.18 pJ of outputs and 0.16 pJ of bitline and tracking precharge, with 7 fJ
       more for each input pin that changes
     - model, from block runs at tt
   * - Supply power on the power bench's stimulus (nine reads, seven of them in the 40 ns window)
     - 350.4 uW from the model against 355.4 uW from the transistors, 1.4 % apart (the project's limit
       is 10 %)
     - power bench at tt, which runs the model on its own pattern
   * - Bitline and tracking precharge energy of a read
     - 157 fJ, against 146 fJ (122.0 fC) in the whole-macro reference read
     - model; model bench's reference read
   * - Energy of an idle edge
     - 0.08 pJ
     - model

A write pulls one line of each of the eight columns' bitline pairs to ground, so the model charges it
8 C_BL VDDA^2 from VDDA, plus the front end's and the write path's energy that the periphery run gives at
the same corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Energy of a write
     - Bitlines
     - Front end
     - Controller, drivers and columns
   * - tt
     - 2.21 pJ
     - 0.46 pJ
     - 0.51 pJ
     - 1.24 pJ
   * - ss_cold
     - 1.74 pJ
     - 0.37 pJ
     - 0.39 pJ
     - 0.97 pJ
   * - ff_hot
     - 3.26 pJ
     - 0.56 pJ
     - 0.66 pJ
     - 2.05 pJ
   * - sf_cold
     - 1.79 pJ
     - 0.38 pJ
     - 0.41 pJ
     - 1.00 pJ
   * - fs_hot
     - 1.78 pJ
     - 0.37 pJ
     - 0.41 pJ
     - 0.99 pJ

The terms come from the parameters that the model bench writes at each corner (C_BL, E_FRONT_PJ and
E_CONTROL_WRITE_PJ, model bench at each corner in the CI run above). No
transistor bench measures the energy of a write on its own.

The different-row read ends its wordline 9.5 % earlier than a same-row read at tt (function bench), against
the 15 % stretch row.

.. image:: plots/energy_same_row.png

The curve and the table below come from `make long-traffic` on the model at tt on the sources of commit
78f2b86, with the parameters of the model bench at tt in the CI run above: 1,030,891 accesses, 988,308
reads checked, no wrong read and no flag, in 353 CPU s. Each point is 20,000 cycles of port A. With 100 and
77 MHz the ports mix reads, writes and idle edges, and a read takes the other port's row with a set chance.
With both clocks at 100 MHz both ports only read, port B follows port A's row, and port B's edges trail port
A's by 0 to 1 ns. The share is that of reads whose tracking saw the other port's wordline open on the same
row.

.. list-table::
   :header-rows: 1

   * - Clocks
     - Port B's offset
     - Reads on the other port's row
     - Same-row share
     - Energy a read
     - Bitline and tracking a read
   * - 100 and 77 MHz
     - 0.26 ns at the start
     - 0 %
     - 0.5 %
     - 1.974 pJ
     - 156.8 fJ
   * - 100 and 77 MHz
     - 0.26 ns at the start
     - 100 %
     - 7.1 %
     - 1.931 pJ
     - 156.8 fJ
   * - 100 MHz on both
     - 0 ns
     - 100 %
     - 100 %
     - 1.974 pJ
     - 156.1 fJ
   * - 100 MHz on both
     - 0.25 ns
     - 100 %
     - 100 %
     - 1.975 pJ
     - 156.9 fJ
   * - 100 MHz on both
     - 0.50 ns
     - 100 %
     - 100 %
     - 1.973 pJ
     - 155.3 fJ
   * - 100 MHz on both
     - 0.55 ns
     - 100 %
     - 50 %
     - 1.973 pJ
     - 155.0 fJ
   * - 100 MHz on both
     - 0.60 to 1 ns
     - 100 %
     - 0 %
     - 1.974 to 1.975 pJ
     - 155.9 to 156.8 fJ

The wordlines of the two ports overlap in a read's tracking time only when port B's edge trails port A's by
less than about 0.55 ns. At 100 and 77 MHz the edges come that close only now and then, so at most 7.1 % of
the reads are same-row reads even when every read addresses the other port's row. The
energy per read hardly moves with the share. A same-row read draws a lower cell current over its longer
wordline pulse, so its bitline charge is close to that of a different-row read. The saving of the technique
shows against the forced same-row path (the precharge saving row), where the longer pulse meets the full
cell current. At 100 and 77 MHz the energy per read falls by 2 % as more reads address the other port's row,
because a port then repeats rows more often and its outputs move less.

Bitline split and error budget
------------------------------

.. image:: plots/split_corners.png

The split at sense enable is the lower of port A and port B in each mode (column bench, extracted array).
On 30 fixed-seed mismatch samples at tt the lowest splits are 287 mV (different row) and 266 mV (same row).
The budget below sets each loss against the specification's 100 mV floor. The mismatch terms are added as a
root sum of squares, and the corner spread is subtracted in full. The extraction term is already inside the
extracted nominal split, so it is shown and not subtracted again. The schematic array has carried no wire
loads since the array was drawn, so that term mostly counts the extracted wiring's capacitance. The read
cell's term is the sigma of the split itself, which holds the replica's mismatch as well, so the sum is on
the safe side. The tables were written by scripts/error_budget.tcl (make budget) from the CI run above and a
schematic column run at tt (make budget-schematic).

============================================  =============  ========  ============================================
Term                                          Different row  Same row  Source
============================================  =============  ========  ============================================
Nominal split (mV)                            316.6          299.9     column, tt, nominal, extracted
Read cell mismatch, sigma (mV)                11.9           9.8       column, tt, 30 samples, extracted
Read cell mismatch, 3 sigma (mV)              35.8           29.3      column, tt, 30 samples, extracted
Tracking time, sigma (ps)                     14.51          19.11     column, tt, 30 samples, port B, extracted
Bitline slope as the wordline closes (mV/ps)  0.662          0.559     column, tt, nominal, extracted
Replica mismatch, 3 sigma (mV)                28.8           32.1      tracking sigma times slope
Mismatch, root sum of squares (mV)            45.9           43.4      both 3-sigma terms
Extraction, schematic minus extracted (mV)    118.7          48.2      column, tt, nominal, schematic and extracted
Corner spread, tt minus lowest corner (mV)    28.8           30.6      column, ff_hot, nominal, extracted
Margin above the 100 mV floor (mV)            141.9          125.9     nominal less mismatch and corner spread
============================================  =============  ========  ============================================

The sense amplifier is budgeted separately. Its 4-sigma offset must leave at least 50 mV of the
lowest split at any corner or sample.

=============================  =====  ===========================================
Term                           Value  Source
=============================  =====  ===========================================
Offset, sigma (mV)             8.6    sense_offset, tt, 30 samples, schematic
Offset, 4 sigma (mV)           34.5
Lowest split (mV)              265.5  split_same_mismatch, tt sample 9, extracted
Split left above 4 sigma (mV)  231.0  at least 50 mV, met
=============================  =====  ===========================================

Read stability and sensing
--------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Read noise margin with both wordlines of one row on
     - 178 mV at tt, lowest 115 mV at fs_hot (limit 100 mV)
     - rnm bench, bitcell schematic
   * - Sense amplifier and output latch input offset
     - sigma 8.6 mV over 30 samples at tt (sized for 12 mV)
     - sense_offset bench, schematic
   * - Tracking wordlines after a long idle, started at 0.5 V
     - at most 0.014 mV over the corners (the project's limit is 100 mV)
     - standby bench, extracted array

Layout
------

.. image:: plots/darter_array.png

The drawn array holds 16 rows of eight 8T cells on a 4.78 x 3.46 um cell (16.5 um2 a bit), a dummy row at
each edge, replica column A at the left edge and replica column B at the right, each beside a landing column
where the row's wordlines climb to Metal4 and reach that edge, and three tie columns. It is 63.04 x 65.88 um
(4,153 um2, 32.4 um2 a bit). Port A's wordlines and tracking wordlines enter on the left and port B's on the
right, and the wordlines are the only signals that cross the array. It is clean in the kit's DRC and matches
its schematic in LVS (darter_array configuration), and each port's extracted tracking bitline lies within
1.2 % of its main bitlines (the project's row tracking_bitline_match, at most 2 %). The periphery is not
drawn.

Front end and flow
------------------

The port front end (rtl/darter_frontend.sv) goes through the kit's OpenROAD flow at its slow and fast
corners with a 5 % derate, against a 10 ns clock, inputs arriving 3 ns after the host's clock edge and
outputs due 5 ns before the next. The routed block has 3.75 ns of setup slack, 0.06 ns of hold slack and no
violation (flow bench, CI run above). The flow adds hold buffers on the input paths and clock buffers, which
the SPICE netlist of the front end does not hold.

Verification of the logic
-------------------------

The logic bench runs the model with both front ends through random dual-clock traffic at 100 and 77 MHz and
at other clock ratios, checks every read against a scoreboard and that no flag is raised, tries collisions in
both port orders with wordlines that do not overlap, and checks each port's row selects against a one-hot of
the registered address at every access. Directed cases then misuse each port: an edge while the port is busy
(before its wordline opens and during a write), an unknown CEN on a read and on a write, an unknown WEN, an
unknown address bit on a read and on a write, a write against the other port's stopped clock (and one after
its 100 ns cycle, which must not be flagged), and a write 15 ns after the other port's read whose next edge
comes 20 ns after it. Each case checks its flag and that the affected Q or word is unknown: 0 failures. The reset test finds 0 unknown outputs after the start-up sequence. Two
planted faults must fail their rows: two predecoder address bits swapped fail the logic bench's one-hot
check, and the replica column's dummy cells tied to the tracking wordline make the transistors read 10.1 %
faster (2.192 against 2.439 ns) while the model, which keeps k = 2, moves the other way, so the model's error
grows from 2.0 % to 18.0 % (the fault's run in the same CI run).
