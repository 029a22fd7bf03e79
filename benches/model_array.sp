* Darter-Bank model blocks: array loads and the static read current
* Included by scripts/model_bench.tcl after the corner's header, netlist and the array's initial words.

.include spice/darter_column.sp

Vvdd VDD 0 {vdd}
Vvdda VDDA 0 {vdda}
Vvss VSS 0 0

* Column 0's periphery as in a read before SE: precharge and write driver off, isolation open, so the
* bitline's load holds the sense amplifier's inner nodes
Vpre_n PRE_N 0 {vdd}
Vtbl_pre_n TBL_PRE_N 0 {vdd}
xcol0 BLA0 BLAB0 PRE_N VSS VSS VSS VDD VSS Q0 VDD VDDA VSS darter_column

* tracking bitline with its precharge, the controller's trip input and the holders
xtrackpre TBL_PRE_N TBLA RA_BLAB VDDA darter_precharge
xcontrol VSS VSS VSS TBLA CTL_WLEN CTL_WLEN_N CTL_PRE_N SE ISO_CTL PCH_CTL WREN DONE_N VDD VSS darter_controller
xholda RA_BLB RA_BLBB VDD VSS darter_holder
xholdb RB_BLA RB_BLAB VDD VSS darter_holder
xtrackpreb VSS TBLB RB_BLBB VDDA darter_precharge

* port B's bitlines precharged
xpreb0 VSS BLB0 BLBB0 VDDA darter_precharge
xpreb1 VSS BLB1 BLBB1 VDDA darter_precharge
xpreb2 VSS BLB2 BLBB2 VDDA darter_precharge
xpreb3 VSS BLB3 BLBB3 VDDA darter_precharge
xpreb4 VSS BLB4 BLBB4 VDDA darter_precharge
xpreb5 VSS BLB5 BLBB5 VDDA darter_precharge
xpreb6 VSS BLB6 BLBB6 VDDA darter_precharge
xpreb7 VSS BLB7 BLBB7 VDDA darter_precharge

* Ramp wordline 5 up, then step column 0's BLAB down by 0.2 V, then the tracking bitline, one at a time,
* so the charge of each source over its step is its load. Then the lines of row 2's stored 0s step down
* through five levels while row 2 is open on port A alone, and again with port B's wordline of the row
* open too.
.param step=0.2
.param l0={vdda-0.05} l1={vdda-0.3} l2={vdda-0.55} l3={vdda-0.8} l4={vdda-1.0}
Vblab0 BLAB0 0 PWL(0 {vdda} 0.5n {vdda} 0.6n {vdda-step} 0.8n {vdda-step} 0.9n {vdda}
+ 1.3n {vdda} 1.35n {l0} 1.9n {l0} 1.95n {l1} 2.15n {l1} 2.2n {l2} 2.4n {l2} 2.45n {l3} 2.65n {l3}
+ 2.7n {l4} 2.9n {l4} 3.1n {l0} 3.3n {l0} 3.35n {l1} 3.55n {l1} 3.6n {l2} 3.8n {l2} 3.85n {l3}
+ 4.05n {l3} 4.1n {l4} 4.3n {l4})
Vtbla TBLA 0 PWL(0 {vdda} 0.9n {vdda} 1.0n {vdda-step} 1.2n {vdda-step} 1.3n {vdda})
Vwla5 WLA5 0 PWL(0 0 0.2n 0 0.25n {vdd} 0.45n {vdd} 0.5n 0)
Vwla2 WLA2 0 PWL(0 0 1.4n 0 1.45n {vdd})
Vwlb2 WLB2 0 PWL(0 0 2.9n 0 2.95n {vdd})

* Row 2 holds checkerboard, so the line of each column's stored 0 alternates between BLAB and BLA. Those
* lines follow one source through their own ammeters, and the lines of the stored 1 stay at VDDA so that
* no cell is written.
Vlevel s_level 0 PWL(0 {vdda}
+ 1.3n {vdda} 1.35n {l0} 1.9n {l0} 1.95n {l1} 2.15n {l1} 2.2n {l2} 2.4n {l2} 2.45n {l3} 2.65n {l3}
+ 2.7n {l4} 2.9n {l4} 3.1n {l0} 3.3n {l0} 3.35n {l1} 3.55n {l1} 3.6n {l2} 3.8n {l2} 3.85n {l3}
+ 4.05n {l3} 4.1n {l4} 4.3n {l4})
Vbla1 BLA1 s_level 0
Vblab2 BLAB2 s_level 0
Vbla3 BLA3 s_level 0
Vblab4 BLAB4 s_level 0
Vbla5 BLA5 s_level 0
Vblab6 BLAB6 s_level 0
Vbla7 BLA7 s_level 0
Vbla0 BLA0 VDDA 0
Vblab1 BLAB1 VDDA 0
Vbla2 BLA2 VDDA 0
Vblab3 BLAB3 VDDA 0
Vbla4 BLA4 VDDA 0
Vblab5 BLAB5 VDDA 0
Vbla6 BLA6 VDDA 0
Vblab7 BLAB7 VDDA 0

