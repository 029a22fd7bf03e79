Design notes
============

These notes keep each design failure met while the macro was built, with its cause and its fix, and the
figures that the design review asked to be recorded. Every figure names the bench and corner that made it.

Cell ratio and read current
---------------------------

The first-cut cell (PU 0.15/0.13, PD 0.35/0.13, PG 0.15/0.15, r = 2.7) was settled as the review asked. The
one-cell run (benches/cell_current.sp, tt) gave 53.9 uA in a different-row read and 39.2 uA in a same-row
read, a ratio of 0.728 against the 0.787 that (1 + r)/(2 + r) predicts. The simulated loss is larger because
the pass gate's overdrive falls as the stored 0 rises. The read noise margin with both wordlines on was
112 mV at fs_hot (benches/rnm.sp).

Failure: the whole macro read correctly at tt but saved only 3.3 % of the precharge charge against the forced
same-row path (function bench, tt), and the wordline pulse was only 0.8 % shorter. The cause is the light
bitline: 54 uA into about 30 fF discharges it by 0.9 V within the 480 ps pulse, so both modes run the
bitlines nearly to the bottom and the extra tracking time of the same-row path costs almost no charge. The
budget of the Darter-Bank architecture (section Budgets) had assumed about 25 uA.

Fix: the pass gates were lengthened to 0.15/0.50 and the pull-downs set to 0.25/0.25 (r = 3.3), which
halves the read current and keeps the same-row loss near a fifth. A longer pull-up was tried first and
failed the read margin (18 mV at ff_hot with PU 0.15/0.50, 84 mV with PU 0.15/0.20), so the pull-up stays at
the minimum length at that point. The figures of that cell:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - I_diff, I_same, I_same/I_diff
     - 27.3 uA, 21.5 uA, 0.787
     - cell_current, tt
   * - Read noise margin, both wordlines on
     - 116 mV at fs_hot, 154 mV at ff_hot
     - rnm
   * - Write, bitline driven low, cell flips
     - 194 ps at sf_cold
     - cell_write

The read margin at fs_hot was 16 mV above the specification's 100 mV. The section on cell write margin
gives the cell as built, whose pull-ups and pull-downs changed again.

Cell write margin
-----------------

Failure: at the sf process, 85 C and 1.32 V the cell (PU 0.15/0.13, PD 0.25/0.25) needed 731 ps of wordline
to flip (cell_write bench) and the array could not be written (make crossed). The minimum-length pull-ups
at the fast PMOS corner nearly matched the long pass gates at the slow NMOS corner, so the write sat on the
edge of its static limit. A 900 ps write pulse still left the cell unflipped in the column bench.

Fix: the pull-ups were lengthened to 0.15/0.16 and the pull-downs widened to 0.28/0.25, within the same
4.78 x 3.46 um cell. The pull-ups set the write, and the wider pull-downs return the read margin that the
longer pull-ups take away. The sweep below covers the five locked corners and the five crossings (rnm and
cell_write benches, schematic cell), with the lowest read margin and the slowest write over all ten, and the
same-row read current against the different-row one at tt (cell_current bench):

.. list-table::
   :header-rows: 1

   * - PU
     - PD
     - Lowest read margin
     - Slowest write
     - I_same / I_diff
   * - 0.15/0.13
     - 0.25/0.25
     - 116 mV (fs_hot)
     - 731 ps (sf, 85 C, 1.32 V)
     - 0.787
   * - 0.15/0.15
     - 0.25/0.25
     - 109 mV
     - 213 ps
     - 0.787
   * - 0.15/0.16
     - 0.28/0.25
     - 115 mV (fs_hot)
     - 206 ps (sf, 85 C, 1.32 V)
     - 0.804
   * - 0.15/0.20
     - 0.25/0.25
     - 95 mV
     - 173 ps
     -
   * - 0.15/0.20
     - 0.40/0.25
     - 131 mV
     - 233 ps
     - 0.853

Failure: the 0.15/0.20 and 0.40/0.25 cell was drawn first. Its wider pull-downs hold the stored 0 lower when
both wordlines are on, so a same-row read lost only 15 % of the cell current instead of 21 %, and the
replica column's same-row slowdown shrank with it. The precharge saving fell to 6.6 % on the function
pattern and 7.0 % on the timing pattern at tt, below the specification's 8 %. The 0.15/0.16 and 0.28/0.25
cell keeps the read margin of the cell before it and most of its same-row loss.

With the cell as built, the rnm bench gives 115 mV at fs_hot and 119 mV at ff, 85 C, 1.08 V, and the slowest
write takes 206 ps at sf, 85 C, 1.32 V. The cell_current bench gives 27.9 uA different-row and 22.5 uA
same-row at tt. Its operating point with a .nodeset had settled in the wrong state once the pull-ups were
lengthened, so the bench now starts the cells from .ic and reads the currents after 300 ps.

Tracking time against the controller's delay
--------------------------------------------

Failure: with the slower cell and k = 3 the saving rose only to 6.9 % (timing bench, tt). The three replica
cells took the tracking bitline to the trip point about 200 ps after the tracking wordline rose, while the
controller took about 280 ps from that point to the wordline's fall, and the tracking bitline ran on to
0.1 V because its wordline was pulled down late. The mode-dependent part of the pulse was too small a share
of it, and the tracking bitline's own charge, the same in both modes, diluted the rest.

Fix: k = 2, tracking pull-downs of 2 um, and WLEN_N decoded straight from the trip latch (a NAND of READY
and the latch) so the tracking wordlines are pulled down one gate after the trip. Reducing k lengthens the
read and raises the split at sense enable, which the corners use.

The precharge saving is still short of the specification's 8 %. The attempts, all from the timing bench
at tt:

.. list-table::
   :header-rows: 1

   * - Design
     - Saving
     - Wordline pulse, different row / same row
   * - first cut, 54 uA cell, k = 3
     - 3.3 % (function bench)
     - 0.476 / 0.480 ns
   * - 27 uA cell, k = 3
     - 6.9 %
     - 0.567 / 0.614 ns
   * - 27 uA cell, k = 2, default time step
     - 11.0 %, not reproduced with a finer step
     - 0.682 / 0.757 ns
   * - 27 uA cell, k = 2, trtol = 1
     - 7.8 %
     - 0.669 / 0.726 ns
   * - as above, WLEN_N from the trip latch
     - 7.8 %
     - 0.662 / 0.719 ns
   * - as above, latch tail held at VDD
     - 7.7 %
     - 0.662 / 0.719 ns
   * - as above, k = 1
     - 6.7 %
     - 0.959 / 1.090 ns

The same-row path lengthens the pulse by about 57 ps, which costs 8 x 27 uA x 57 ps, about 12 fC, against
some 125 fC a read. Most of the rest is the pulse's fixed part: about 300 ps from the tracking bitline's
trip point to the wordline's fall, during which the main bitlines keep discharging, and the tracking
bitline's own charge as it overshoots to about 0.2 V. With k = 1 the longer tracking time drives the main
bitlines towards saturation and the saving falls. The next step is a shorter path from the trip to the
wordline's fall (a stronger WLEN driver and wordline NAND) and a sharper trip detector.

Sense enable, isolation and the amplifier's own precharge
---------------------------------------------------------

Failure: three reads in the function bench at tt returned the inverse of the stored word. The sense
amplifier's isolation closed 87 ps before SE rose, because both were decoded from the trip latch and the
isolation gate had far less load. With the isolation closed and SE still low, the amplifier's own
precharge is on, so it wiped the split and the latch resolved on its offset.

A first fix closed the isolation one inverter after SE. The column bench then misread at ff_hot, where SE
rose over 150 ps while the latch was still tied to the bitlines. The fix that stands drives SE and ISO_N
from one light NAND of the latched trip and the write flag, so they move together, slows the turn-on of
the amplifier's internal precharge to about 400 ps (NMOS 0.15/2.0), and holds the latch's tail at VDD
through a 0.5 um PMOS while SE is low. Before that hold, the floating tail let the latch pair leak the
reference bitline into the falling one, and the reference drooped by 80 mV in every read.

Failure: at the ss process, 85 C and 1.08 V the column bench, whose cycles are 5 ns long, misread same-row
reads of port B (split -125 mV). The slow 0.15/2.0 pull-down took the amplifier's precharge more than 1.4 ns
to turn on after SE fell, so the latch still held the last word when the next access opened the isolation,
and it drove 0.3 V of that word into the bitlines before the wordline rose. The precharge is now a NAND3 of
ISO_N, SE_N and ISO_D, ISO_N delayed by two slow inverters. ISO_D rises well after SE_N falls, so no
precharge pulse can come while the latch resolves. SE_N starts the precharge as SE falls, and ISO_N stops
it the moment the isolation opens, so no path from VDD into a bitline is left either. The output latch is a
set-reset latch whose inputs go idle when both amplifier nodes are high, so an early precharge cannot upset
the captured word. On the design as built the column bench reads every word at ss, 85 C, 1.08 V (splits of
291 and 278 mV) and at the five locked corners, and the sense bench resolves every case at the five corners
and the five crossings.

Simulation time step
--------------------

Failure: the forced same-row read of the timing bench came out inverted at tt (16 bit errors) while every
node looked right before sense enable. With ngspice's default trtol the time step grew to about 200 ps
across the latch's resolution, which then went the wrong way. The same deck with trtol = 1, with a 20 ps
maximum step or with reltol = 1e-4 read every word correctly and agreed within 0.6 % on the precharge
charge. Every configuration now sets trtol = 1, which costs about 30 % more CPU time. The same setting
also cleared a 'timestep too small' stop of the function bench at ff_hot.

Column bench inputs
-------------------

Failure: at ss_cold the column bench changed port B's output during a write. The bench, which has no
front end, changed the write flag, data and row selects half a cycle before the next edge, which at ss_cold
fell inside the previous access, so the write driver fired at the end of a read. These levels now change at
the clock edge, as the front end's registers would, and only the busy register's input changes half a
cycle ahead.

Column coupling
---------------

