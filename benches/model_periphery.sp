* Darter-Bank model blocks: front end, controller, wordline drivers, tracking and columns
* Included by scripts/model_bench.tcl after the corner's header and netlist, with outdir, the step times and
* the wordline load and bitline slope of the array run set as parameters (c_wl, s_bl), and the tracking
* bitline's source Vtbl, which follows the replica's current, written by the script.

.include spice/darter_column.sp
.include build/netlist/darter_frontend.spice

* block supplies
Vfe VDD_FE 0 {vdd}
Vctl VDD_CTL 0 {vdd}
Vcol VDD_COL 0 {vdd}
Vvdda VDDA 0 {vdda}
Vdrive vdrive 0 {vdd}
Vvss VSS 0 0

* Edges at t1 (read row 2), t2 (read row 2 again), t3 (write 0xAA to row 4) and t4 (no operation). The
* second read moves no output and follows no input change, while the write's inputs change after it, so
* the two reads give the energy of an output that flips and of an input that toggles. The tracking bitline
* and the column bitlines fall at the array run's slopes from ts after each access's edge, late enough that
* the wordline is open at every corner.
.param ramp_bl=0.6n
.param hold=1.5n
Vclk s_clk 0 PWL(0 0 {t1} 0 {t1+50p} {vdd} {t1+2n} {vdd} {t1+2.05n} 0 {t2} 0 {t2+50p} {vdd} {t2+2n} {vdd} {t2+2.05n} 0
+ {t3} 0 {t3+50p} {vdd} {t3+2n} {vdd} {t3+2.05n} 0 {t4} 0 {t4+50p} {vdd} {t4+2n} {vdd} {t4+2.05n} 0)
Vcen s_cen 0 PWL(0 0 {t3+0.5n} 0 {t3+0.55n} {vdd})
Vwen s_wen 0 PWL(0 {vdd} {t2+0.5n} {vdd} {t2+0.55n} 0 {t3+0.5n} 0 {t3+0.55n} {vdd})
Va1 s_a1 0 PWL(0 {vdd} {t2+0.5n} {vdd} {t2+0.55n} 0)
Va2 s_a2 0 PWL(0 0 {t2+0.5n} 0 {t2+0.55n} {vdd})
Vd1 s_d1 0 PWL(0 0 {t2+0.5n} 0 {t2+0.55n} {vdd})
xdrv_clk CLK s_clk vdrive 0 sg13g2_buf_2
xdrv_cen CEN s_cen vdrive 0 sg13g2_buf_1
xdrv_wen WEN s_wen vdrive 0 sg13g2_buf_1
xdrv_a0 A0 VSS vdrive 0 sg13g2_buf_1
xdrv_a1 A1 s_a1 vdrive 0 sg13g2_buf_1
xdrv_a2 A2 s_a2 vdrive 0 sg13g2_buf_1
xdrv_a3 A3 VSS vdrive 0 sg13g2_buf_1
xdrv_d0 D0 VSS vdrive 0 sg13g2_buf_1
xdrv_d1 D1 s_d1 vdrive 0 sg13g2_buf_1
xdrv_d2 D2 VSS vdrive 0 sg13g2_buf_1
xdrv_d3 D3 s_d1 vdrive 0 sg13g2_buf_1
xdrv_d4 D4 VSS vdrive 0 sg13g2_buf_1
xdrv_d5 D5 s_d1 vdrive 0 sg13g2_buf_1
xdrv_d6 D6 VSS vdrive 0 sg13g2_buf_1
xdrv_d7 D7 s_d1 vdrive 0 sg13g2_buf_1

* stand-ins for the replica column and the bitlines, through a source impedance
Rtbl s_tbl TBL 500
Vbl_fall s_fall 0 PWL(0 {vdda} {t1+ts} {vdda} {t1+ts+ramp_bl} {vdda - s_bl*ramp_bl} {t1+ts+hold} {vdda - s_bl*ramp_bl}
+ {t1+ts+hold+0.1n} {vdda} {t2+ts} {vdda} {t2+ts+ramp_bl} {vdda - s_bl*ramp_bl} {t2+ts+hold} {vdda - s_bl*ramp_bl}
+ {t2+ts+hold+0.1n} {vdda})
Vbl_high s_high 0 {vdda}

* port A's front end, controller and tracking end
xfront CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 DONE_N
+ RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 WE BUSY READY VDD_FE VSS darter_frontend
xcontrol READY BUSY WE TBL WLEN WLEN_N PRE_N SE ISO_N PCH_N WREN DONE_N VDD_CTL VSS darter_controller
xtrackend WLEN WLEN_N VSS TWLA_A TWLA_B VDD_CTL VSS darter_track_end
xtrackpre PRE_N TBL TBL_PAIR VDDA darter_precharge
Vtwlb_a TWLB_A 0 0
Vtwlb_b TWLB_B 0 0

