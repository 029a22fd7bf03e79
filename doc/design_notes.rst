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
plan's budget had assumed about 25 uA.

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

Fix: k = 2, a WLEN_N inverter twice as strong and tracking pull-downs of 2 um, so the tracking bitline
stops near 0.36 V. The timing bench at tt then gave a saving of 11.0 % and a wordline pulse 9.8 % shorter in
a different-row read (0.68 ns against 0.76 ns). Reducing k lengthens the read and raises the split at sense
enable, which the corners can use.

Isolation closing before sense enable
-------------------------------------

Failure: three reads in the function bench at tt returned the inverse of the stored word. The sense
amplifier's isolation closed 87 ps before SE rose, because both were decoded from the trip latch and the
isolation gate was the faster of the two. With the isolation closed and SE still low, the amplifier's own
precharge is on, so it wiped the split and the latch resolved on its offset.

Fix: the isolation now closes one inverter after SE rises (ISO_N is decoded from SE), as the sense
amplifier requires.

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
3.4 s per simulated ns, and more than 130 s with ngspice's default solver. Loosening reltol, abstol, vntol
or trtol saved at most 10 %, and gear integration was slower. The cost is device evaluation: 243 time
points took 1,583 Newton iterations. The 432 ns traffic run is therefore expected near 1,300 CPU seconds a
corner, over the specification's 600 s.