Failure: with like bitlines of neighbouring columns facing each other, a checkerboard read put every
column's reference line beside its neighbour's falling line. An array-only run with estimated loads lost 35
to 45 % of the split to this.

Fix: a VSS shield track between neighbouring columns (the estimated wire load, since replaced by the drawn
array, was written for a 3.4 um wide cell with eight tracks). The two ports' lines were already separated by a supply track.

Sense amplifier and controller details
--------------------------------------

- The amplifier's internal precharge first ran on SE alone, which held the bitlines at VDD and shorted them
  together while the isolation was open. It now runs only while SE is low and ISO_N is high.
- The trip detector was first a 2 um PMOS on a heavy node, which left the tracking bitline at 0.25 V when it
  fired. The detector's PMOS is 4 um and its node was unloaded by driving the delay chain from the latch.
- A bench of one port could not find its operating point at ss_cold; its supplies now ramp up.

Simulation time
---------------

The review asked for the CPU time of a 20 ns slice before the traffic pattern was fixed. The first 22 ns of
the function bench (four accesses, the whole macro, 3,860 PSP devices) took 75 CPU seconds at tt with KLU,
3.4 s per simulated ns; with ngspice's default solver the same slice had not finished after 150 s and was
stopped. Loosening reltol, abstol, vntol or trtol saved at most 10 %, and gear integration was slower. The
cost is device evaluation: 243 time points took 1,583 Newton iterations. The tighter time step that the
sense amplifier needs (trtol = 1) adds about 30 %. The 432 ns traffic run took 2,167 CPU seconds at tt and
1,953 to 2,167 s over the corners in the CI run of commit 05b9046, well over the specification's 600 s,
and it stopped at signoff's default 30-minute run limit until its bench raised the limit. The README's
bench table gives the other benches' times.

Read path, second cut
---------------------

The first cut's wordline fell about 200 ps after the tracking bitline tripped, because the trip node carried
WLEN's wide gates and WLEN drove sixteen wordline NANDs. The second cut senses the tracking bitline with a
5 um PMOS on a node that carries one inverter and nothing else, latches it, and drives the trip through a
6 um driver. The wordline driver's pull-up PMOS takes its source from WLEN, so the selected wordline falls
with WLEN one gate after the trip, ahead of WL_N. WLEN_N is a NAND of READY and the latched trip, and it
pulls both tracking wordlines down through 4 um devices. The latch is released only while READY is low and
WLEN needs READY high with the latch clear, so WLEN cannot turn on again within an access whatever the
delays. The sense amplifier's tail holder is gated by PCH_N, so the tail is charged only while the isolation
is closed and no path leads from VDD into a bitline through the latch.

Failures met on the way, all on the schematic with estimated wire loads:

- The first sensor fired with the tracking bitline at 0.43 V and its node went to -66 mV. A weak NMOS on
  TBL (0.15/2) coupled the falling line into the node. The NMOS was removed and READY alone resets the node.
- The sensor node moved at only 5 mV/ps while it drove WLEN's stop device. The node now carries one
  inverter, and a separate driver gives the trip.
- Two nets named trip and TRIP were one net, because SPICE names do not depend on case. The driver's output
  was renamed before any result was used.
- WLEN_N taken from WLEN let the tracking bitline run down to 40 mV. WLEN_N now comes from the latched trip
  and the pull-downs are 4 um, so the line stops at 0.38 V (read_path bench, tt).
- The controller's charge rose to 644 fC a read. A current trace showed two drivers conducting through
  slow edges (a 300 ps reset of the latch and a slow SE_N edge) and the WLEN pull-up fighting its stop
  device at the trip. A PMOS reset from READY, a 2 um SE_N pull-up and narrower WLEN pull-up and trip
  driver brought it to 611 fC, still above the first cut's 500 fC.
- k = 3 cut the saving to 7.4 % (read_path, tt), so k stays 2.

Figures of the second cut, schematic with estimated wire loads (read_path and column benches):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_hot
   * - Trip to wordline fall
     - 144 ps
     - 100 ps
   * - Tracking bitline at the trip and at its lowest
     - 455 and 379 mV
     - 651 and 576 mV
   * - Split that the latch sees against the bitline split
     - 312 of 365 mV
     - 294 of 330 mV
   * - WLEN after its fall, 8 fF more on READY (read, write)
     -
     - 7.4 and 87.5 mV peak

The target of 60 to 100 ps from the trip to the wordline's fall is not met. The path is still the sensor,
its inverter, the trip driver, WLEN and the wordline, each 35 to 70 ps, and the sensor fires cleanly only
once the tracking bitline is near 0.45 to 0.6 V. The split at sense enable therefore stays near 330 mV on
the schematic instead of 150 to 250 mV.

Charge of one different-row read by block at tt (read_path bench, block supplies probed at bench level;
the first cut's figures come from the same bench with the first cut's cells):

.. list-table::
   :header-rows: 1

   * - Block
     - First cut
     - Second cut
     - Third cut, extracted array
   * - Controller
     - 500 fC
     - 611 fC
     - 654 fC
   * - Controller while SE is high
     - 191 fC
     - 227 fC
     - 242 fC
   * - Sense amplifiers
     - 283 fC
     - 287 fC
     - 275 fC
   * - Output latches
     - 115 fC
     - 163 fC
     - 163 fC
   * - Wordline drivers
     - 43 fC
     - 23 fC
     - 30 fC
   * - Tracking end and gating
     - 28 fC
     - 49 fC
     - 55 fC

The controller's charge while SE is high was not cut, and the wider WLEN stop of the third cut raised it to
242 fC (read_path bench at tt, design as built). The drivers that still conduct through the trip edge are
the WLEN and SE drivers. The front end draws 643 fC in a read and 13 fC in an idle cycle (frontend bench,
tt, unchanged by the third cut).

Read path, third cut
--------------------

The read_path bench first ran on the extracted array here. Its .ic lines still named the schematic array's
hierarchy and voided the run, so they now use the flat storage-node names of the extraction. On the
extracted array the second cut took 155 ps from the trip to the wordline's fall at tt.

The wordline driver now has an NMOS pass gate (2/0.13) from WLEN to the wordline beside its PMOS pull-up,
driven by a small inverter of WL_N, so it conducts only while the row is selected and never fights the
pull-down. The PMOS alone stalled near its threshold and took about 100 ps after WLEN to bring the wordline
to half the supply. The WLEN read stop grew from 6 to 10 um. The trip then reaches the wordline's fall
through two gates, the WLEN stop and the pass gate, in 90 ps at tt and 66 ps at ff_hot (read_path bench,
extracted array, cell before the write-margin change). The write stop moved two delay stages later, because
the faster read path also shortened the write wordline, which at ff_hot stayed above 1.2 V for only 281 ps.
It now stays there for 319 to 354 ps.

Failures met on the way, all on the extracted array:

- A wordline supply split from WLEN, with WLEN a buffered copy, and the stronger tracking gating (own path
  3 um, stacks 6 um, 8 um pull-downs) gave 70 ps from the trip to the wordline's fall and 90 fC of
  main-bitline charge at tt. Read power rose to 442 uW and standby to 265 nA, so it was dropped. About
  165 fC a read came from the supply net, its buffer and the wider NAND, and about 110 fC from the 3 um own
  path fighting the 8 um pull-downs until WL_N rises. The 6 um stacks set the standby figure, which the
  standby bench takes while a power-up transient is still decaying.
- A PMOS switch on the tracking precharge supply, gated by WLEN_N, cut the tracking path's charge in the
  read_path bench from 165 to 85 fC and raised the saving to 11.5 %, but the standby bench read 282 nA.
  Dropped.
- Same-row stacks of 2.4 um lengthened the same-row read, and the column bench's same-row split at ss_cold
  fell to 99.5 mV, because the next read opened the isolation before the sense amplifier's slow precharge had
  finished. That precharge has since been mended (section on sense enable), but the stacks stayed at 1.2 um.
- Wider or narrower sensor PMOS and inverter moved the charge by 3 fC or less. A 10 um sensor tripped at
  578 mV but loaded TBL, and the charge rose. An NMOS differential sensor against VDD tripped at 0.76 V but
  glitched its node to 0.3 V when enabled, drew about 370 fC a read and cut the saving to 8.0 %. The simple
  PMOS sensor fires with TBL about one PMOS threshold below VDD, near 0.49 V at tt.

The tracking gating keeps its first sizes, so the split at sense enable stays near 300 mV at tt against the
150 to 250 mV that the architecture's budget asks, and a different-row read still draws close to 100 fC of
main-bitline precharge charge. The levers left are k, which changes the drawn array, and a tracking supply
switch that does not raise standby.

Front-end clock gate
--------------------

One sg13g2_lgcp_1, enabled while CEN is low or BUSY is high, gates the clock of all fourteen registers, so
an idle port's registers hold still. The busy register sits on the same gated net as the address registers,
so READY's dummy decode still starts with the address registers' clock-to-Q, and an edge with CEN high still
reaches it while BUSY is set, which clears a busy register that powered up set. The data registers became
sg13g2_dfrbpq_1, since their Q_N was unused. Figures from the frontend bench at tt (front-end supply
probed at bench level):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Charge of one read
     - 591 fC
     - 643 fC
   * - Charge of an idle cycle
     - 319 fC
     - 13.1 fC
   * - READY after the clock edge
     - 740 ps
     - 831 ps
   * - Row select after the clock edge
     - 564 ps
     - 658 ps

Initial state and time step
---------------------------

Every whole-macro bench and the column bench start the array from .ic, with the words that the pattern
expects, and the whole-macro benches also start the output latches and the registers. scripts/pattern.tcl
writes these lines in one place.

Failure: .ic on 404 nodes made the operating point cost 89 of 180 CPU s on a 22 ns slice, because every .ic
node slows each of its iterations, and .nodeset left the bitcells stuck at 0.53 V. One node of each
bistable loop (172 nodes) with the option noopiter brought the operating point to 31 s.

Failure: .ic on sense-amplifier nodes that do not exist voided the run with a syntax error. Only latch and
register nodes get an initial state.