xarray VSS VSS WLA2 VSS VSS WLA5 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WLB2 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ BLA0 BLAB0 BLB0 BLBB0 BLA1 BLAB1 BLB1 BLBB1 BLA2 BLAB2 BLB2 BLBB2 BLA3 BLAB3 BLB3 BLBB3 BLA4 BLAB4 BLB4 BLBB4 BLA5 BLAB5 BLB5 BLBB5 BLA6 BLAB6 BLB6 BLBB6 BLA7 BLAB7 BLB7 BLBB7
+ VSS VSS TBLA RA_BLAB RA_BLB RA_BLBB VSS VSS TBLB RB_BLA RB_BLAB RB_BLBB VDDA VSS darter_array

.control
set num_threads=1
save v(VDD) i(Vblab0) i(Vtbla) i(Vwla5) i(Vbla1) i(Vblab2) i(Vbla3) i(Vblab4) i(Vbla5) i(Vblab6) i(Vbla7)
tran 2p 4.3n 0 20p

* loads from the charge of each step
let q_bl = integ(-i(Vblab0))
let q_tbl = integ(-i(Vtbla))
let q_wl = integ(-i(Vwla5))
meas tran wl_before find q_wl at=0.15n
meas tran wl_after find q_wl at=0.45n
meas tran bl_before find q_bl at=0.45n
meas tran bl_after find q_bl at=0.8n
meas tran tbl_before find q_tbl at=0.85n
meas tran tbl_after find q_tbl at=1.2n
let c_wl_ff = (wl_after - wl_before) / v(VDD)[0] * 1e15
let c_bl_ff = -(bl_after - bl_before) / 0.2 * 1e15
let c_tbl_ff = -(tbl_after - tbl_before) / 0.2 * 1e15

* Each column's current, from the line of its stored 0, at the end of each level. A source delivering
* current into a bitline reads negative.
let sink = -i(Vblab0) - i(Vbla1) - i(Vblab2) - i(Vbla3) - i(Vblab4) - i(Vbla5) - i(Vblab6) - i(Vbla7)
meas tran sink_idle find sink at=1.4n
meas tran sink_d0 find sink at=1.9n
meas tran sink_d1 find sink at=2.15n
meas tran sink_d2 find sink at=2.4n
meas tran sink_d3 find sink at=2.65n
meas tran sink_d4 find sink at=2.9n
meas tran sink_s0 find sink at=3.3n
meas tran sink_s1 find sink at=3.55n
meas tran sink_s2 find sink at=3.8n
meas tran sink_s3 find sink at=4.05n
meas tran sink_s4 find sink at=4.3n
let i_diff_0_ua = (sink_d0 - sink_idle) / 8 * 1e6
let i_diff_1_ua = (sink_d1 - sink_idle) / 8 * 1e6
let i_diff_2_ua = (sink_d2 - sink_idle) / 8 * 1e6
let i_diff_3_ua = (sink_d3 - sink_idle) / 8 * 1e6
let i_diff_4_ua = (sink_d4 - sink_idle) / 8 * 1e6
let i_same_0_ua = (sink_s0 - sink_idle) / 8 * 1e6
let i_same_1_ua = (sink_s1 - sink_idle) / 8 * 1e6
let i_same_2_ua = (sink_s2 - sink_idle) / 8 * 1e6
let i_same_3_ua = (sink_s3 - sink_idle) / 8 * 1e6
let i_same_4_ua = (sink_s4 - sink_idle) / 8 * 1e6
print i_diff_0_ua i_diff_1_ua i_diff_2_ua i_diff_3_ua i_diff_4_ua
print i_same_0_ua i_same_1_ua i_same_2_ua i_same_3_ua i_same_4_ua
print c_bl_ff c_tbl_ff c_wl_ff
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
