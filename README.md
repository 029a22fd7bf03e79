# Darter-Bank

Darter-Bank is a 16-word by 8-bit true dual-port SRAM macro on IHP SG13G2 (sg13_lv MOS, 1.2 V, 1.08 to
1.32 V, -40 to 85 C) for inter-core mailboxes. Both ports read and write on their own asynchronous clocks.
Each row is one word, so every access opens all eight columns of one row. The macro is built for low
bitline read energy: each port times its reads from a replica column whose tracking wordline is driven
through one-stacked and two-stacked PMOS from the selected row's wordlines, so the replica slows down
exactly when both ports open the same row, and a different-row read ends its wordline pulse early.

This release has every block at transistor level and the bitcell array with both replica columns drawn in
Magic. Signoff simulates the array's extracted layout wherever the array is used, and the periphery from its
schematics. The timed model, the logic flow and the datasheet are still to come (signoff/pending lists them).

## Block diagram

```
 CLKA CENA WENA AA[3:0] DA[7:0]                      CLKB CENB WENB AB[3:0] DB[7:0]
        |                                                    |
 +------v-------+  +----------+                +----------+  +------v-------+
 | port A front |->| WL drv A |==WLA[15:0]==>  |          |  | port B front |
 | end (regs,   |  |          |                |  array   |<=| end          |
 | NAND-NOR dec)|  +----+-----+                | 16 x 8   |  +--------------+
 +------+-------+       | WLA_N[15:0]          | 8T-DP    |  WL drv B
        |          +----v---------------+      | + replica|
        |          | tracking gating,   |=TWL=>| col A, B |
        |          | one per row        |      |          |
 +------v-------+  +--------------------+      |          |
 | controller A |<--TBLA-----------------------|          |----TBLB--> controller B
 +------+-------+                              +----+-----+
        | PRE_N, WREN, SE, ISO_N                    | BLA/BLAB[7:0]   BLB/BLBB[7:0]
 +------v---------------------------+   +-----------v----------------------+
 | column A x8: precharge, write    |   | column B x8                      |
 | driver, latch SA, output latch   |   |                                  |
 +------+---------------------------+   +------+---------------------------+
        QA[7:0]                                QB[7:0]
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLKA, CLKB | input | port clock; a rising edge starts an access |
| CENA, CENB | input | chip enable, active low (high is a no-operation) |
| WENA, WENB | input | write enable, active low (high reads) |
| AA[3:0], AB[3:0] | input | row address |
| DA[7:0], DB[7:0] | input | write data |
| QA[7:0], QB[7:0] | output | read data, held until the port's next read, 10 fF load |
| TRACK_SAME | input | test input; high forces both ports' tracking onto the same-row path |
| VDD | supply | periphery and replica holders |
| VDDA | supply | bitcells, replica cells and the precharge of the main and tracking bitlines |
| VSS | supply | ground |

A write to a word that the other port accesses in an overlapping clock cycle is outside the
specification. Both supplies take the same value.

## Results

Figures from the schematic with the estimated wire loads of spice/darter_array_load.sp, at tt (1.2 V,
27 C) unless a corner is named. After `make check` the full table is in
build/signoff/darter_bank/spec/table.md.

| Row | Figure at tt | Over the corners | Limit | Source |
|---|---|---|---|---|
| function errors (wrong bits, missed samples, stray wordline pulses) | 0 | 0 at every corner | 0 | schematic |
| same-row clock-to-Q, 10 fF | 2.03 ns | 3.27 ns at ss_cold | at most 5 ns | schematic |
| split at sense enable, different row | 522 mV | lowest 488 mV at ff_hot | at least 100 mV | schematic |
| split at sense enable, same row | 452 mV | lowest 424 mV at sf_cold | at least 100 mV | schematic |
| splits on 30 mismatch samples | lowest 464 / 405 mV | | at least 100 mV | schematic |
| precharge saving against the forced same-row path | 8.2 % | | at least 8 % | schematic |
| supply power, both ports reading random rows | 361 uW | | at most 400 uW | schematic |
| standby current, clocks stopped | 153 nA | | at most 200 nA | schematic |
| read noise margin, both wordlines on | 180 mV | lowest 116 mV at fs_hot | at least 100 mV | schematic |
| traffic bit errors, 40 reads, 3 same-row overlaps | 0 | 0 at every corner | 0 | schematic |
| traffic CPU time | 2,167 s | 1,953 to 2,167 s | at most 600 s | schematic |
| different-row wordline pulse shorter than same-row (stretch) | 8.1 % | | at least 15 % | schematic |
| standby current at ff_hot (stretch) | | 4,664 nA | at most 2,000 nA | schematic |
| tracking wordlines after a long idle (the project's row) | 0.007 mV | | at most 100 mV | schematic |

The figures come from the CI run of commit 05b9046 on 2026-12-20 (54 minutes on eight cores), whose
circuits are those of this release.

Rows that are not met at a corner, and every part not built yet, stand in signoff/pending with their
figures.

## Set-up and tests

The project needs the machine's ngspice 45, xschem, Magic, Netgen, KLayout, Tcl 8.6, GNU make, the IHP
SG13G2 kit under `$PDK_ROOT` and the `signoff` command. `signoff` is the sign-off: its last line is SIGNOFF PASS only when
every check passed, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending.

Run the function bench at tt:

    make all && signoff sim signoff/darter_bank.toml function --corner tt

Pass the tests (the script tests, then `signoff run` whole on each configuration in signoff/):

    make check

`bash .ci/run` installs what is missing, builds from source, runs `make check` and prints the CPU time of the
whole run.

Run each block's shortest bench at the crossed corners that the locked corners leave out (slow process hot at
1.08 V and cold at 1.32 V, fast process hot at 1.08 V, and the skewed processes at the other end of
temperature and supply). It is not part of CI, and its logs land in build/crossed/:

    make crossed

## Layout of the sources

| Path | Contents |
|---|---|
| cells/*.sch | xschem leaf cells, netlisted into build/netlist/ at build time |
| spice/ | the levels above the leaves: array (generated by scripts/gen_array.tcl), column, port, macro |
| layout/darter_array.tcl | the Magic script that draws the bitcell, the replica cell and the array into build/layout/ |
| rtl/darter_frontend.sv | the port front end, structural SystemVerilog of kit cells, turned into SPICE by scripts/sv2spice.tcl |
| benches/ | ngspice decks; the whole-macro benches take their stimulus from scripts/pattern.tcl and are scored by scripts/score.tcl |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
| tests/ | tests of the Tcl scripts, with their inputs in tests/cases/, and the planted faults in tests/faults/ |

## Benches

| Bench | Circuit | Figures | CPU s at tt |
|---|---|---|---|
| function | whole macro, 13 cycles of 10 ns, both ports | errors, clock-to-Q, wordline pulses, precharge saving | 480 |
| traffic | whole macro, 100 and 77 MHz, 432 ns | bit errors, reads checked, same-row overlaps, CPU time | 2,167 |
| column | array, every column's precharge, column 0's periphery, both ports' controllers and replicas | lowest split of each mode | 159 |
| power | whole macro, both ports reading random rows | supply power | 781 |
| standby | whole macro from a supply ramp, clocks stopped | current, tracking wordline level | 34 |
| rnm | one bitcell, DC | read noise margin | about 2 (whole signoff sim, wall time) |
| timing | whole macro, 5 cycles, design use only | as function | about 140 |

The CPU seconds are ngspice's analysis time in the same CI run; the rnm figure is the wall time of one
`signoff sim` of it. The design benches cell_current,
cell_write, holder, sense and port_timing are run with `signoff sim` and hold no row.

The traffic run is the longest: 432 ns of the whole macro under asynchronous 100 and 77 MHz clocks. It
takes about 36 CPU minutes a corner, over the specification's ten (see signoff/pending), and its bench
raises signoff's run limit to 90 minutes.