The time step was chosen against trtol = 1 on the function bench at every corner, with the same
noopiter setting (changes in %):

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - CPU s
     - Clock-to-Q diff / same
     - Pulse diff / same
     - Charge diff / forced
   * - tt
     - 0 / 0
     - 308.5 to 264.4
     - +0.82 / +0.79
     - -0.13 / +0.04
     - -0.35 / -0.34
   * - ss_cold
     - 0 / 0
     - 371.1 to 269.5
     - +0.80 / +0.32
     - +0.53 / +0.26
     - +0.35 / -0.03
   * - ff_hot
     - 0 / 0
     - 267.9 to 248.3
     - +0.93 / +0.68
     - -0.17 / +0.19
     - -0.23 / +0.16
   * - sf_cold
     - 0 / 0
     - 345.2 to 293.2
     - +0.56 / +0.46
     - -0.08 / -0.01
     - -0.38 / 0.00
   * - fs_hot
     - 0 / 0
     - 313.7 to 266.8
     - +1.25 / +0.52
     - +0.11 / -0.01
     - -0.69 / +0.24

trtol = 2 keeps every figure within 2 %, and every configuration now sets it with KLU and noopiter. trtol = 3
moved the different-row charge by -2.09 % at tt and the saving from 7.93 to 10.25 %, so it was rejected.
These runs were made on the first cut's read path with the front-end clock gate.

Failure: on the extracted array the function bench stopped at ff_hot with 'timestep too small' at
33.47 ns, inside the same-row read of cycle 3, in the clean-clone CI run of commit 5e65b67. rshunt = 1e12
did not help. method=gear ran through but moved the different-row charge by -2.15 % at tt. A maximum step
of 100 ps instead of 200 ps in the function bench ran through at every corner and stayed within 2 % of the
200 ps runs of that CI run on every clock-to-Q, pulse width and charge at tt, ss_cold, sf_cold and fs_hot
(largest change +1.15 %, the forced charge at ss_cold), with the same bits.

Failure: with every input launched just after the clock edge, the test input TRACK_SAME, which no register
holds, changed inside the different-row read. It keeps its half-cycle timing.

Shorter patterns
----------------

The traffic pattern is 105 ns long. Port A writes checkerboard into rows 0 to 3 and port B its inverse into
rows 4 to 7, over words that start inverted, so every bit flips, and each port then reads back the other's
four rows. Port B starts 1.09 ns after time zero, so its eighth edge comes with port A's tenth, where both
ports read row 3 with overlapping wordlines. Nine reads are checked. The same-row reads with edge gaps near
+130, 0 and -130 ps moved to the function bench, whose clocks take any phase, so it checks three same-row
overlaps at every corner. The function bench now holds six cycles, and the power bench a 40 ns window of
four port A and three port B reads.

Attempts at the traffic run's CPU time (the figure is the ngspice process's own user and system time from
scripts/cpu_time.tcl, not ngspice's analysis time, which is wall-clock):

.. list-table::
   :header-rows: 1

   * - Attempt
     - CPU s
   * - 432 ns pattern, first cut, tt (CI run of commit 05b9046, analysis time)
     - 2,167
   * - 105 ns, every latch from .ic, trtol = 3, tt
     - 574.7
   * - 105 ns, trimmed .ic, trtol = 2, schematic array, tt / ss_cold / ff_hot / sf_cold / fs_hot
     - 480.7 / 531.6 / 595.3 / 558.4 / 538.4
   * - as above with latches in place of the flip-flops, tt (not kept)
     - 541.8
   * - second-cut read path on the extracted array, tt / ff_hot
     - 579.9 / 607.3

A looser reltol was the third attempt. On a 25 ns slice of the traffic run at tt, reltol = 2e-3 cut the CPU
time by 27 % and reltol = 4e-3 by 38 %, while trtol = 3 saved 5 % and moving the extracted array's coupling
capacitors to ground saved nothing. On the function bench reltol = 2e-3 saved 16 % but moved the
different-row charge by -4.2 % and the same-row pulse by -2.8 % at tt, so it was rejected by the 2 % rule.
The CPU time also grows with the machine's load: the function run at tt took 231 s with about six runs on the
machine and 324 s with eight.

A fourth attempt set trtol = 3 in the traffic deck alone, since that run judges only bits. Both settings
ran at every corner on the same design (the 0.15/0.20 and 0.40/0.25 cell of the section on write margin,
with about nine runs on the machine). Every bit matched and the supply charges moved by at most 0.37 %,
but one wordline pulse at ff_hot moved by -2.07 % (pulse widths interpolated on the 20 ps output grid), and
the CPU time fell by only 2 to 15 %:

.. list-table::
   :header-rows: 1

   * - trtol
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - 2
     - 649 s
     - 678 s
     - 670 s
     - 659 s
     - 619 s
   * - 3
     - 594 s
     - 629 s
     - 572 s
     - 559 s
     - 605 s

The 2 % rule rejects it, and the gain would not hold the run under 600 s on a loaded machine in any case.
On a 14 ns slice, vntol = 1e-4 cut the transient iterations by 5 %, and itl4 = 30 changed nothing, because
every rejected time point is a truncation-error rejection (100 of 418 at tt). An access keeps the step near
25 ps from the clock edge to the end of the precharge, about 3 ns, whatever the pattern around it.

On the design as built, with trtol = 2, the traffic run came in under the limit at every corner in the
clean-clone CI run of commit df22261 (514 to 571 s) and in a whole darter_bank run with two more traffic runs
on the machine (529 to 582 s). The next clean-clone CI run, of commit 457f843 with the same circuits and
stimuli, gave 592 to 714 s, four corners over. The figure moves with the machine's load by about a quarter,
so traffic_cpu stays in signoff/pending.

The column bench lost its first cycle, in which both ports read different rows beside each other. On the
six-cycle bench at tt a read beside the other port's write gave the lower split (port A 303 against 306 mV,
port B 314 against 319 mV), so the five cycles keep the harder case. The different-row charge is now taken
in the read beside port B's write. Five cycles cut the CI run's CPU sum from 179 to 158.5 minutes together
with the other changes of this cut.

Latch registers were no faster on the function bench either (277.4 s against 264.4 s at tt), so the
registers stay flip-flops. Each run spends about 20 s on setup and about 30 s on its operating point, and
the rest follows the bursts of access activity, not the simulated time.

Traffic run of nine accesses
----------------------------

The 105 ns traffic run of the section above came in at 549 to 597 s in a quiet clean-clone CI run and at
704 to 743 s in a busy one, so the row passed or failed with the machine's load. A run spends about 60 CPU
seconds on its netlist and operating point (the whole macro at tt: 21 s of subcircuit expansion and
parsing, then 242 iterations of gmin stepping at about 0.2 s each), and the rest follows the accesses: an
access holds the step near 25 ps for about 3 ns, and a rusage of the new run at tt gives 6,154 transient
iterations over 1,409 time points (318 rejected) for nine accesses. The simulated time between accesses
costs little.

The run now holds the nine accesses that the binding row needs. The array starts in checkerboard, and each
port writes the inverse of the checkerboard into two rows (0x55 into one, 0xAA into the other), so every
written bit flips, and reads back the other port's two rows. Port A writes rows 3 and 12 and port B rows 5
and 10. Port B's clock starts 3.039 ns after time zero, so its fourth edge comes with port A's fifth at
42 ns, where both ports read row 12, which port A wrote, with overlapping wordlines. The run is 55 ns long.
Bits, pulse widths and charges are those of the same accesses, so no setting moved.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - 55 ns, 9 accesses, signoff sim with five traffic runs and three other runs on eight cores
     - 363 s
     - 364 s
     - 358 s
     - 365 s
     - 341 s

The same deck took 257 s at tt with about five runs on the machine and 365 s with nine, so the figure
moves by about 40 % with the load. Every corner read all five checked words and the same-row overlap with
zero bit errors.

The function bench's clocks went from 10 to 6 ns with the same operations and the same +130, 0 and -130 ps
same-row offsets, because the simulated time between accesses still cost about 8 % of the run. At tt the
clock-to-Q, the wordline pulses and both charges moved by at most 0.4 % (same-row clock-to-Q 2.390 against
2.397 ns, different-row charge 107.8 against 108.2 fC), and the saving went from 10.5 to 10.9 %. At ss_cold
the same-row clock-to-Q is 3.88 ns, well inside the 6 ns cycle.

The column bench keeps five cycles: a different-row read of each port beside the other port's write, both
wordlines of one row together, port B's wordline 0.3 ns late (about half the tracking time, so port A's
replica changes mode half-way and port A's wordline closes during port B's tracking), and port B's
wordline 0.6 ns late, which opens it as port A's closes. Port B's lowest split at tt on the release came with
port A's read 600 ps ahead, outside the old +-90 ps cases. A column run costs about 11 CPU seconds an
access on top of about 23 s of set-up and operating point, so a shorter cycle does not shorten it.

Array layout
------------

layout/darter_array.tcl draws the 8T cell, the replica cell and the dummy-row cell in Magic and places 16 x 8
cells, both replica columns and a dummy row at each edge. From left to right the array holds a tie column,
replica column A, landing column A, columns 0 to 3, a tie column, columns 4 to 7, landing column B, replica
column B and a tie column. Replica column B is the mirror of A, so each port's tracking, controller and
wordline drivers sit on its own side. Rows alternate upside down, so neighbours share the VSS rail and the
wordline band, and odd columns are mirrored. Each column carries the tracks BLA, VSS, BLB, VDDA, BLBB, VSS,
BLAB, with a VSS track shared between columns, as the wire-load estimate assumed. Well and substrate ties
sit in the three 1.6 um tie columns, so every device is within 20 um of a tie. The script reads the
tracking rows from scripts/gen_array.tcl.

