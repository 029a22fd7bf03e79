* Darter-Bank read power: both ports reading random addresses at 100 and 77 MHz
* Included by scripts/power_bench.tcl after the corner's header and netlist, with outdir and the window's
* ends (from_s, to_s) set.

.include build/patterns/power.stim.sp
.include benches/harness.sp

Vvdd vdd 0 {vdd}
Vvdda vdda 0 {vdda}
Vdrive vdrive 0 {vdd}
.csparam tstop={tstop}

.control
set num_threads=1
save v(vdd) v(vdda) v(clka) v(clkb) i(vvdd) i(vvdda)
save v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7)
save v(xdut.wla0) v(xdut.wla1) v(xdut.wla2) v(xdut.wla3) v(xdut.wla4) v(xdut.wla5) v(xdut.wla6) v(xdut.wla7) v(xdut.wla8) v(xdut.wla9) v(xdut.wla10) v(xdut.wla11) v(xdut.wla12) v(xdut.wla13) v(xdut.wla14) v(xdut.wla15)
save v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15)
tran 20p $&tstop 0 200p

* each supply's power over the window
let qvdd = integ(-i(vvdd))
let qvdda = integ(-i(vvdda))
meas tran qvdd_from find qvdd at=$&from_s
meas tran qvdd_to find qvdd at=$&to_s
meas tran qvdda_from find qvdda at=$&from_s
meas tran qvdda_to find qvdda at=$&to_s
let power_vdd_uw = (qvdd_to - qvdd_from) * v(vdd)[0] / ($&to_s - $&from_s) * 1e6
let power_vdda_uw = (qvdda_to - qvdda_from) * v(vdda)[0] / ($&to_s - $&from_s) * 1e6
print power_vdd_uw power_vdda_uw

* waveforms for the scorer, which checks every read and gives the power of both supplies
linearize v(vdd) v(vdda) v(clka) v(clkb) qvdd qvdda v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(xdut.wla0) v(xdut.wla1) v(xdut.wla2) v(xdut.wla3) v(xdut.wla4) v(xdut.wla5) v(xdut.wla6) v(xdut.wla7) v(xdut.wla8) v(xdut.wla9) v(xdut.wla10) v(xdut.wla11) v(xdut.wla12) v(xdut.wla13) v(xdut.wla14) v(xdut.wla15) v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15)
set wr_singlescale
set wr_vecnames
wrdata $outdir/power_waves.txt v(vdd) v(vdda) v(clka) v(clkb) qvdd qvdda v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(xdut.wla0) v(xdut.wla1) v(xdut.wla2) v(xdut.wla3) v(xdut.wla4) v(xdut.wla5) v(xdut.wla6) v(xdut.wla7) v(xdut.wla8) v(xdut.wla9) v(xdut.wla10) v(xdut.wla11) v(xdut.wla12) v(xdut.wla13) v(xdut.wla14) v(xdut.wla15) v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15)
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
