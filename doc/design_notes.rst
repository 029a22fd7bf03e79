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
the minimum length. The figures of the cell as built:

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

The read margin at fs_hot is 16 mV above the specification's 100 mV, which is the narrowest margin of the
cell.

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

Fix: a VSS shield track between neighbouring columns (spice/darter_array_load.sp is written for a 3.4 um
wide cell with eight tracks). The two ports' lines were already separated by a supply track.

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