The main wordlines run on Metal1 across the eight columns. In each landing column both wordlines of a row
turn down off the band and climb to Metal4, which crosses the replica column to the array's edge. Every
wordline can therefore be reached at both edges: port A's drivers take WLA on the left and port B's take
WLB on the right, and the far-end inverters of the tracking gating take the other port's wordline at the
same edges. The wordlines are the only signals that cross the array. Port A's wordlines are labelled at the
left edge and port B's at the right, both on Metal4.

Each dummy row holds data-tied cells (the replica cell, QB on VDDA) with both gates on VSS, one in every
column including the replica columns. The dummy cells touch the bitlines: every main bitline and every
tracking bitline carries 18 cells, two of them in the dummy rows, so the edge rows see the same neighbours
as the others and the tracking bitlines stay matched. The dummy rows' wordlines are tied to the rail in the
middle tie column. They add two drain junctions and about 2.5 fF of wiring to each bitline, about 12 % of
its wiring, and the column bench's main-bitline charge of a different-row read rose from 98.4 to 107.7 fC
at tt with them (see the section on the tracking wordline below).

The replica cell's gate lines start at the cell's edge and cross the bitline landing pads as the wordlines
do in the bitcell. In the first cut port A's lines started at x = 1.535 um and missed the pad over the
tracking bitline, which in the bitcell couples 0.10 fF a cell to WLB, so TBLA was 6.2 % lighter than BLA0.

WLB now sits 0.21 um below WLA instead of 0.18 um. The bitline landing vias moved 0.03 um down to make room,
and that is all the band allows: WLA's gate contacts and poly ends already sit at the minimum space to the
mirrored row's. A wider space would need the pass-gate section of the cell moved down towards the n-well.

The cell is 4.78 x 3.46 um, 16.5 um2 a bit, three times the 5.44 um2 that the estimate assumed, because of
the 0.50 um pass gates and the two ports' tracks. The array with both replica columns, the landing and tie
columns, the dummy rows and the straps is 63.04 x 65.88 um (4,153 um2 by its LVS figure, 32.4 um2 a bit)
against 3,433 um2 before the redraw.

Extracted wiring capacitance (Magic, C only), from `signoff extract signoff/darter_array.toml`, read by
scripts/array_caps.tcl for the bitlines. The first cut is commit 38e882b. The estimate assumed a 25.6 um
bitline and a 34 um wordline:

.. list-table::
   :header-rows: 1

   * - Net
     - Redrawn array
     - First cut
     - Estimate
   * - BLA0, BLAB0
     - 22.95, 23.15 fF
     - 20.48, 20.47 fF
     - 12.5 fF
   * - BLB0, BLBB0
     - 23.71, 23.71 fF
     - 20.94, 20.93 fF
     - 12.5 fF
   * - TBLA, TBLB
     - 23.04, 23.94 fF
     - 19.21, 20.96 fF
     - 12.0, 12.5 fF
   * - Tracking bitline against the port's farthest main bitline
     - +1.18 % (A, BLA3), +1.17 % (B)
     - -6.20 % (A, BLA0), +0.12 % (B)
     -
   * - WLA0
     - 19.5 fF (8.7 fF to WLB0, 6.1 fF to WLA1)
     - 18.7 fF (9.9 fF to WLB0, 5.0 fF to WLA1)
     - 6.8 fF
   * - TWLA_A, TWLA_B
     - 6.26, 6.22 fF (2.7 fF to each other)
     - 10.5, 10.7 fF
     - 5.1 fF

The array's own configuration prints the bitline figures (bench array_caps) and holds the worst offset to
2 % (row tracking_bitline_match). The tracking bitlines are now 1.2 % heavier than the lightest main
bitline of their port, mostly from the Metal4 wordlines that cross the replica column above them.

Failures met while drawing:

- The first array extracted no devices, and DRC passed on it, because Magic could not find the subcells.
  The script adds its output folder to Magic's path.
- Magic then loaded the previous run's cells and painted over them, so the replica-tie fault was first
  caught only because both ties were present. The script deletes its old cells before drawing.
- Metal1 area, Via1 enclosure and one diagonal Metal1 spacing failed in the cells. The pads were enlarged.
- Without shields the tracking wordline TWLA_A coupled 14.8 fF to TWLA_B and 12.7 fF to RA_BLAB, which in a
  different-row read would lift the idle tracking wordline. VSS shields cut this to 2.4 and 0.05 fF, and
  the replica column grew from 5.60 to 6.42 um.
- In the redraw, LVS failed with a device that reached its net only through the well: port B's tracking
  wordlines leave through a gap in the VDDA strap, and the strap's far piece met the rest of VDDA only
  through the n-well tie. The two pieces are now joined under the gap on Metal2.
- WLB moved 0.03 um down failed 720 Metal1 spacings, because each landing via's Metal1 pad reached 0.03 um
  above the 0.16 um contact strip. The landing vias moved down with it.
- The first landing column ran WLA's and WLB's Metal4 at the pads' 0.48 um pitch across the replica
  column, which raised the coupling of WLA5 to WLB5 from 7.9 to 11.9 fF. WLB's Metal4 now drops to the
  rail's level, 2 um from WLA's, and the coupling is 8.7 fF.

Tracking wordline on the drawn array
------------------------------------

Failure: on the first extraction each tracking wordline carried about 30 fF, 27 fF of it to its VSS
shields, against the 5 fF that the read path was sized for. The one 1 um PMOS of the selected row raised it
slowly, the wordline pulse grew, and the column bench at tt gave a split at sense enable of 544 mV and a
main-bitline charge of 165 fC (schematic with estimated loads: 351 mV and 90 fC).

Fix: the tracking wordlines moved to Metal3, 0.20 um wide, 0.5 to 0.8 um from Metal3 VSS shields, and the
replica column grew from 6.42 to 8.20 um. Each now carries about 10.5 fF, the two lines of one replica
column couple 2.0 fF, and each couples at most 0.23 fF to a replica bitline. The column bench at tt then gave
303 mV and 290 mV of split and 103 fC of main-bitline charge, and the function bench a saving of 10.3 %.

A stronger tracking gating was tried next on the Metal3 lines: the own-port PMOS at 3 um, each stacked PMOS
at 6 um, 8 um track-end pull-downs and a wider wordline NAND. At tt it cut the main-bitline charge to 84 fC
and raised the saving to 12.8 % and the early end of the different-row pulse to 16.1 % (column and function
benches). It was not kept, because writes then failed at ff_hot: the sixteen NAND inputs load WLEN, which
also sources the wordline, so the write wordline rose 120 ps later, peaked at 1.27 V and stayed above 1.2 V
for 215 ps instead of 325 ps, and the cell, which needs 450 to 500 ps there, did not flip. A lighter
variant (2 and 4 um) failed the same way. The gating can return once the write has margin of its own.

In the redrawn array each tracking wordline runs on Metal3 only from the array's edge to its farthest
tracking row, 15.6 um instead of the whole column. Port A's tracking rows are 1 and 2, whose wordlines
enter from below, where port A's controller and tracking end sit. Port B's are rows 13 and 14 and enter
from above. Each row keeps one main row between it and the dummy row. The short lines need no shields.
Each line extracts at 6.2 fF, 2.7 fF of which couples it to the other line of its replica column through
the two tracking cells' gate lines.

The tracking gates, one per row and port, still sit on the row pitch beside their port's wordline drivers,
so each tracking wordline keeps a bus along the gating column of about 62 um (18 rows). spice/darter_bank.sp
and the column bench load each line with an estimated 6.2 fF for it (Metal3 at about 0.1 fF/um). With the
extracted 6.2 fF that is about 12.4 fF a line against the 10.5 fF that the gating was sized for, and the
gating keeps its sizes (1.0 um own path, 1.2 um stacks): the tracking time at tt grew from 611 to 666 ps
(port A, column bench), most of it from the heavier tracking bitline that the dummy rows bring, which the
main bitlines share.

Each tracking gate takes the other port's row state from a small inverter (NMOS 0.3/0.13, PMOS 0.6/0.13) on
the other port's wordline at that wordline's far end, which is on the gate's own side, so no WLA_N or WLB_N
crosses the array. The inverter is part of the gating leaf (cells/darter_track_gate.sch, one per row and
port). It delays the same-row path by the inverter's switching after the other wordline crosses half the
supply, and the column bench's case with port B's wordline rising half-way through port A's tracking time
covers it.

Figures of the redrawn array against the first cut (commit 38e882b unless named), both on their extracted
arrays. The column runs are signoff/darter_array.toml's column bench, the others signoff/darter_bank.toml's
benches at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Redrawn array
     - First cut
   * - Column split, different / same row, tt
     - 311.3 / 284.0 mV
     - 307.6 / 294.9 mV
   * - Column split, different / same row, ss_cold
     - 335.8 / 308.1 mV
     - 333.4 / 323.5 mV
   * - Column split, different / same row, ff_hot
     - 284.3 / 256.4 mV
     - 285.1 / 268.5 mV
   * - Port A's main-bitline charge, different row, tt
     - 107.7 fC
     - 98.4 fC
   * - Function errors, same-row clock-to-Q, tt
     - 0, 2.417 ns
     - 0, 2.397 ns
   * - Precharge saving against the forced path, tt
     - 11.6 %
     - 10.5 %
   * - Different-row wordline pulse shorter than same-row, tt
     - 4.8 % (0.669 / 0.703 ns)
     - 8.3 % (0.618 / 0.674 ns)
   * - Precharge saving, timing bench, tt
     - 11.5 %
     - 10.5 % (README, CI run of commit c008d29)
   * - Read power, power bench, tt
     - 396.9 uW
     - 393 uW (README, CI run of commit c008d29)
   * - Standby current, standby bench, tt
     - 149.3 nA
     - 154 nA (README, CI run of commit c008d29)
   * - Traffic bit errors, tt
     - 0 (5 reads, 1 same-row overlap)
     - 0