* wordline drivers with the array run's wordline load, and the tracking gating of each row
xwl0 RS0 WLEN WL_N0 WL0 VDD_CTL VSS darter_wl_driver
Cwl0 WL0 0 {c_wl}
xtrack0 WL_N0 VSS TWLA_A TWLA_B VDD_CTL VSS darter_track_gate
xwl1 RS1 WLEN WL_N1 WL1 VDD_CTL VSS darter_wl_driver
Cwl1 WL1 0 {c_wl}
xtrack1 WL_N1 VSS TWLA_A TWLA_B VDD_CTL VSS darter_track_gate
xwl2 RS2 WLEN WL_N2 WL2 VDD_CTL VSS darter_wl_driver
Cwl2 WL2 0 {c_wl}
xtrack2 WL_N2 VSS TWLA_A TWLA_B VDD_CTL VSS darter_track_gate
xwl3 RS3 WLEN WL_N3 WL3 VDD_CTL VSS darter_wl_driver
Cwl3 WL3 0 {c_wl}
xtrack3 WL_N3 VSS TWLA_A TWLA_B VDD_CTL VSS darter_track_gate
xwl4 RS4 WLEN WL_N4 WL4 VDD_CTL VSS darter_wl_driver
Cwl4 WL4 0 {c_wl}
xtrack4 WL_N4 VSS TWLA_A TWLA_B VDD_CTL VSS darter_track_gate
xwl5 RS5 WLEN WL_N5 WL5 VDD_CTL VSS darter_wl_driver
Cwl5 WL5 0 {c_wl}
xtrack5 WL_N5 VSS TWLA_A TWLA_B VDD_CTL VSS darter_track_gate
xwl6 RS6 WLEN WL_N6 WL6 VDD_CTL VSS darter_wl_driver
Cwl6 WL6 0 {c_wl}
xtrack6 WL_N6 VSS TWLA_A TWLA_B VDD_CTL VSS darter_track_gate
xwl7 RS7 WLEN WL_N7 WL7 VDD_CTL VSS darter_wl_driver
Cwl7 WL7 0 {c_wl}
xtrack7 WL_N7 VSS TWLA_A TWLA_B VDD_CTL VSS darter_track_gate
xwl8 RS8 WLEN WL_N8 WL8 VDD_CTL VSS darter_wl_driver
Cwl8 WL8 0 {c_wl}
xtrack8 WL_N8 VSS TWLA_A TWLA_B VDD_CTL VSS darter_track_gate
xwl9 RS9 WLEN WL_N9 WL9 VDD_CTL VSS darter_wl_driver
Cwl9 WL9 0 {c_wl}
xtrack9 WL_N9 VSS TWLA_A TWLA_B VDD_CTL VSS darter_track_gate
xwl10 RS10 WLEN WL_N10 WL10 VDD_CTL VSS darter_wl_driver
Cwl10 WL10 0 {c_wl}
xtrack10 WL_N10 VSS TWLA_A TWLA_B VDD_CTL VSS darter_track_gate
xwl11 RS11 WLEN WL_N11 WL11 VDD_CTL VSS darter_wl_driver
Cwl11 WL11 0 {c_wl}
xtrack11 WL_N11 VSS TWLA_A TWLA_B VDD_CTL VSS darter_track_gate
xwl12 RS12 WLEN WL_N12 WL12 VDD_CTL VSS darter_wl_driver
Cwl12 WL12 0 {c_wl}
xtrack12 WL_N12 VSS TWLA_A TWLA_B VDD_CTL VSS darter_track_gate
xwl13 RS13 WLEN WL_N13 WL13 VDD_CTL VSS darter_wl_driver
Cwl13 WL13 0 {c_wl}
xtrack13 WL_N13 VSS TWLA_A TWLA_B VDD_CTL VSS darter_track_gate
xwl14 RS14 WLEN WL_N14 WL14 VDD_CTL VSS darter_wl_driver
Cwl14 WL14 0 {c_wl}
xtrack14 WL_N14 VSS TWLA_A TWLA_B VDD_CTL VSS darter_track_gate
xwl15 RS15 WLEN WL_N15 WL15 VDD_CTL VSS darter_wl_driver
Cwl15 WL15 0 {c_wl}
xtrack15 WL_N15 VSS TWLA_A TWLA_B VDD_CTL VSS darter_track_gate
* tracking bus along the gating column, estimated as in the macro
Cbus_twla_a TWLA_A VSS 6.2f
Cbus_twla_b TWLA_B VSS 6.2f

