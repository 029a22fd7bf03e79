Darter-Bank read waveforms on the timing pattern

.include build/patterns/timing.stim.sp
.include benches/harness.sp

Vvdd vdd 0 {vdd}
Vvdda vdda 0 {vdda}
Vdrive vdrive 0 {vdd}
.csparam tstop={tstop}

* start the tracking wordlines at the level that a long idle would give them without a pull-down
.ic v(xdut.twla_a)=0.5 v(xdut.twla_b)=0.5 v(xdut.twlb_a)=0.5 v(xdut.twlb_b)=0.5

.control
set num_threads=1
save v(vdd) v(vdda) v(clka) v(clkb) i(vvdd) i(vvdda)
* port A's read path for the datasheet's picture, column 1
save v(xdut.tbla) v(xdut.bla1) v(xdut.blab1) v(xdut.xporta.se) v(xdut.twla_a) v(xdut.twla_b)
save v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7)
save v(xdut.wla0) v(xdut.wla1) v(xdut.wla2) v(xdut.wla3) v(xdut.wla4) v(xdut.wla5) v(xdut.wla6) v(xdut.wla7) v(xdut.wla8) v(xdut.wla9) v(xdut.wla10) v(xdut.wla11) v(xdut.wla12) v(xdut.wla13) v(xdut.wla14) v(xdut.wla15)
save v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15)
tran 5p $&tstop 0 200p

* cumulative charge drawn from each supply
let qvdd = integ(-i(vvdd))
let qvdda = integ(-i(vvdda))
linearize v(vdd) v(vdda) v(clka) v(clkb) qvdd qvdda v(xdut.tbla) v(xdut.bla1) v(xdut.blab1) v(xdut.xporta.se) v(xdut.twla_a) v(xdut.twla_b) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(xdut.wla0) v(xdut.wla1) v(xdut.wla2) v(xdut.wla3) v(xdut.wla4) v(xdut.wla5) v(xdut.wla6) v(xdut.wla7) v(xdut.wla8) v(xdut.wla9) v(xdut.wla10) v(xdut.wla11) v(xdut.wla12) v(xdut.wla13) v(xdut.wla14) v(xdut.wla15) v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(vdda) v(clka) v(clkb) qvdd qvdda v(xdut.tbla) v(xdut.bla1) v(xdut.blab1) v(xdut.xporta.se) v(xdut.twla_a) v(xdut.twla_b) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(xdut.wla0) v(xdut.wla1) v(xdut.wla2) v(xdut.wla3) v(xdut.wla4) v(xdut.wla5) v(xdut.wla6) v(xdut.wla7) v(xdut.wla8) v(xdut.wla9) v(xdut.wla10) v(xdut.wla11) v(xdut.wla12) v(xdut.wla13) v(xdut.wla14) v(xdut.wla15) v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15)
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
