* Darter-Bank model reference: one different-row read of the whole macro
* Included by scripts/model_bench.tcl after the corner's header and netlist, with outdir set.

.include build/patterns/reference.stim.sp
.include benches/harness.sp

Vvdd vdd 0 {vdd}
Vvdda vdda 0 {vdda}
Vdrive vdrive 0 {vdd}
.csparam tstop={tstop}

.control
set num_threads=1
save v(vdd) v(vdda) v(clka) v(clkb) i(vvdd) i(vvdda)
save v(xdut.xporta.ready) v(xdut.twla_a) v(xdut.tbla) v(xdut.xporta.xcontrol.trip) v(xdut.xporta.se)
save v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7)
save v(xdut.wla0) v(xdut.wla1) v(xdut.wla2) v(xdut.wla3) v(xdut.wla4) v(xdut.wla5) v(xdut.wla6) v(xdut.wla7) v(xdut.wla8) v(xdut.wla9) v(xdut.wla10) v(xdut.wla11) v(xdut.wla12) v(xdut.wla13) v(xdut.wla14) v(xdut.wla15)
save v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15)
tran 5p $&tstop 0 200p

* the read's steps, for the datasheet and for comparison with the model's equations
let half = v(vdd)[0] / 2
meas tran ref_clk when v(clka)=half rise=1
meas tran ref_ready when v(xdut.xporta.ready)=half rise=1
meas tran ref_wl when v(xdut.wla2)=half rise=1
meas tran ref_twl when v(xdut.twla_a)=half rise=1
meas tran ref_trip when v(xdut.xporta.xcontrol.trip)=half rise=1
meas tran ref_tbl_trip find v(xdut.tbla) at=ref_trip
meas tran ref_se when v(xdut.xporta.se)=half rise=1
meas tran ref_wl_fall when v(xdut.wla2)=half fall=1
let step_clk_ready_ns = (ref_ready - ref_clk) * 1e9
let step_ready_wl_ns = (ref_wl - ref_ready) * 1e9
let step_wl_twl_ns = (ref_twl - ref_wl) * 1e9
let step_twl_trip_ns = (ref_trip - ref_twl) * 1e9
let step_trip_se_ns = (ref_se - ref_trip) * 1e9
let step_trip_wl_ns = (ref_wl_fall - ref_trip) * 1e9
let step_v_trip_v = ref_tbl_trip
print step_clk_ready_ns step_ready_wl_ns step_wl_twl_ns step_twl_trip_ns step_trip_se_ns step_trip_wl_ns step_v_trip_v

* cumulative charge drawn from each supply
let qvdd = integ(-i(vvdd))
let qvdda = integ(-i(vvdda))
linearize v(vdd) v(vdda) v(clka) v(clkb) qvdd qvdda v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(xdut.wla0) v(xdut.wla1) v(xdut.wla2) v(xdut.wla3) v(xdut.wla4) v(xdut.wla5) v(xdut.wla6) v(xdut.wla7) v(xdut.wla8) v(xdut.wla9) v(xdut.wla10) v(xdut.wla11) v(xdut.wla12) v(xdut.wla13) v(xdut.wla14) v(xdut.wla15) v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15)
set wr_singlescale
set wr_vecnames
wrdata $outdir/waves.txt v(vdd) v(vdda) v(clka) v(clkb) qvdd qvdda v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(xdut.wla0) v(xdut.wla1) v(xdut.wla2) v(xdut.wla3) v(xdut.wla4) v(xdut.wla5) v(xdut.wla6) v(xdut.wla7) v(xdut.wla8) v(xdut.wla9) v(xdut.wla10) v(xdut.wla11) v(xdut.wla12) v(xdut.wla13) v(xdut.wla14) v(xdut.wla15) v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15)

shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