Read power keeps only 3 uW to the specification's 400 uW. The same-row split fell by 11 to 15 mV and the
same-row pulse's lead over the different-row pulse from 56 to 34 ps. The old gating took the other port's
state from its driver's WL_N, which falls one stage before the wordline rises, so the replica entered the
slow mode ahead of the real cell. The far-end inverter switches only once the other wordline is half-way up,
as the real cell's second pass gate does. A skewed inverter (NMOS 0.6, PMOS 0.3) that switches earlier was
tried: it gave 285.3 mV of same-row split in the column bench and 5.3 % in the function bench at tt, with a
saving of 11.4 %, so the first sizes stay.

Wordline bump between the ports
-------------------------------

benches/wl_bump.sp runs on the extracted array with all sixteen wordline drivers and tracking gates of each
port, the tracking ends and every column's precharge. Row 5's wordline of one port rises with the other
port idle, so the idle wordline of the same row is held only by its driver's 2 um pull-down. The bench
prints the bump on each idle wordline, the bump on the same port's neighbouring row and the driven
wordline's rise time. Figures at ff_hot, the fastest edge (wl_bump bench, signoff/darter_array.toml):

.. list-table::
   :header-rows: 1

   * - Figure
     - Redrawn array
     - First cut (38e882b, same bench)
   * - WLB5 while WLA5 rises, WLA5 while WLB5 rises
     - 43.8, 43.6 mV
     - 50.5, 50.5 mV
   * - WLA4 while WLA5 rises
     - 29.9 mV
     - 24.8 mV
   * - WLA5 rise, 10 to 90 %
     - 109 ps
     - 107 ps

The wider Metal1 space cut the two ports' coupling in the band from 9.9 to 7.9 fF, and the Metal4 crossings
of the landing columns gave 0.8 fF of it back. The same port's neighbouring row couples more than before
(6.1 against 5.0 fF), because its Metal4 line passes 1.2 um from the next row's over both replica columns.
A bump of 44 mV leaves the idle row's pass gates far below their threshold.

Tracking rows on the redrawn array
----------------------------------

k stays 2. The column bench on the redrawn array at tt (signoff/darter_array.toml, extracted array, port A's
tracking rows 1 to k and port B's the mirror rows) gives, with each port's split taken by scripts/score.tcl
from that port's marks alone:

.. list-table::
   :header-rows: 1

   * - k
     - Port A split, different / same row
     - Port B split, different / same row
     - Port A tracking time, different / same row
     - Port A main / tracking bitline charge, different row
   * - 2
     - 312.9 / 284.0 mV
     - 311.3 / 286.9 mV
     - 666 / 701 ps
     - 107.7 / 28.3 fC
   * - 3
     - 237.1 / 221.4 mV
     - 244.3 / 224.1 mV
     - 539 / 561 ps
     - 82.1 / 31.1 fC
   * - 4
     - 211.2 / 194.9 mV
     - 213.9 / 197.0 mV
     - 493 / 506 ps
     - 73.2 / 34.3 fC

A larger k cuts the main-bitline charge but narrows the gap between the two modes' tracking times from 35
to 13 ps and raises the tracking bitline's own charge, so the precharge saving falls with it, as the section
on the read path's second cut found at k = 3. Before the redraw the same bench gave 307.6 / 294.9 mV on
port A and 318.1 / 309.8 mV on port B at k = 2. Port B's split now matches port A's, because its tracking
bitline is no longer heavier than port A's.

Crossed corners
---------------

Each block's shortest bench was run once at the crossings that the locked corners leave out (make crossed,
extracted array, one signoff sim run at a time on the circuits of commit 78f2b86: the redrawn array, the
per-port tracking gate with its far-end NAND, the amplifier's control made once a port and the data
registers clocked on writes). The corner named sets the process and the res, cap and hbt corners, and
temperature and both supplies are set over it. The column bench runs with gear integration at trtol = 4.

.. list-table::
   :header-rows: 1

   * - Crossing
     - rnm
     - cell_write flip
     - sense
     - column splits (diff / same)
     - function
   * - ss, 85 C, 1.08 V
     - 175 mV
     - 199 ps
     - 0 errors
     - 302 / 286 mV
     - 0 errors, same-row clock-to-Q 4.09 ns, saving 11.7 %
   * - ss, -40 C, 1.32 V
     - 244 mV
     - 142 ps
     - 0 errors
     - 360 / 342 mV
     - 0 errors, 2.39 ns, 10.2 %
   * - ff, 85 C, 1.08 V
     - 119 mV
     - 140 ps
     - 0 errors
     - 269 / 247 mV
     - 0 errors, 2.45 ns, 10.2 %
   * - sf, 85 C, 1.32 V
     - 206 mV
     - 206 ps
     - 0 errors
     - 283 / 269 mV
     - 0 errors, 2.11 ns, 9.4 %
   * - fs, -40 C, 1.32 V
     - 180 mV
     - 89 ps
     - 0 errors
     - 371 / 348 mV
     - 0 errors, 1.96 ns, 10.7 %

The column runs took 156 to 191 CPU s and the function runs 288 to 349 s, one at a time beside the
clean-clone CI run of commit 0e58b90. The run on commit 5303bb7, before the new tracking gate, had given the
same verdicts, with same-row splits 5 to 16 mV lower and different-row splits within 4 mV.

Every block works at every crossing. The first run of these benches, on the cell before the write-margin
change and the second-cut read path, failed at two crossings. At sf, 85 C and 1.32 V the cell could not be
written (731 ps in the one-cell bench), which the section on cell write margin mends. At ss, 85 C and 1.08 V
the column bench misread same-row reads, because the sense amplifier's own precharge had not finished when
the next 5 ns cycle opened the isolation, which the section on sense enable mends. With both mends and the
second cut's wordline driver, the column bench at that crossing still counted one wordline as two pulses,
because the driver's PMOS pull-up stalled the falling wordline near half the supply. The third cut's pass
gate removed the stall.

The design has no kit resistors or capacitors. The extracted wiring capacitors are plain capacitors that
no res or cap corner scales, so the crossing of passives against transistors does not apply.

Front end from an unknown start
-------------------------------

Failure: the reset test in Icarus, which starts with every register unknown, found 1,656 unknown outputs
after the start-up sequence. The clock gate's enable was NAND(CEN, busy_n), so with BUSY unknown the gated
clock stayed unknown and nothing ever cleared, and the row selects followed address registers that an idle
edge never loads.

Fix: the busy register is clocked on every edge through two sg13g2_buf_1, which give about the gated
clock's delay, so an idle edge clears it from any start-up state, and the clock gate's enable is CEN alone.
The A[1:0] predecoders became NAND3 with BUSY, so every row select is low while the port is idle, and READY's
dummy NAND became a NAND3 with BUSY on the same input. Gating one predecoder group is enough and keeps BUSY's
load small. A first busy clock path through a copy of the clock gate added 58.7 fC a read and raised read
power to 398.8 uW at tt, and a single buffer put BUSY 63 ps ahead of the address registers, so neither was
kept. Figures from the frontend bench (schematic front end):

.. list-table::
   :header-rows: 1

   * - Corner
     - Charge a read
     - Charge an idle cycle
     - READY after the row select
   * - tt, before
     - 642.9 fC
     - 13.1 fC
     - 175 ps
   * - tt
     - 668.8 fC
     - 55.0 fC
     - 132 ps
   * - ss_cold
     - 572.2 fC
     - 49.4 fC
     - 223 ps
   * - ff_hot
     - 789.1 fC
     - 68.4 fC
     - 88 ps

The function bench at tt keeps 0 errors, with same-row clock-to-Q 2.397 ns (2.392 ns before). At tt BUSY now
comes 36 ps before the address registers' outputs, so the old row's select can pulse briefly, but no
wordline opens because WLEN is still low then. The crossed corners of the section above were run again on
the design as built.

Timed model
-----------

The model (model/darter_bank.sv) holds the two structural front ends on the kit's cell models and a timed,
real-number core for each port. Its parameters come from four transistor runs at the corner that the model
bench is run at, all on the extracted array and the periphery's schematics:

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Parameters
   * - benches/model_array.sp
     - the array, column 0's periphery with the isolation open, the tracking bitline's precharge and the
       controller's trip input
     - C_BL, C_TBL, the wordline's load, and a cell's static read current at five bitline levels in both
       modes
   * - benches/model_periphery.sp
     - front end, controller, tracking end and gating, sixteen wordline drivers on the wordline load, eight
       columns; the tracking bitline and the bitlines are sources through 500 ohm that fall at the cell
       current's rate
     - clock to READY, READY to wordline, the trip level, trip to SE and to the wordline's fall, SE to Q,
       restore time, trip to the wordline's fall in a write, the energy of each block a read, a write and an
       idle edge
   * - benches/model_onset.sp
     - the array with row 2's wordline driver, every tracking gate and the tracking end, driven by the
       controller's WLEN of the periphery run
     - the cell's mean read current under the rising wordline, and the onsets of the bitline and replica
       currents
   * - benches/model_reference.sp, tt only
     - the whole macro, one different-row read of port A with port B idle
     - the reference clock-to-Q that model_agreement compares with

The tracking time is C_TBL (VDDA - V_trip) / (k I_track) after the replica current's onset, with k = 2
written in the model and I_track the replica's mean current over its swing. The per-cell current comes from
a cell of the array, never from the replica column, so the replica-dummy fault moves the transistors and not
the model. At tt the model reads in 2.318 ns against 2.357 ns for the whole macro (1.66 % short), with a
split of 329 mV against 314 mV at column 0 of the reference read.

Failures met on the way to that agreement, each at tt:

- The first model took the cell current at the bitline's mid-swing for the tracking as well. The real
  tracking bitline runs down to the trip at 0.49 V, where the cell's current is lower, so the model's
  tracking time was about 20 % short. The tracking current is now the mean over the swing, from the static
  curve at five bitline levels.
- The first sweep of that curve took both lines of each column down together, so the line of the stored 1
  wrote the cell at the two lowest levels and the summed current went negative. Only the lines of the stored
  0s are swept now, and the others stay at VDDA.
- With the bitlines' load taken with the sense amplifier's isolation closed (26.1 fF), the model's split was
  600 mV against the reference's 314 mV. During a read the isolation is open and the amplifier's inner nodes
  hang on the bitline, which makes it 37.1 fF.
