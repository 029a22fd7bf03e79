# Darter-Bank

Darter-Bank is a 16-word by 8-bit true dual-port SRAM macro on IHP SG13G2 (sg13_lv MOS, 1.2 V, 1.08 to
1.32 V, -40 to 85 C) for inter-core mailboxes. Both ports read and write on their own asynchronous clocks.
Each row is one word, so every access opens all eight columns of one row. The macro is built for low
bitline read energy: each port times its reads from a replica column whose two tracking wordlines are raised
by the selected row's gate, the second only through a small NAND at the far end of the other port's wordline
of the same row, so the replica slows down exactly when both ports open the same row, and a different-row
read ends its wordline pulse early.

This release has every block at transistor level, the bitcell array with both replica columns drawn in
Magic (replica column A at the left edge, B at the right, a dummy row at each edge), a timed real-number
SystemVerilog model that takes its parameters from block runs at each corner and flags misuse, the port
front end through the kit's OpenROAD flow, and a datasheet (doc/datasheet.rst). Signoff simulates the
array's extracted layout wherever the array is used, and the periphery from its schematics.

## Block diagram

```
 CLKA CENA WENA AA[3:0] DA[7:0]                           CLKB CENB WENB AB[3:0] DB[7:0]
        |                                                         |
 +------v-------+  +----------+     +----------------+  +----------+  +------v-------+
 | port A front |->| WL drv A |=WLA=>| array 16 x 8   |<=WLB=| WL drv B |<-| port B front |
 | end (regs,   |  +----+-----+     | 8T-DP, dummy   |  +----+-----+  | end          |
 | NAND-NOR dec)|       | WLA_N    | rows, replica  |       | WLB_N  +------+-------+
 +------+-------+  +----v-------+   | col A (left),  |  +----v-------+        |
        |          | tracking   |=TWLA=> replica   <=TWLB=| tracking   |        |
        |          | gating A,  |   | col B (right)  |  | gating B,  |        |
        |          | WLB far end|<--|-WLB       WLA-|-->| WLA far end|        |
 +------v-------+  +------------+   |                |  +------------+  +------v-------+
 | controller A |<--------TBLA------|                |-------TBLB------>| controller B |
 +------+-------+                   +-------+--------+                  +------+-------+
        | PRE_N, WREN, SE, ISO_N, PCH_N     | BLA/BLAB[7:0]   BLB/BLBB[7:0]        |
 +------v---------------------------+   +---v------------------------------+    |
 | column A x8: precharge, write    |   | column B x8                      |<---+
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

Figures at tt (1.2 V, 27 C) unless a corner is named. The array is its extracted layout (C only) in every
transistor row below; the periphery is simulated from its schematics. After `make check` the full table is in
build/signoff/darter_bank/spec/table.md, and doc/datasheet.rst gives the figures by corner with the error
budget.

| Row | Figure at tt | Over the corners | Limit | Source |
|---|---|---|---|---|
| function errors (wrong bits, missed samples, stray wordline pulses) | 0 | 0 at every corner | 0 | extracted array |
| same-row clock-to-Q, 10 fF | 2.47 ns | 4.02 ns at ss_cold | at most 5 ns | extracted array |
| split at sense enable, different row | 317 mV | lowest 288 mV at ff_hot | at least 100 mV | extracted array |
| split at sense enable, same row | 300 mV | lowest 269 mV at ff_hot | at least 100 mV | extracted array |
| splits on 30 mismatch samples | lowest 287 / 266 mV | | at least 100 mV | extracted array |
| precharge saving against the forced same-row path, function pattern | 11.1 % | | at least 8 % | extracted array |
| precharge saving, timing pattern (the project's row) | 12.1 % | | at least 8 % | extracted array |
| main-bitline precharge charge of a different-row read beside the other port's write (the project's row) | 93.5 fC | | at most 60 fC | extracted array |
| supply power, both ports reading random rows | 355.4 uW | | at most 400 uW | extracted array |
| the same against the project's energy target (the project's row) | 355.4 uW | | at most 330 uW | extracted array |
| standby current, clocks stopped | 125 nA | | at most 200 nA | extracted array |
| read noise margin, both wordlines on | 178 mV | lowest 115 mV at fs_hot | at least 100 mV | schematic |
| traffic bit errors, 9 accesses, 5 reads checked, 1 same-row overlap | 0 | 0 at every corner | 0 | extracted array |
| traffic CPU time | 344 s | 341 to 381 s | at most 600 s | extracted array |
| model's read access time against the extracted transistors | 2.0 % (2.390 against 2.439 ns) | | at most 10 % | model and extracted array |
| model's same-row clock-to-Q (the project's row) | 2.51 ns | 4.17 ns at ss_cold | at most 5 ns | model |
| model's power on the power bench's pattern (the project's row) | 1.4 % (350.4 against 355.4 uW) | | at most 10 % | model and extracted array |
| logic bench failures | 0 | | 0 | model in Icarus |
| unknown outputs after the start-up sequence | 0 | | 0 | model in Icarus |
| front end's setup and hold slack, slow and fast corners, 5 % derate | 3.75 / 0.06 ns | | at least 0 | OpenROAD flow |
| front end's routing and DRC violations | 0 | | 0 | OpenROAD flow |
| sense amplifier offset sigma, 30 samples (the project's row) | 8.6 mV | | at most 12 mV | schematic |
| different-row wordline pulse shorter than same-row (stretch) | 9.5 % | | at least 15 % | extracted array |
| standby current at ff_hot (stretch) | | 4,937 nA | at most 2,000 nA | extracted array |
| tracking wordlines after a long idle (the project's row) | 0.001 mV | at most 0.014 mV | at most 100 mV | extracted array |
| extracted tracking bitline against the main bitlines (the project's row, darter_array) | 1.18 % | | at most 2 % | extracted array |

A row marked "(the project's row)" is one that the project added beside the specification's locked rows.

Other figures of the same runs at tt: a different-row read beside the other port's write draws 93.5 fC of
main-bitline and 28.1 fC of tracking precharge charge from port A's sources, and a same-row read with both
wordlines together 90.0 and 26.9 fC (column bench). The tracking time from the wordline's rise to the trip is
710 ps (different row) and 771 ps (same row) on port A, 8.5 % longer, while the bitline slope falls by 16 %,
from 0.663 to 0.556 mV/ps. The bitcell is 4.78 x 3.46 um (16.5 um2), and the array with both replica columns, its dummy rows,
landing and tie columns is 63.04 x 65.88 um (4,153 um2).

The figures come from the clean-clone run of .ci/run on commit 78f2b86 on 2026-12-22 (eight cores, 33
minutes, 211.1 CPU minutes, darter_array ending SIGNOFF PASS and darter_bank SIGNOFF OPEN, every planted
fault caught). The commits after it change documents, the datasheet's pictures and tables, and two reasons in
signoff/pending.

Rows that are not met stand in signoff/pending with their figures: the project's bitline charge row and its
read power target. The CPU sum of a whole .ci/run stays above the 150 minutes aimed at (see the CPU table
below).

## Set-up and tests

The project needs the machine's ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6, GNU make, the IHP SG13G2 kit under `$PDK_ROOT` and
the `signoff` command. `make plots` also needs ImageMagick and the KLayout Python module in `$PYTHON_EXE`.
`signoff` is the sign-off: its last line is SIGNOFF PASS only when every check passed, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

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

Run the front end through the OpenROAD flow alone (outputs in build/flow/):

    make flow

## Layout of the sources

| Path | Contents |
|---|---|
| cells/*.sch | xschem leaf cells, netlisted into build/netlist/ at build time |
| spice/ | the levels above the leaves: array (generated by scripts/gen_array.tcl), column, port, macro |
| layout/darter_array.tcl | the Magic script that draws the bitcell, the replica cell and the array into build/layout/ |
| rtl/darter_frontend.sv | the port front end, structural SystemVerilog of kit cells, turned into SPICE by scripts/sv2spice.tcl |
| model/ | the timed model (darter_bank.sv) and its Icarus tops: single reads, the power bench's pattern and long traffic |
| flow/ | the OpenROAD-flow-scripts configuration, constraints and hooks of the front end |
| benches/ | ngspice decks and the Icarus logic testbench and reset test; the whole-macro benches take their stimulus from scripts/pattern.tcl and are scored by scripts/score.tcl |
| scripts/ | generators, the model bench (model_bench.tcl, model_params.tcl), the logic and flow runners, the error budget and the plots |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the datasheet with its plots, the design review table and the design notes |
| tests/ | tests of the scripts, with their inputs in tests/cases/, and the planted faults in tests/faults/ |

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| function | whole macro, 6 cycles of 6 ns on each port, three same-row reads with clock gaps of +130, 0 and -130 ps | errors, clock-to-Q, wordline pulses, precharge saving, CPU time |
| traffic | whole macro, asynchronous 100 and 77 MHz, 55 ns: each port writes the inverse of the checkerboard into two rows and reads the other port's two, and both read one written row together | bit errors, reads checked, same-row overlaps, CPU time |
| column | array, column 0's periphery and every other column's precharge, write driver and sense amplifier, both ports' controllers and replicas, 5 cycles of 5 ns: a different-row read of each port beside the other port's write, both wordlines of one row together, port B's wordline 0.3 and 0.6 ns late; gear integration at trtol = 4 | lowest split of each mode, tracking times and bitline slopes, port A's precharge charges, CPU time |
| power | command: the whole macro with both ports reading random rows, 40 ns window, then block runs of the array, the periphery and a wordline's opening at tt and the timed model in Icarus on the same pattern | supply power, the model's power against it, CPU time of the transistor run |
| standby | whole macro from a supply ramp, clocks stopped | current, tracking wordline level, CPU time |
| rnm | one bitcell, DC | read noise margin, CPU time |
| sense_offset | column 0's sense amplifier and output latch, trim search at sense enable | input offset, CPU time |
| timing | whole macro, a short read-path run | as function |
| model | command: block runs of the array, the periphery and a wordline's opening at each corner; at tt one whole-macro read; then the model in Icarus | the derived parameters, the model's access times, busy times, minimum cycle, splits and energies, its agreement with the whole-macro read, CPU time |
| logic | command: the block runs at tt, then the logic testbench and the reset test in Icarus | failures, unknown outputs |
| flow | command: the front end through OpenROAD-flow-scripts | setup and hold slack, violations, CPU time |
| array_caps (darter_array) | command: the array's extraction, read by scripts/array_caps.tcl | each port's tracking and main bitline capacitance, their largest offset |

The design benches cell_current, cell_write, holder, sense, read_path, frontend, setup_hold and
read_waves are run with `signoff sim` and hold no row. setup_hold finds the setup and hold time of each
front-end pin against CLK on the kit cells' schematic netlists, and read_waves repeats the timing pattern
with port A's read path saved.
The array's configuration also lists wl_bump, the bump on an idle wordline when the other port's wordline of
the same row rises, which no row holds. `make budget-schematic` and `make budget` write the error budget of
the datasheet from a finished `make check`, `make plots` its pictures, `make read-waves` runs read_waves at
tt and draws its reads, and `make long-traffic` runs over a million accesses on the model at tt (outside CI)
and writes the energy curve's table.

CPU seconds of each run (the ngspice process's own user and system time, read by scripts/cpu_time.tcl; for
the model bench, its longest transistor run):

| Bench | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| function | 299 | 317 | 312 | 330 | 310 |
| traffic | 344 | 355 | 341 | 381 | 353 |
| column | 188 | 182 | 186 | 193 | 179 |
| column, 30 mismatch samples at tt | 164 to 199, 5,548 in all | | | | |
| power, the transistor run | 314 | | | | |
| power, its block runs | 125 | | | | |
| standby | 66 | 71 | 60 | 77 | 64 |
| rnm | 1 | 1 | 1 | 1 | 1 |
| sense_offset | 3 | 3 | 3 | 2 | 3 |
| sense_offset, 30 mismatch samples at tt | 70 in all | | | | |
| model, longest transistor run | 83 | 60 | 60 | 54 | 51 |
| model, all its transistor runs | 203 | 120 | 109 | 110 | 107 |
| timing | 189 | | | | |
| logic, bench and reset test | 6 | | | | |
| flow, OpenROAD | 111 | | | | |
| planted faults: tracking_gate_twice (function), replica_dummies (model), predecoder_swap (logic) | 352, 241, 10 | | | | |

All from the clean-clone CI run of commit 78f2b86, with eight simulations at a time on eight cores. The CPU
time moves with the machine and its load: the column run at tt took 169 CPU s in the CI run of commit
0e124d5 and 188 s in this one, with the tracking gate's three more devices a row, and in an earlier release
the model bench's reference read took 93 to 108 s alone and 238 s beside seven other runs.

The whole run took 33 minutes and summed to 211.1 CPU minutes (196.6 in the run of commit 0e124d5), above
the 150 aimed at. The column bench's 35 runs (6,476 s) are half of it, the traffic (1,774 s) and function
runs (1,569 s) most of the rest. Each column run evaluates some 3,100 PSP transistors, 1,440 of them in the
extracted array, over about 4,700 Newton iterations, so its cost is set by the array and the five cases that
its rows need; the design notes (section CI's CPU time on the redrawn array) give the attempts.