* Columns: 0 to 3 read with BL high, 4 to 7 with BLB high, so the outputs move both ways
xcol0 BL0 BLB0 PRE_N WREN SE ISO_N PCH_N DQ0 Q0 VDD_COL VDDA VSS darter_column
Rbl0 s_high BL0 500
Rblb0 s_fall BLB0 500
Cq0 Q0 0 10f
xcol1 BL1 BLB1 PRE_N WREN SE ISO_N PCH_N DQ1 Q1 VDD_COL VDDA VSS darter_column
Rbl1 s_high BL1 500
Rblb1 s_fall BLB1 500
Cq1 Q1 0 10f
xcol2 BL2 BLB2 PRE_N WREN SE ISO_N PCH_N DQ2 Q2 VDD_COL VDDA VSS darter_column
Rbl2 s_high BL2 500
Rblb2 s_fall BLB2 500
Cq2 Q2 0 10f
xcol3 BL3 BLB3 PRE_N WREN SE ISO_N PCH_N DQ3 Q3 VDD_COL VDDA VSS darter_column
Rbl3 s_high BL3 500
Rblb3 s_fall BLB3 500
Cq3 Q3 0 10f
xcol4 BL4 BLB4 PRE_N WREN SE ISO_N PCH_N DQ4 Q4 VDD_COL VDDA VSS darter_column
Rbl4 s_fall BL4 500
Rblb4 s_high BLB4 500
Cq4 Q4 0 10f
xcol5 BL5 BLB5 PRE_N WREN SE ISO_N PCH_N DQ5 Q5 VDD_COL VDDA VSS darter_column
Rbl5 s_fall BL5 500
Rblb5 s_high BLB5 500
Cq5 Q5 0 10f
xcol6 BL6 BLB6 PRE_N WREN SE ISO_N PCH_N DQ6 Q6 VDD_COL VDDA VSS darter_column
Rbl6 s_fall BL6 500
Rblb6 s_high BLB6 500
Cq6 Q6 0 10f
xcol7 BL7 BLB7 PRE_N WREN SE ISO_N PCH_N DQ7 Q7 VDD_COL VDDA VSS darter_column
Rbl7 s_fall BL7 500
Rblb7 s_high BLB7 500
Cq7 Q7 0 10f

* idle state of the registers and of the output latches, each latch opposite to what the read gives
.ic v(xfront.xa_reg0.net5)=0 v(xfront.xa_reg1.net5)=0 v(xfront.xa_reg2.net5)=0 v(xfront.xa_reg3.net5)=0 v(xfront.xd_reg0.net5)=0 v(xfront.xd_reg1.net5)=0 v(xfront.xd_reg2.net5)=0
.ic v(xfront.xd_reg3.net5)=0 v(xfront.xd_reg4.net5)=0 v(xfront.xd_reg5.net5)=0 v(xfront.xd_reg6.net5)=0 v(xfront.xd_reg7.net5)=0 v(xfront.xbusy_reg.net5)=0 v(xfront.xwen_reg.net5)={vdd}
.ic v(xcol0.xlatch.qi)={qi_a} v(xcol1.xlatch.qi)={qi_a} v(xcol2.xlatch.qi)={qi_a} v(xcol3.xlatch.qi)={qi_a} v(xcol4.xlatch.qi)={qi_b} v(xcol5.xlatch.qi)={qi_b} v(xcol6.xlatch.qi)={qi_b} v(xcol7.xlatch.qi)={qi_b}

.control
set num_threads=1
save v(CLK) v(READY) v(BUSY) v(WL0) v(WL1) v(WL2) v(WL3) v(WL4) v(WL5) v(WL6) v(WL7) v(WL8) v(WL9) v(WL10) v(WL11) v(WL12) v(WL13) v(WL14) v(WL15) v(TBL) v(xcontrol.trip) v(SE) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7)
save v(WLEN) v(WLEN_N) i(Vfe) i(Vctl) i(Vcol)
tran 5p $&tstop 0 100p

* WLEN and WLEN_N for the array's onset run
set wr_singlescale
set wr_vecnames
wrdata $outdir/wlen.txt v(WLEN) v(WLEN_N)
let half = $&vddv / 2
let qfe = integ(-i(Vfe))
let qctl = integ(-i(Vctl))
let qcol = integ(-i(Vcol))

* The wordline that opens, whichever row the front end selects: only one is high at a time. The timing
* does not depend on the decode, and a planted decoder fault must not stop this run.
let wl_open = v(WL0) + v(WL1) + v(WL2) + v(WL3) + v(WL4) + v(WL5) + v(WL6) + v(WL7) + v(WL8) + v(WL9) + v(WL10) + v(WL11) + v(WL12) + v(WL13) + v(WL14) + v(WL15)