- The wordline rises from WLEN over some 280 ps (half supply to 90 %), so a cell's current builds up slowly
  and stays below its static value through the read. The onset run drives the wordline from the controller's
  own WLEN waveform, and the model takes each current's onset (86 ps for the bitline, 77 ps for the replica)
  and the mean current after it. The controller itself in that run made the operating point fail with BUSY
  tied to READY, and cost 60 s with BUSY low, so the run takes WLEN as a source written from the periphery
  run instead.
- The reference read took 238 CPU s on a busy machine and 93 to 108 s on a quiet one, of which the operating
  point of the whole macro is about 70 s. Removing noopiter made that 140 s and gminsteps = 0 made it 288 s,
  so the header's options stay.
- Measures placed after linearize found none of the nodes that were saved for them, because linearize
  makes a new plot of its vectors alone.

Front end through the stock flow
--------------------------------

scripts/flow.tcl runs OpenROAD-flow-scripts on rtl/darter_frontend.sv as written, with the kit's slow and
fast libraries as its two corners, a 5 % derate in flow/darter_frontend.sdc and a hold repair margin of
50 ps. Failures met on the first runs, each with its fix:

- The stock power grid's TopMetal ring and straps do not fit a 53 um core (PDN-0185). flow/pdn.tcl draws
  Metal1 rails and TopMetal1 stripes instead.
- The floorplan step removed the dummy loads of READY's decode path, whose outputs drive nothing. Marking
  them do-not-touch made global_connect skip their supply pins (ODB-0383), so flow/keep_netlist.tcl turns the
  removal off instead.
- Placement removed the clock driver and READY's buffer, and buffered every port. The same hook turns
  buffer removal off, and DONT_BUFFER_PORTS is set.
- OpenSTA's fanout violation count crashed OpenROAD. flow/final_report.tcl lists the violators with
  report_check_types instead.

The repair adds 14 hold buffers on the input paths, three clock buffers and 18 tie cells, so the routed block
holds cells that the SPICE netlist of the front end does not. The hold slack depends on the 50 ps margin.

Sense amplifier offset
----------------------

benches/sense_offset.sp finds the input offset of column 0's sense amplifier and output latch by a
six-step bisection at sense enable (alterparam and reset in one run, so each mismatch sample keeps its draw).
The bitline pair is driven through two 2.2 kohm kit poly resistors, and only the lower line falls, as in a
read. The first version took 33 CPU s a sample. A shorter read window, one driver inverter for each control
line, six trials instead of nine and no reset before the first trial cut it to 3.3 s, with at most 0.2 mV
difference from a run with 2 ps steps and eleven trials on three samples. ngspice rejects a vector
expression in a measure's find, so the differential is a let vector first. With no mismatch and no split the
output latch had not resolved when it was read, so the decision is read from the amplifier's own outputs.

Planted faults of the model and the logic
-----------------------------------------

With every replica cell on the tracking wordlines (tests/faults/replica_dummies.patch), the whole-macro read
at tt takes 2.137 ns instead of 2.357 ns, while the model, which keeps k = 2 and takes its cell current from
the array, reads in 2.471 ns: its tracking wordline's onset grows under the heavier load. The model's error
goes from 1.8 % to 15.7 %, past the 10 % of model_agreement. Two predecoder address bits swapped
(tests/faults/predecoder_swap.patch) permute the rows on both ports, so every word still reads back, and the
logic bench's one-hot check counts 7,127 wrong row selects.

Failure: in the first CI run with both faults, neither was caught, because neither bench ran to the end. The
model and logic scripts refused to write into the run folder that signoff gives a fault's copy, which lies
in the original checkout's build folder. Once that was allowed, the predecoder fault stopped the logic
bench's periphery run, which waited for row 2's wordline while the swapped decoder opened another row. The
periphery run now times whichever wordline opens.

CI's CPU time
-------------

The clean-clone CI runs with the model bench, the logic bench, the flow and both new faults summed to 227.6
and 232.5 CPU minutes on eight cores, with eight simulations at a time, against the project's aim of about
170. The
same runs take about a third less CPU time on a quiet machine (the reference read took 93 to 108 s alone and
238 s beside seven other runs), so a two-core machine should sum to less, but the aim is not shown to be
met. The largest items are the 30 column mismatch samples (4,352 s in the second run), the traffic runs
(3,625 s) and the function runs (1,991 s); the model bench adds some 600 s over the five corners, and the
logic bench and the two new faults some 800 s.

Model misuse flags, power and long traffic
------------------------------------------

Failure: at 500 MHz on one port the model served every second edge and returned each word wrong but known,
with no flag. The front end's busy register reloads on an edge that comes while the port is busy, so READY
never rises again and the edge is dropped, while the address, data and write registers take the new
levels under the access in flight. The model now counts such an edge in busy_edges, makes the port's Q
unknown, and makes unknown every word that the access in flight or the dropped one may write. The access
in flight takes the reloaded registers, so a read that is followed by an early write spoils the write's
word, and the first version, which spoilt only the old access's word, left it known (logic bench, stand-in
parameters).

Failure: an unknown WEN or CEN at an edge was taken as a read, so the word and Q stayed known. The model now
counts an unknown CEN, WEN or address bit in unknown_inputs and makes unknown the words that the access may
write and Q if it may read. An unknown CEN leaves the front end's busy register unknown, so no READY rises,
and the model holds the port busy for its longest busy time after such an edge.

Failure: the collision window was the other port's previous period, so after a 77 MHz run a write 15 ns
after the other port's read, whose next edge came 20 ns after it, was not flagged. A port's cycle now runs
from its edge to its next edge or 100 ns after the edge, whichever comes first, and a write is judged against
the other port's cycle as it stands at the write's edge. A collision makes both the read's Q and the
written word unknown. Two edges at one instant are judged once both are in: a first version compared port
B's edge with port A's old cycle when both edges coincided, and flagged collisions in random traffic at 100
and 33 MHz that the testbench had kept legal.

The minimum cycle is the longest busy time at the slowest corner with a fifth to spare. The model bench at
ss_cold gave busy times of 4.35 ns (different-row read), 4.57 ns (same-row read) and 4.78 ns (write), so the
minimum cycle is 5.74 ns. The same figures at tt are 2.64, 2.75 and 2.90 ns.

Failure: the model drew 2.43 pJ a read whatever the data, which comes to 426 uW on the power bench's window
(seven reads in 40 ns, worked from the old parameters) against 393 uW on the transistors, 8.2 % high. The
periphery run's read moved all eight outputs and carried seven input changes, while on the power pattern
the outputs move 32 times in seven reads and the inputs change ten times. The periphery run now reads the
same word twice, and the write's inputs change during the second read, so the two reads split each block's
energy at tt:

.. list-table::
   :header-rows: 1

   * - Term
     - Before
     - Now
   * - Front end, a read
     - 0.749 pJ with seven input changes
     - 0.687 pJ, and 4.1 fJ an input change
   * - Controller, wordline drivers and columns, a read
     - 1.541 pJ with eight outputs moving
     - 1.344 pJ, and 22.2 fJ an output that moves

The model counts the outputs that each read moves and the input pins that change. On the power bench's
stimulus at tt it gives 399.2 uW against 393.4 uW for the transistors, 1.5 % high (model bench at tt on the
sources of commit e1f5e55). The bitline and tracking precharge is 25.1 uW in the model against 23.2 uW drawn
from VDDA. The transistor power run in the model bench took 410 CPU s beside other simulations, and the
bench's five transistor runs 624 CPU s in all at tt.

Failure: the first long traffic run took 173 CPU s for 51,544 accesses, because the model stepped a read in
1 ps steps for as long as the other port's wordline was open on the same row. Each port now publishes the
time at which its wordline will fall at its present tracking current, and the other port steps to that time
at once. The same run then took 15 CPU s, with the same reads and energies within 1e-5 pJ. A second
failure of the same run was a phase sweep in which each port took the row of the other's running read, so
both kept one row and no output ever moved. Port A now picks its rows and port B follows.

The logic bench holds a case for each flag: an edge while busy on each port (port A before its wordline
opens, port B during a write), an unknown CEN with a read and with a write, an unknown WEN, an unknown
address bit on a write and on a read, a write 50 ns after a read of a port whose clock then stops, a write
after that port's longest cycle (no flag), and the write 15 ns after a 77 MHz port's read whose next edge
comes 20 ns after it. Each case checks its flag count and that Q or the word is unknown, and every phase of
random legal traffic checks that no flag of any kind was raised. With the block runs of tt the bench gives
0 failures and the reset test 0 unknown outputs (signoff sim of the logic bench at tt on the sources of
commit e1f5e55). The model bench at ff_hot gave busy times of 1.86, 1.93 and 2.03 ns and a same-row
clock-to-Q of 1.68 ns.

Read path, fourth cut
---------------------

The sense amplifier's own precharge control (an SE inverter, a NAND3 and a two-stage delay, 11 of its 22
devices) is now made once a port in the controller, as PCH_N, a NAND3 of not BUSY, not READY and not SE.
BUSY rises well before the isolation opens, and SE falls only after BUSY and READY, so the amplifier's
precharge stays off from the start of the access until its latch has been read, and on through the whole
idle time. The amplifier has eleven devices and a PCH_N pin, and so has darter_column. The data registers
of the front end are clocked only on writes, through a second sg13g2_lgcp_1 enabled by a NOR of CEN and
WEN, since the write driver looks at them only while WREN is high.

Charge of one different-row read by block at tt (read_path bench, extracted array, block supplies probed):

.. list-table::
   :header-rows: 1

   * - Block
     - Release
     - Design as built
   * - Controller
     - 654 fC
     - 697 fC
   * - Sense amplifiers
     - 275 fC
     - 180 fC
   * - Output latches
     - 163 fC
     - 167 fC
   * - Wordline drivers
     - 30 fC
     - 30 fC
   * - Tracking end and gating
     - 55 fC
     - 55 fC
   * - Main bitlines (VDDA)
     - 82.2 fC
     - 84.5 fC
   * - Tracking bitline (VDDA)
     - 25.7 fC
     - 25.7 fC

