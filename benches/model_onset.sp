* Darter-Bank model blocks: a cell's current as the wordline opens
* Included by scripts/model_bench.tcl after the corner's header, netlist and the array's initial words,
* with Vwlen and Vwlen_n, the controller's WLEN and WLEN_N of the periphery run, written by the script.

.include spice/darter_column.sp

Vvdd VDD 0 {vdd}
Vvdda VDDA 0 {vdda}
Vvss VSS 0 0

* KLU stopped this run at its first time step on the redrawn array (a 0.3 fF tracking-bitline coupling to
* VDDA across the current probe), where Sparse 1.3 runs, so this small run takes Sparse.
.option sparse

* Column 0's periphery as in a read before SE: precharge and write driver off, isolation open, so the
* bitline's load holds the sense amplifier's inner nodes
Vpre_n PRE_N 0 {vdd}
Vtbl_pre_n TBL_PRE_N 0 {vdd}
xcol0 BLA0 BLAB0 PRE_N VSS VSS VSS VDD VSS Q0 VDD VDDA VSS darter_column

* tracking bitline with its precharge and the holders
xtrackpre TBL_PRE_N TBLA RA_BLAB VDDA darter_precharge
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

* Row 2's wordline driver and every row's tracking gate, as in a read. The tracking wordline carries the
* replica column's cells whatever their number.
xwl2 VDD WLEN WL_N2 WLA2 VDD VSS darter_wl_driver
xtrackend WLEN WLEN_N VSS TWLA_A TWLA_B VDD VSS darter_track_end
xtrack0 VDD VSS TWLA_A TWLA_B VDD VSS darter_track_gate
xtrack1 VDD VSS TWLA_A TWLA_B VDD VSS darter_track_gate
xtrack2 WL_N2 VSS TWLA_A TWLA_B VDD VSS darter_track_gate
xtrack3 VDD VSS TWLA_A TWLA_B VDD VSS darter_track_gate
xtrack4 VDD VSS TWLA_A TWLA_B VDD VSS darter_track_gate
xtrack5 VDD VSS TWLA_A TWLA_B VDD VSS darter_track_gate
xtrack6 VDD VSS TWLA_A TWLA_B VDD VSS darter_track_gate
xtrack7 VDD VSS TWLA_A TWLA_B VDD VSS darter_track_gate
xtrack8 VDD VSS TWLA_A TWLA_B VDD VSS darter_track_gate
xtrack9 VDD VSS TWLA_A TWLA_B VDD VSS darter_track_gate
xtrack10 VDD VSS TWLA_A TWLA_B VDD VSS darter_track_gate
xtrack11 VDD VSS TWLA_A TWLA_B VDD VSS darter_track_gate
xtrack12 VDD VSS TWLA_A TWLA_B VDD VSS darter_track_gate
xtrack13 VDD VSS TWLA_A TWLA_B VDD VSS darter_track_gate
xtrack14 VDD VSS TWLA_A TWLA_B VDD VSS darter_track_gate
xtrack15 VDD VSS TWLA_A TWLA_B VDD VSS darter_track_gate
* tracking bus along the gating column, estimated as in the macro
Cbus_twla_a TWLA_A VSS 6.2f
Cbus_twla_b TWLA_B VSS 6.2f

* every bitline at the top of its swing, the tracking bitline at VDDA
.param l0={vdda-0.05}
Vlevel s_level 0 {l0}
Vblab0 BLAB0 s_level 0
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
Vtbla TBLA VDDA 0

xarray VSS VSS WLA2 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ BLA0 BLAB0 BLB0 BLBB0 BLA1 BLAB1 BLB1 BLBB1 BLA2 BLAB2 BLB2 BLBB2 BLA3 BLAB3 BLB3 BLBB3 BLA4 BLAB4 BLB4 BLBB4 BLA5 BLAB5 BLB5 BLBB5 BLA6 BLAB6 BLB6 BLBB6 BLA7 BLAB7 BLB7 BLBB7
+ TWLA_A TWLA_B TBLA RA_BLAB RA_BLB RA_BLBB VSS VSS TBLB RB_BLA RB_BLAB RB_BLBB VDDA VSS darter_array

.control
set num_threads=1
save v(VDD) v(WLA2) i(Vblab0) i(Vtbla) i(Vbla1) i(Vblab2) i(Vbla3) i(Vblab4) i(Vbla5) i(Vblab6) i(Vbla7)
tran 2p $&tstop 0 20p

* Each current is taken as its mean over the last 0.4 ns of the 0.6 ns after the wordline's half-supply
* crossing, and an onset: the delay after which that mean, switched on at once, would have drawn the same
* charge. The replica's is also set against its settled current, so neither depends on the number of
* replica cells.
let half = v(VDD)[0] / 2
let sink = -i(Vblab0) - i(Vbla1) - i(Vblab2) - i(Vbla3) - i(Vblab4) - i(Vbla5) - i(Vblab6) - i(Vbla7)
let rep = -i(Vtbla)
meas tran sink_idle find sink at=0.2n
meas tran rep_idle find rep at=0.2n
let q_main = integ(sink - sink_idle)
let q_rep = integ(rep - rep_idle)
meas tran wl_up when v(WLA2)=half rise=1
let w1 = wl_up + 0.2e-9
let w2 = wl_up + 0.6e-9
meas tran main0 find q_main at=wl_up
meas tran main1 find q_main at=w1
meas tran main2 find q_main at=w2
meas tran rep0 find q_rep at=wl_up
meas tran rep1 find q_rep at=w1
meas tran rep2 find q_rep at=w2
let late_at = $&tstop - 5e-12
meas tran rep_late find rep at=late_at
let i_read_ua = (main2 - main1) / 0.4e-9 / 8 * 1e6
let t_bl_onset_ns = 0.6 - (main2 - main0) / 8 / (i_read_ua * 1e-6) * 1e9
let i_replica = (rep2 - rep1) / 0.4e-9
let t_track_onset_ns = 0.6 - (rep2 - rep0) / i_replica * 1e9
let replica_factor = i_replica / (rep_late - rep_idle)
print i_read_ua t_bl_onset_ns replica_factor t_track_onset_ns
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