* read: decode, wordline, trip, sense and output
meas tran clk1 when v(CLK)=half rise=1
meas tran ready1 when v(READY)=half rise=1
meas tran wl_rise when wl_open=half rise=1
meas tran trip1 when v(xcontrol.trip)=half rise=1
meas tran v_trip find v(TBL) at=trip1
meas tran se1 when v(SE)=half rise=1
meas tran wl_fall when wl_open=half fall=1
meas tran busy_fall when v(BUSY)=half fall=1
meas tran q_cross0 when v(Q0)=half cross=1
meas tran q_cross1 when v(Q1)=half cross=1
meas tran q_cross2 when v(Q2)=half cross=1
meas tran q_cross3 when v(Q3)=half cross=1
meas tran q_cross4 when v(Q4)=half cross=1
meas tran q_cross5 when v(Q5)=half cross=1
meas tran q_cross6 when v(Q6)=half cross=1
meas tran q_cross7 when v(Q7)=half cross=1
let q_last = max(max(max(q_cross0, q_cross1), max(q_cross2, q_cross3)), max(max(q_cross4, q_cross5), max(q_cross6, q_cross7)))

* write: the wordline's fall after the trip
meas tran trip3 when v(xcontrol.trip)=half rise=3
meas tran wlw_fall when wl_open=half fall=3

* energy from VDD of each cycle, the columns apart
let t1_from = $&t1v - 0.2e-9
let t2_from = $&t2v - 0.2e-9
let t3_from = $&t3v - 0.2e-9
let t4_from = $&t4v - 0.2e-9
let t4_to = $&tstop - 0.1e-9
meas tran fe1 find qfe at=$&t1_from
meas tran fe2 find qfe at=$&t2_from
meas tran fe3 find qfe at=$&t3_from
meas tran fe4 find qfe at=$&t4_from
meas tran fe5 find qfe at=$&t4_to
meas tran ctl1 find qctl at=$&t1_from
meas tran ctl2 find qctl at=$&t2_from
meas tran ctl3 find qctl at=$&t3_from
meas tran ctl4 find qctl at=$&t4_from
meas tran ctl5 find qctl at=$&t4_to
meas tran col1 find qcol at=$&t1_from
meas tran col2 find qcol at=$&t2_from
meas tran col3 find qcol at=$&t3_from
meas tran col4 find qcol at=$&t4_from
meas tran col5 find qcol at=$&t4_to

let t_clk_ready_ns = (ready1 - clk1) * 1e9
let t_ready_wl_ns = (wl_rise - ready1) * 1e9
let v_trip_v = v_trip
let t_trip_se_ns = (se1 - trip1) * 1e9
let t_trip_wl_ns = (wl_fall - trip1) * 1e9
let t_se_q_ns = (q_last - se1) * 1e9
let t_restore_ns = (busy_fall - wl_fall) * 1e9
let t_trip_wl_write_ns = (wlw_fall - trip3) * 1e9
print t_clk_ready_ns t_ready_wl_ns v_trip_v t_trip_se_ns t_trip_wl_ns t_se_q_ns t_restore_ns t_trip_wl_write_ns

* Each cycle's energy by supply: the first read moves all eight outputs, the second none, and seven inputs
* (WEN, A1, A2 and four data bits) change during the second. The write's cycle holds two changes (CEN, WEN).
let e_front_read1_pj = (fe2 - fe1) * $&vddv * 1e12
let e_front_read2_pj = (fe3 - fe2) * $&vddv * 1e12
let e_front_write_pj = (fe4 - fe3) * $&vddv * 1e12
let e_control_read1_pj = (ctl2 - ctl1) * $&vddv * 1e12
let e_control_read2_pj = (ctl3 - ctl2) * $&vddv * 1e12
let e_control_write_only_pj = (ctl4 - ctl3) * $&vddv * 1e12
let e_column_read1_pj = (col2 - col1) * $&vddv * 1e12
let e_column_read2_pj = (col3 - col2) * $&vddv * 1e12
let e_column_write_pj = (col4 - col3) * $&vddv * 1e12
let e_idle_pj = (fe5 - fe4 + ctl5 - ctl4 + col5 - col4) * $&vddv * 1e12
print e_front_read1_pj e_front_read2_pj e_front_write_pj e_control_read1_pj e_control_read2_pj e_control_write_only_pj
print e_column_read1_pj e_column_read2_pj e_column_write_pj e_idle_pj

* every output must have moved, and each way, on the first read, and held on the second
meas tran q_end_a find v(Q0) at=$&t2_from
meas tran q_end_b find v(Q4) at=$&t2_from
meas tran q_again_a find v(Q0) at=$&t3_from
meas tran q_again_b find v(Q4) at=$&t3_from
let q_high_a = q_end_a / $&vddv
let q_high_b = q_end_b / $&vddv
let q_again_high_a = q_again_a / $&vddv
let q_again_high_b = q_again_b / $&vddv
print q_high_a q_high_b q_again_high_a q_again_high_b
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