The timing of the read is unchanged: the clock reaches the wordline's 50 % in 1,135 ps (1,102 ps), the
trip reaches the wordline's 50 % in 89 ps, the split at SE is 317 mV (313 mV) and the precharge saving
at the sources of this bench is 9.3 % (9.4 %), all at tt (read_path).

The output latches' charge depends on how many outputs change, and the read_path bench starts them from
its operating point, so their figure moved between 117 and 167 fC from run to run with the same latch.

The front end's data registers clocked on writes only cut its charge in a read from 668.8 to 517.3 fC, and
the second clock gate raised an idle cycle from 55.0 to 68.8 fC (frontend bench, tt). READY comes 855 ps
after the clock edge (842 ps before). The OpenROAD flow still routes the front end with no violation, with
3.75 ns of setup slack and 0.06 ns of hold slack over its slow and fast corners (scripts/flow.tcl).

The controller's charge in the same read, split by gate on a copy of the read_path deck whose controller
PMOS sources sit on separate supplies (2 to 7 ns, tt, before the write stop below was widened): WLEN pull-up with the open wordline 159 fC, SE gate
and driver 149 fC, sensor and trip latch 94 fC, PRE_N 72 fC, trip driver 45 fC, PCH_N 45 fC, delay chain
35 fC, WLEN_N 29 fC, isolation 27 fC, input inverters 23 fC, DONE_N 8 fC. The 300 fC that the controller
should reach is less than the loads alone: WLEN and the wordline it sources take about 110 fC, PRE_N about
60 fC and SE about 55 fC.

The column bench now holds every column's periphery. With column 0 alone in full, port A's different-row
read drew 98.8 fC of main-bitline charge, against 82 fC in the read_path bench. The other port's write was
not the cause: the same bench with port B idle in that cycle drew 98.5 fC (a copy of the column deck, tt).
A sense amplifier's inner nodes hang on its bitlines through the open isolation and carry part of the
read's discharge, which VDD restores after SE, so a column without one draws more from VDDA than the macro
does. With all eight columns the bench gives 84.7 fC (column bench, tt, design as built).

Faster wordline, attempts
~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt below was run on a copy of the read_path deck at tt with the amplifier precharge in the
controller. Detect is trip_n falling through half the supply, and the wordline is off below 0.4 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - CLK to WL
     - Detect to WL off
     - Split at SE
     - Main bitlines
     - Saving
   * - release
     - 1,102 ps
     - 143 ps
     - 313 mV
     - 82.2 fC
     - 9.4 %
   * - WLEN from a NAND3 and an 8/6 um inverter, wordline through its pass gates
     - 838 ps
     - 217 ps
     - 449 mV
     - 122 fC
     - 7.1 %
   * - WLEN pull-up of 8 um split from a 10 um stop on the trip, pass gates on WLEN's shared diffusion
     - 816 ps
     - 147 ps
     - 408 mV
     - 108 fC
     - 8.3 %
   * - wordline from VDD through a 2 um PMOS, WLEN from a 4/4 um inverter
     - 797 ps
     - 238 ps
     - 467 mV
     - 134 fC
     - 6.6 %
   * - wordline from VDD through a 1 um PMOS, the size of the tracking gate, WLEN stop on the trip
     - 859 ps
     - 186 ps
     - 418 mV
     - 112 fC
     - 7.6 %
   * - as above with a 6 um series pull-up on ready_n
     - 840 ps
     - 202 ps
     - 420 mV
     - 113 fC
     - 8.0 %

None was kept. With a 2 um wordline PMOS the wordline rose 45 to 50 ps ahead of its tracking wordline,
because the tracking wordline is raised by the 1 um gating PMOS of the selected row. A 1 um PMOS brought
the two within 5 ps, but the split and the bitline charge stayed high. In the release the selected
wordline is sourced from WLEN through its pass gates, and WLEN rises through two PMOS in series, so the
wordline is still well below the supply while the replica cells already see a full tracking wordline. The
cells then run below their full current through the tracking time, and the release's split of about
300 mV at k = 2 owes part of its size to that. Every version that drove the wordline to the supply early
gave 410 to 470 mV and 108 to 134 fC at k = 2, and the saving fell to 6.6 to 8.3 %, because the replica's
same-row slowdown is smaller than the cell's (column bench, tt: the same-row tracking time is 7 % longer
while the bitline slope falls 16 %). A wordline at 0.7 ns after the clock therefore needs a larger k, or a
trip nearer the precharge level, before it can keep the saving and the charge row.

The trip level did not move in any version: trip_n falls with the tracking bitline at 0.50 to 0.53 V at tt.
A 1 um sg13_lv PMOS at tt carries 1.1 uA at 0.4 V and 17 uA at 0.6 V of source-gate voltage (a DC sweep,
not kept), so the sensor only fires some 0.6 V below VDDA, and the 5 um device adds its own delay on the
falling line. A trip near 0.9 V needs a level shift or an auto-zeroed stage, which were not tried.

Failure: a sensor header (8 um PMOS on ready_n) and trip resets delayed by two inverters behind ready_n, meant
to stop the sensor and its reset from conducting against each other as READY falls, cut the sensor's
charge only from 94 to 83 fC, loaded ready_n so that WLEN rose 416 ps after READY, and left WLEN at 176 mV
after a write (read_path, tt). It was dropped. With the amplifier precharge in the controller WLEN comes
back to 217 mV after a write at tt with 8 fF more on READY (157 mV in the release).

Failure: that figure was not a second WLEN pulse. The bench takes the highest WLEN from 100 ps after WLEN
crosses half the supply, and the write stop, a 2 um NMOS in series with the 10 um read stop, was still
pulling WLEN and the written wordline down then. An 8 um write stop brings the figure to 38.7 mV after a
write and 16.8 mV after a read at tt, and to 11.4 and 6.6 mV at ff_hot, all with 8 fF more on READY
(read_path).

The design as built was run at the locked corners with signoff sim, one bench and corner at a time
(extracted array, periphery from its schematics):

.. list-table::
   :header-rows: 1

   * - Corner
     - Function errors
     - Same-row clock-to-Q
     - Saving, function pattern
     - Column splits (diff / same)
     - Main-bitline charge
   * - tt
     - 0
     - 2.42 ns
     - 10.4 %
     - 316 / 300 mV
     - 85.1 fC
   * - ss_cold
     - 0
     - 3.93 ns
     - 11.6 %
     - 337 / 329 mV
     - 89.9 fC
   * - ff_hot
     - 0
     - 1.69 ns
     - 7.7 %
     - 291 / 272 mV
     - 84.1 fC
   * - sf_cold
     - 0
     - 3.04 ns
     - 10.7 %
     - 312 / 299 mV
     - 84.0 fC
   * - fs_hot
     - 0
     - 3.14 ns
     - 10.7 %
     - 301 / 280 mV
     - 81.6 fC

The saving is held at tt only, and the release did not record it at ff_hot. At the crossing of the ss
process, 85 C and 1.08 V, where the amplifier's own precharge once ran late, the column bench reads every
word with splits of 297 and 284 mV, and the sense bench resolves every case. At tt the timing pattern's
saving is 11.7 % (10.5 % in the release), read power 352 uW (393 uW), standby 153.9 nA (154 nA), the
sense amplifier's offset sigma over 30 samples 8.6 mV (8.5 mV), and the model reads within 1.9 % of the
whole-macro read (model bench). The traffic run reads every word with 0 bit errors at tt in 263 CPU s with
about four simulations on the machine, the logic bench counts 0 failures and 0 unknown outputs, and the
script tests pass.

The controller's charge split by gate on the design as built (the same copy of the read_path deck, tt)
put 79 fC on the trip latch and its reset: as READY falls, the 2 um reset PMOS of trip_n conducts against
the gain stage's 3 um NMOS until the sensor has been reset, and the sensor cannot reset while the tracking
bitline is still low. A second PMOS in series with the reset, gated by the sensor node, removed the fight
and brought the controller to 666 fC, but its gate loaded the sensor node, so the trip came later, the split
at SE rose from 317 to 331 mV and the main-bitline charge from 84.5 to 88.5 fC (read_path, tt). It was not
kept. A 10 um header on the sensor PMOS gated from busy_n, which falls before READY, raised the controller
to 718 fC and left 76 fC on the latch and reset (read_path, tt), so the sensor PMOS was not the one
conducting. The fight lasts as long as the 0.3 um sensor reset takes to bring the sensor node down, and a
stronger reset or a weaker trip_n reset is the next thing to try.

Still open in this cut: the trip level, so the split at SE stays near 300 mV and the main-bitline charge
near 85 fC at k = 2; the controller's 697 fC against 300 fC; the clock to the wordline at 1.14 ns against
0.7 ns, which a larger k has to come before; and read power against 330 uW.

Input setup and hold
--------------------

benches/setup_hold.sp finds the setup and hold time of each front-end pin against CLK by a bisection in
one ngspice run. Each trial takes one clock edge and moves one pin group once, with the registers started
from .ic on the flip-flops' slave nodes. The address and the data move together on a write, each on its own
bracket, because their registers and outputs are separate. WEN and CEN are searched in both directions,
five searches for setup and five for hold, each of two bound trials and nine steps.

Failure: the first version set each trial's pin times with alterparam and reset, and took 12 to 17 s of
wall time a trial at tt on the loaded machine, some 30 minutes a corner. On a copy of the run's deck, a
reset took 2.4 s to parse the netlist again, and each trial's operating point took about 2 s of gmin
stepping. The trials now change
the pin sources with alter, which keeps the parsed circuit. Taking the address and the data in the same
trials cut twelve searches to ten. The runs then took the CPU times below (signoff sim of the setup_hold
bench at each corner, with four to eight runs on the machine), above the ten minutes that the benches of
the specification's rows keep to at three corners. This bench holds no row and is not part of CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - CPU time
     - 717 s
     - 664 s
     - 560 s
     - 658 s
     - 622 s

Failure: the data figures of the first runs at tt and ss_cold printed 0, because every later search wrote its
empty data bracket over the address and data search's. The deck now keeps the first search's, and both corners
were run again with it. They gave the same brackets, and took 544 CPU s at ss_cold and 570 CPU s at tt.

The registers' clock runs through the clock gate (sg13g2_lgcp_1) and its driver (sg13g2_buf_4), so the hold
times of A and D come out larger than a bare flip-flop's, and on the kit cells' schematic netlists their
setup times come out negative (the datasheet, section Timing, says why it gives them none). CEN reaches the
clock gate's latch and the busy register through one inverter, and its setup time is positive.

Onset run on the redrawn array
------------------------------

Failure: on the redrawn array the model bench's onset run stopped at its first time step with 'timestep too
small' on the tracking bitline's current probe, while its operating point had converged. Removing the
0.3 fF coupling between the tracking bitline and VDDA, which lies across the probe, let it run, and so did
ngspice's Sparse 1.3 solver with every capacitor in place. A 1 ohm resistor in series with the probe moved
the failure to another bitline's probe.

Fix: the onset deck selects Sparse 1.3 (.option sparse), since KLU's first factorisation of this small run
failed. Sparse gives a read current of 24.41 uA and a bitline onset of 86.9 ps at tt, the same as KLU with
the coupling removed (24.42 uA, 87.0 ps). The replica's onset differs, 81 ps on Sparse against 53 ps on KLU
without the coupling, so the model takes Sparse's.

Periphery run at ss_cold
------------------------

Failure: in the clean-clone CI run of commit 2560e75 the model bench stopped at ss_cold, because the energy of
an output that flips came out at -0.0015 pJ. Its periphery run reads one word twice and takes the flip's
energy from the difference of the two reads' column energy. With the amplifiers' precharge now driven once
a port from PCH_N, which waits for BUSY to fall, the first read's restore at ss_cold ran past the 5.5 ns
window into the second read's (0.229 against 0.241 pJ), and the second read's into the write's (0.141 pJ,
where every other corner reads zero).

Fix: the periphery run's edges are 7 ns apart. At ss_cold the two reads then draw 0.376 and 0.236 pJ from the
columns and the write none, which gives 0.0174 pJ a flipped output, as at sf_cold and fs_hot (signoff sim
of the model bench at ss_cold).

Column mismatch sample at tt
----------------------------

Failure: in the same CI run the column bench's tenth mismatch sample at tt stopped at 8.5 ns with 'timestep
too small' on an input driver's node. The deck alone failed the same way. Sparse 1.3 with trapezoidal
integration ran it (278 CPU s), and so did KLU with gear integration (255 CPU s), against about 200 s for
the other samples. Their figures agree within 0.3 % on both splits and within 1.2 % on the charges, and
the same-row tracking times within 1.9 %.

Fix: the column deck runs with gear integration, which keeps KLU.


CI's CPU time on the redrawn array
----------------------------------

Failure: the clean-clone CI run of commit 2560e75 summed to 265.5 CPU minutes on eight cores, against the
150 aimed at, and a two-core machine would need more than CI's 120 minutes of wall time. With every
column's periphery on the redrawn array, one column run took 251 CPU s at tt (signoff sim, three runs at a
time), and the column bench runs 35 times in the macro's configuration (five corners and 30 mismatch
samples) and three more in the array's. ngspice's own account (rusage) of the same deck run again gives 5,942 Newton
iterations over 1,036 accepted and 371 rejected time points, 246 s of device evaluation against 15 s of
factoring and solving, and 15 s of parsing and subcircuit expansion before the operating point. The time
goes into evaluating some 3,000 PSP transistors per iteration (1,440 of them in the extracted array), so
only fewer devices or fewer iterations make a run cheaper.

Attempts on the column deck at tt, each against the deck as it stood (splits, port A's main-bitline charge
of a different-row read, Newton iterations of the transient):

.. list-table::
   :header-rows: 1

   * - Deck
     - Splits, diff / same (mV)
     - Charge (fC)
     - Iterations
   * - gear, the configuration's trtol = 2
     - 317.0 / 288.5
     - 92.96
     - 5,726
   * - trapezoidal, trtol = 2
     - 318.0 / 286.9
     - 93.65
     - 4,277
   * - trapezoidal, trtol = 4
     - 297.5 / 282.7
     - 88.19
     - 3,467
   * - gear, trtol = 4
     - 316.9 / 287.1
     - 92.54
     - 4,723
   * - gear, reltol = 2e-3
     - 316.9 / 287.1
     - 92.54
     - 4,588
   * - gear, trtol = 7, maximum step 50 ps
     - 313.2 / 283.7
     - 91.46
     - 3,990
   * - gear, the unread columns' output latches as capacitors
     - 317.2 / 288.4
     - 93.40
     - 5,731
   * - the latches as capacitors, gear, trtol = 4
     - 317.0 / 286.7
     - 93.34
     - 4,664
   * - the same with trtol = 7, maximum step 100 or 200 ps
     - 307.6 / 278.6 and 307.8 / 277.3
     - 91.92 and 93.65
     - 3,919 and 4,043
   * - the same with abstol = 1e-10 and vntol = 1e-5
     - 316.9 / 286.9
     - 93.33
     - 4,576

The trapezoidal rule stays out for the mismatch sample that it could not finish, and trtol = 7 moves the
splits by 1.2 to 3 %. Fix: the unread columns' output latches stand as their load on SE (3 fF) and on each
amplifier output (1.3 fF), and gear runs at trtol = 4. Against the deck before, signoff sim of the column
bench gave at ss_cold 342.8 / 311.8 mV against 342.1 / 314.9 mV and 100.6 against 101.3 fC (174 against
248 CPU s), and at ff_hot 288.7 / 258.6 mV against 289.3 / 260.5 mV and 90.9 against 91.6 fC (187 against
253 CPU s), about 27 % less CPU time with every figure within 1 %. The array's configuration drops its own
column bench, since the macro's configuration runs the same bench on the same extracted array at every
corner and sample.

The whole-macro power run ran three times a CI run: in the power bench, in the model bench at tt for the
model's power, and again in the planted fault replica_dummies, which runs the model bench at tt (347 CPU s
each). Fix: the power bench runs the block runs at tt and the model on its own pattern, and the model bench
keeps only its reference read. signoff sim of the power bench at tt gives the same figures as before
(355.7 uW, the model 1.575 % apart), with 122 CPU s of block runs beside the 346 s power run, and the model
bench at tt now takes 206 CPU s in all.

The clean-clone CI run of commit 0e124d5, with both fixes, took 30 minutes and 196.6 CPU minutes, its column
runs 156 to 182 CPU s; that of commit 78f2b86, with the tracking gate of the next section, took 33 minutes
and 211.1 CPU minutes, its column runs 164 to 199 s. The sum stays above the 150 aimed at. The 35 column runs
alone are 98 to 108 CPU minutes, and the rows that need them, the splits at five corners and on 30 mismatch
samples, are the specification's. A cheaper column run needs fewer devices in the bench or fewer cases,
which its rows do not leave, so this stays open.

Same-row tracking onset
-----------------------

Failure: a same-row read's tracking time grew by only 5 % over a different-row read's (745 against 708 ps,
port A, column bench at tt in the clean-clone CI run of commit 0e124d5), while its bitline slope fell by
16 % (0.556 against 0.659 mV/ps), so every same-row split sat below its different-row split (287 against
317 mV). The block runs give the replica 21 % less current on the same-row path, which alone would lengthen
the tracking by about a quarter. Probing the tracking buses in the case with both wordlines of row 6 rising
together (the same deck with the buses saved) showed the cause: port A's own tracking wordline crossed half
supply at 13.165 ns, but the other-port tracking wordline only at 13.402 ns, 256 ps after the other port's
wordline, so the replica ran at its different-row rate for the first third of its tracking time. The late
edge came through the far-end inverter and two PMOS in series (1.2 um each) into a bus that carries the
drains of all sixteen rows' gates.

Attempts on the tracking gate at tt, same deck, with the other-port tracking wordline's half-supply crossing
in that case, port A's same-row tracking time and the same-row split:

.. list-table::
   :header-rows: 1

   * - Gate
     - Other-port tracking wordline (ns)
     - Same-row tracking (ps)
     - Same-row split (mV)
   * - two-stacked pull-up 1.2 um, far-end inverter 0.6 / 0.3 um (before)
     - 13.402
     - 745
     - 287
   * - inverter skewed to 0.3 / 0.6 um
     - 13.363
     - 747
     - 289
   * - stack 2.4 um, skewed inverter
     - 13.356
     - 763
     - 297
   * - stack 2.4 um, inverter as before
     - 13.393
     - 760
     - 295
   * - only the far device 2.4 um, skewed inverter
     - 13.405
     - 733
     - 282
   * - a far-end NAND of the other wordline and the own row (from WL_N through a small inverter), one
       1.2 um pull-up, NAND NMOS 0.6 um
     - 13.306
     - 771
     - 300
   * - the same with a 1.0 um pull-up
     - 13.310
     - 759
     - 294
   * - the same with a 1.6 um pull-up and NAND NMOS 0.8 um
     - 13.292
     - 770
     - 299

A wider stack loads WL_N and the bus as much as it adds current. Fix: the NAND with one 1.2 um pull-up, which
puts the same 0.9 um of gate on the other port's wordline as the inverter did and adds three small devices a
row. The other-port tracking wordline now comes 96 ps earlier, and the same-row tracking time grows by 8.5 %
over the different-row one at tt (771 against 710 ps), still short of the slope's 16 %. The rest of the lag is
the other wordline's own rise behind WL_N, the NAND and the bus. signoff sim of the column bench with the new
gate gave same-row splits of 300 mV at tt, 325 mV at ss_cold and 269 mV at ff_hot (287, 312 and 259 mV
before), with the different-row splits within 0.5 % and port A's same-row main-bitline charge 4 fC higher
(90.0 against 86.1 fC at tt).
