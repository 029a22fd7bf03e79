Darter-Bank read path with block supplies

.include spice/darter_array.sp

* block supplies
Vvdd VDD 0 {vdd}
Vcontrol VDD_CTL 0 {vdd}
Vsa VDD_SA 0 {vdd}
Voutput_latch VDD_OL 0 {vdd}
Vwl VDD_WL 0 {vdd}
Vtrack_end VDD_TE 0 {vdd}
Vwd VDD_WD 0 {vdd}
Vfe VDD_FE 0 {vdd}
Vbl VDDA_BL 0 {vdda}
Vtbl VDDA_TBL 0 {vdda}
Vcell VDDA_CELL 0 {vdda}
Vother VDDA_OTHER 0 {vdda}
Vdrive vdrive 0 {vdd}

* read row 2, read it again with TRACK_SAME high, write row 4
Vclk s_clk 0 PWL(0 0 2n 0 2.05n {vdd} 4.5n {vdd} 4.55n 0 7n 0 7.05n {vdd} 9.5n {vdd} 9.55n 0 12n 0 12.05n {vdd} 14.5n {vdd} 14.55n 0)
xdrv_clk CLK s_clk vdrive 0 sg13g2_buf_1
Vacc s_acc 0 PWL(0 {vdd})
xdrv_acc ACC s_acc vdrive 0 sg13g2_buf_1
Vwe s_we 0 PWL(0 0 12n 0 12.05n {vdd})
xdrv_we WE s_we vdrive 0 sg13g2_buf_1
Vsame s_same 0 PWL(0 0 7n 0 7.05n {vdd} 12n {vdd} 12.05n 0)
xdrv_same TRACK_SAME s_same vdrive 0 sg13g2_buf_1
Vrs0 s_rs0 0 PWL(0 0)
xdrv_rs0 RS0 s_rs0 vdrive 0 sg13g2_buf_1
Vrs1 s_rs1 0 PWL(0 0)
xdrv_rs1 RS1 s_rs1 vdrive 0 sg13g2_buf_1
Vrs2 s_rs2 0 PWL(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0)
xdrv_rs2 RS2 s_rs2 vdrive 0 sg13g2_buf_1
Vrs3 s_rs3 0 PWL(0 0)
xdrv_rs3 RS3 s_rs3 vdrive 0 sg13g2_buf_1
Vrs4 s_rs4 0 PWL(0 0 12n 0 12.05n {vdd})
xdrv_rs4 RS4 s_rs4 vdrive 0 sg13g2_buf_1
Vrs5 s_rs5 0 PWL(0 0)
xdrv_rs5 RS5 s_rs5 vdrive 0 sg13g2_buf_1
Vrs6 s_rs6 0 PWL(0 0)
xdrv_rs6 RS6 s_rs6 vdrive 0 sg13g2_buf_1
Vrs7 s_rs7 0 PWL(0 0)
xdrv_rs7 RS7 s_rs7 vdrive 0 sg13g2_buf_1
Vrs8 s_rs8 0 PWL(0 0)
xdrv_rs8 RS8 s_rs8 vdrive 0 sg13g2_buf_1
Vrs9 s_rs9 0 PWL(0 0)
xdrv_rs9 RS9 s_rs9 vdrive 0 sg13g2_buf_1
Vrs10 s_rs10 0 PWL(0 0)
xdrv_rs10 RS10 s_rs10 vdrive 0 sg13g2_buf_1
Vrs11 s_rs11 0 PWL(0 0)
xdrv_rs11 RS11 s_rs11 vdrive 0 sg13g2_buf_1
Vrs12 s_rs12 0 PWL(0 0)
xdrv_rs12 RS12 s_rs12 vdrive 0 sg13g2_buf_1
Vrs13 s_rs13 0 PWL(0 0)
xdrv_rs13 RS13 s_rs13 vdrive 0 sg13g2_buf_1
Vrs14 s_rs14 0 PWL(0 0)
xdrv_rs14 RS14 s_rs14 vdrive 0 sg13g2_buf_1
Vrs15 s_rs15 0 PWL(0 0)
xdrv_rs15 RS15 s_rs15 vdrive 0 sg13g2_buf_1
Vd0 s_d0 0 PWL(0 0 12n 0 12.05n 0)
xdrv_d0 D0 s_d0 vdrive 0 sg13g2_buf_1
Vd1 s_d1 0 PWL(0 0 12n 0 12.05n {vdd})
xdrv_d1 D1 s_d1 vdrive 0 sg13g2_buf_1
Vd2 s_d2 0 PWL(0 0 12n 0 12.05n 0)
xdrv_d2 D2 s_d2 vdrive 0 sg13g2_buf_1
Vd3 s_d3 0 PWL(0 0 12n 0 12.05n {vdd})
xdrv_d3 D3 s_d3 vdrive 0 sg13g2_buf_1
Vd4 s_d4 0 PWL(0 0 12n 0 12.05n 0)
xdrv_d4 D4 s_d4 vdrive 0 sg13g2_buf_1
Vd5 s_d5 0 PWL(0 0 12n 0 12.05n {vdd})
xdrv_d5 D5 s_d5 vdrive 0 sg13g2_buf_1
Vd6 s_d6 0 PWL(0 0 12n 0 12.05n 0)
xdrv_d6 D6 s_d6 vdrive 0 sg13g2_buf_1
Vd7 s_d7 0 PWL(0 0 12n 0 12.05n {vdd})
xdrv_d7 D7 s_d7 vdrive 0 sg13g2_buf_1

* busy register and the decode delay in front of READY
xbusy BUSY BUSY_N CLK ACC DONE_N VDD_FE VSS sg13g2_dfrbp_1
xready1 ready1 BUSY VDD_FE VSS sg13g2_buf_1
xready2 READY ready1 VDD_FE VSS sg13g2_buf_1
* 8 fF on READY beyond its own load, so a late fall of READY would show as a second WLEN pulse
Cready READY 0 8f

* self-timed control
xcontrol READY BUSY WE TBLA WLEN WLEN_N PRE_N SE ISO_N PCH_N WREN DONE_N VDD_CTL VSS darter_controller
xtrackend WLEN WLEN_N TRACK_SAME TWLA_A TWLA_B VDD_TE VSS darter_track_end
xtrackpre PRE_N TBLA RA_BLAB VDDA_TBL darter_precharge
xtrack0 WL_N0 VSS TWLA_A TWLA_B VDD_TE VSS darter_track_gate
xtrack1 WL_N1 VSS TWLA_A TWLA_B VDD_TE VSS darter_track_gate
xtrack2 WL_N2 VSS TWLA_A TWLA_B VDD_TE VSS darter_track_gate
xtrack3 WL_N3 VSS TWLA_A TWLA_B VDD_TE VSS darter_track_gate
xtrack4 WL_N4 VSS TWLA_A TWLA_B VDD_TE VSS darter_track_gate
xtrack5 WL_N5 VSS TWLA_A TWLA_B VDD_TE VSS darter_track_gate
xtrack6 WL_N6 VSS TWLA_A TWLA_B VDD_TE VSS darter_track_gate
xtrack7 WL_N7 VSS TWLA_A TWLA_B VDD_TE VSS darter_track_gate
xtrack8 WL_N8 VSS TWLA_A TWLA_B VDD_TE VSS darter_track_gate
xtrack9 WL_N9 VSS TWLA_A TWLA_B VDD_TE VSS darter_track_gate
xtrack10 WL_N10 VSS TWLA_A TWLA_B VDD_TE VSS darter_track_gate
xtrack11 WL_N11 VSS TWLA_A TWLA_B VDD_TE VSS darter_track_gate
xtrack12 WL_N12 VSS TWLA_A TWLA_B VDD_TE VSS darter_track_gate
xtrack13 WL_N13 VSS TWLA_A TWLA_B VDD_TE VSS darter_track_gate
xtrack14 WL_N14 VSS TWLA_A TWLA_B VDD_TE VSS darter_track_gate
xtrack15 WL_N15 VSS TWLA_A TWLA_B VDD_TE VSS darter_track_gate
* tracking bus along the gating column, estimated as in the macro
Cbus_twla_a TWLA_A VSS 6.2f
Cbus_twla_b TWLA_B VSS 6.2f

* wordline drivers
xwl0 RS0 WLEN WL_N0 WLA0 VDD_WL VSS darter_wl_driver
xwl1 RS1 WLEN WL_N1 WLA1 VDD_WL VSS darter_wl_driver
xwl2 RS2 WLEN WL_N2 WLA2 VDD_WL VSS darter_wl_driver
xwl3 RS3 WLEN WL_N3 WLA3 VDD_WL VSS darter_wl_driver
xwl4 RS4 WLEN WL_N4 WLA4 VDD_WL VSS darter_wl_driver
xwl5 RS5 WLEN WL_N5 WLA5 VDD_WL VSS darter_wl_driver
xwl6 RS6 WLEN WL_N6 WLA6 VDD_WL VSS darter_wl_driver
xwl7 RS7 WLEN WL_N7 WLA7 VDD_WL VSS darter_wl_driver
xwl8 RS8 WLEN WL_N8 WLA8 VDD_WL VSS darter_wl_driver
xwl9 RS9 WLEN WL_N9 WLA9 VDD_WL VSS darter_wl_driver
xwl10 RS10 WLEN WL_N10 WLA10 VDD_WL VSS darter_wl_driver
xwl11 RS11 WLEN WL_N11 WLA11 VDD_WL VSS darter_wl_driver
xwl12 RS12 WLEN WL_N12 WLA12 VDD_WL VSS darter_wl_driver
xwl13 RS13 WLEN WL_N13 WLA13 VDD_WL VSS darter_wl_driver
xwl14 RS14 WLEN WL_N14 WLA14 VDD_WL VSS darter_wl_driver
xwl15 RS15 WLEN WL_N15 WLA15 VDD_WL VSS darter_wl_driver

* port A's columns, port B idle and precharged
xpre0 PRE_N BLA0 BLAB0 VDDA_BL darter_precharge
xwrite0 WREN D0 BLA0 BLAB0 VDD_WD VSS darter_write_driver
xsense0 SE ISO_N PCH_N BLA0 BLAB0 SA0 SAB0 VDD_SA VSS darter_sense_amp
xlatch0 SE SA0 SAB0 Q0 VDD_OL VSS darter_output_latch
Cq0 Q0 0 10f
xpreb0 VSS BLB0 BLBB0 VDDA_OTHER darter_precharge
xpre1 PRE_N BLA1 BLAB1 VDDA_BL darter_precharge
xwrite1 WREN D1 BLA1 BLAB1 VDD_WD VSS darter_write_driver
xsense1 SE ISO_N PCH_N BLA1 BLAB1 SA1 SAB1 VDD_SA VSS darter_sense_amp
xlatch1 SE SA1 SAB1 Q1 VDD_OL VSS darter_output_latch
Cq1 Q1 0 10f
xpreb1 VSS BLB1 BLBB1 VDDA_OTHER darter_precharge
xpre2 PRE_N BLA2 BLAB2 VDDA_BL darter_precharge
xwrite2 WREN D2 BLA2 BLAB2 VDD_WD VSS darter_write_driver
xsense2 SE ISO_N PCH_N BLA2 BLAB2 SA2 SAB2 VDD_SA VSS darter_sense_amp
xlatch2 SE SA2 SAB2 Q2 VDD_OL VSS darter_output_latch
Cq2 Q2 0 10f
xpreb2 VSS BLB2 BLBB2 VDDA_OTHER darter_precharge
xpre3 PRE_N BLA3 BLAB3 VDDA_BL darter_precharge
xwrite3 WREN D3 BLA3 BLAB3 VDD_WD VSS darter_write_driver
xsense3 SE ISO_N PCH_N BLA3 BLAB3 SA3 SAB3 VDD_SA VSS darter_sense_amp
xlatch3 SE SA3 SAB3 Q3 VDD_OL VSS darter_output_latch
Cq3 Q3 0 10f
xpreb3 VSS BLB3 BLBB3 VDDA_OTHER darter_precharge
xpre4 PRE_N BLA4 BLAB4 VDDA_BL darter_precharge
xwrite4 WREN D4 BLA4 BLAB4 VDD_WD VSS darter_write_driver
xsense4 SE ISO_N PCH_N BLA4 BLAB4 SA4 SAB4 VDD_SA VSS darter_sense_amp
xlatch4 SE SA4 SAB4 Q4 VDD_OL VSS darter_output_latch
Cq4 Q4 0 10f
xpreb4 VSS BLB4 BLBB4 VDDA_OTHER darter_precharge
xpre5 PRE_N BLA5 BLAB5 VDDA_BL darter_precharge
xwrite5 WREN D5 BLA5 BLAB5 VDD_WD VSS darter_write_driver
xsense5 SE ISO_N PCH_N BLA5 BLAB5 SA5 SAB5 VDD_SA VSS darter_sense_amp
xlatch5 SE SA5 SAB5 Q5 VDD_OL VSS darter_output_latch
Cq5 Q5 0 10f
xpreb5 VSS BLB5 BLBB5 VDDA_OTHER darter_precharge
xpre6 PRE_N BLA6 BLAB6 VDDA_BL darter_precharge
xwrite6 WREN D6 BLA6 BLAB6 VDD_WD VSS darter_write_driver
xsense6 SE ISO_N PCH_N BLA6 BLAB6 SA6 SAB6 VDD_SA VSS darter_sense_amp
xlatch6 SE SA6 SAB6 Q6 VDD_OL VSS darter_output_latch
Cq6 Q6 0 10f
xpreb6 VSS BLB6 BLBB6 VDDA_OTHER darter_precharge
xpre7 PRE_N BLA7 BLAB7 VDDA_BL darter_precharge
xwrite7 WREN D7 BLA7 BLAB7 VDD_WD VSS darter_write_driver
xsense7 SE ISO_N PCH_N BLA7 BLAB7 SA7 SAB7 VDD_SA VSS darter_sense_amp
xlatch7 SE SA7 SAB7 Q7 VDD_OL VSS darter_output_latch
Cq7 Q7 0 10f
xpreb7 VSS BLB7 BLBB7 VDDA_OTHER darter_precharge
xtrackpreb VSS TBLB RB_BLBB VDDA_OTHER darter_precharge
xholda RA_BLB RA_BLBB VDD VSS darter_holder
xholdb RB_BLA RB_BLAB VDD VSS darter_holder
Vtwlb_a TWLB_A 0 0
Vtwlb_b TWLB_B 0 0

xarray WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ BLA0 BLAB0 BLB0 BLBB0 BLA1 BLAB1 BLB1 BLBB1 BLA2 BLAB2 BLB2 BLBB2 BLA3 BLAB3 BLB3 BLBB3 BLA4 BLAB4 BLB4 BLBB4 BLA5 BLAB5 BLB5 BLBB5 BLA6 BLAB6 BLB6 BLBB6 BLA7 BLAB7 BLB7 BLBB7
+ TWLA_A TWLA_B TBLA RA_BLAB RA_BLB RA_BLBB TWLB_A TWLB_B TBLB RB_BLA RB_BLAB RB_BLBB VDDA_CELL VSS darter_array
Vvss VSS 0 0

* checkerboard
.ic v(xarray.xcell_r0_c0_q)={vdda} v(xarray.xcell_r0_c1_q)=0 v(xarray.xcell_r0_c2_q)={vdda} v(xarray.xcell_r0_c3_q)=0 v(xarray.xcell_r0_c4_q)={vdda} v(xarray.xcell_r0_c5_q)=0 v(xarray.xcell_r0_c6_q)={vdda} v(xarray.xcell_r0_c7_q)=0
.ic v(xarray.xcell_r1_c0_q)=0 v(xarray.xcell_r1_c1_q)={vdda} v(xarray.xcell_r1_c2_q)=0 v(xarray.xcell_r1_c3_q)={vdda} v(xarray.xcell_r1_c4_q)=0 v(xarray.xcell_r1_c5_q)={vdda} v(xarray.xcell_r1_c6_q)=0 v(xarray.xcell_r1_c7_q)={vdda}
.ic v(xarray.xcell_r2_c0_q)={vdda} v(xarray.xcell_r2_c1_q)=0 v(xarray.xcell_r2_c2_q)={vdda} v(xarray.xcell_r2_c3_q)=0 v(xarray.xcell_r2_c4_q)={vdda} v(xarray.xcell_r2_c5_q)=0 v(xarray.xcell_r2_c6_q)={vdda} v(xarray.xcell_r2_c7_q)=0
.ic v(xarray.xcell_r3_c0_q)=0 v(xarray.xcell_r3_c1_q)={vdda} v(xarray.xcell_r3_c2_q)=0 v(xarray.xcell_r3_c3_q)={vdda} v(xarray.xcell_r3_c4_q)=0 v(xarray.xcell_r3_c5_q)={vdda} v(xarray.xcell_r3_c6_q)=0 v(xarray.xcell_r3_c7_q)={vdda}
.ic v(xarray.xcell_r4_c0_q)={vdda} v(xarray.xcell_r4_c1_q)=0 v(xarray.xcell_r4_c2_q)={vdda} v(xarray.xcell_r4_c3_q)=0 v(xarray.xcell_r4_c4_q)={vdda} v(xarray.xcell_r4_c5_q)=0 v(xarray.xcell_r4_c6_q)={vdda} v(xarray.xcell_r4_c7_q)=0
.ic v(xarray.xcell_r5_c0_q)=0 v(xarray.xcell_r5_c1_q)={vdda} v(xarray.xcell_r5_c2_q)=0 v(xarray.xcell_r5_c3_q)={vdda} v(xarray.xcell_r5_c4_q)=0 v(xarray.xcell_r5_c5_q)={vdda} v(xarray.xcell_r5_c6_q)=0 v(xarray.xcell_r5_c7_q)={vdda}
.ic v(xarray.xcell_r6_c0_q)={vdda} v(xarray.xcell_r6_c1_q)=0 v(xarray.xcell_r6_c2_q)={vdda} v(xarray.xcell_r6_c3_q)=0 v(xarray.xcell_r6_c4_q)={vdda} v(xarray.xcell_r6_c5_q)=0 v(xarray.xcell_r6_c6_q)={vdda} v(xarray.xcell_r6_c7_q)=0
.ic v(xarray.xcell_r7_c0_q)=0 v(xarray.xcell_r7_c1_q)={vdda} v(xarray.xcell_r7_c2_q)=0 v(xarray.xcell_r7_c3_q)={vdda} v(xarray.xcell_r7_c4_q)=0 v(xarray.xcell_r7_c5_q)={vdda} v(xarray.xcell_r7_c6_q)=0 v(xarray.xcell_r7_c7_q)={vdda}
.ic v(xarray.xcell_r8_c0_q)={vdda} v(xarray.xcell_r8_c1_q)=0 v(xarray.xcell_r8_c2_q)={vdda} v(xarray.xcell_r8_c3_q)=0 v(xarray.xcell_r8_c4_q)={vdda} v(xarray.xcell_r8_c5_q)=0 v(xarray.xcell_r8_c6_q)={vdda} v(xarray.xcell_r8_c7_q)=0
.ic v(xarray.xcell_r9_c0_q)=0 v(xarray.xcell_r9_c1_q)={vdda} v(xarray.xcell_r9_c2_q)=0 v(xarray.xcell_r9_c3_q)={vdda} v(xarray.xcell_r9_c4_q)=0 v(xarray.xcell_r9_c5_q)={vdda} v(xarray.xcell_r9_c6_q)=0 v(xarray.xcell_r9_c7_q)={vdda}
.ic v(xarray.xcell_r10_c0_q)={vdda} v(xarray.xcell_r10_c1_q)=0 v(xarray.xcell_r10_c2_q)={vdda} v(xarray.xcell_r10_c3_q)=0 v(xarray.xcell_r10_c4_q)={vdda} v(xarray.xcell_r10_c5_q)=0 v(xarray.xcell_r10_c6_q)={vdda} v(xarray.xcell_r10_c7_q)=0
.ic v(xarray.xcell_r11_c0_q)=0 v(xarray.xcell_r11_c1_q)={vdda} v(xarray.xcell_r11_c2_q)=0 v(xarray.xcell_r11_c3_q)={vdda} v(xarray.xcell_r11_c4_q)=0 v(xarray.xcell_r11_c5_q)={vdda} v(xarray.xcell_r11_c6_q)=0 v(xarray.xcell_r11_c7_q)={vdda}
.ic v(xarray.xcell_r12_c0_q)={vdda} v(xarray.xcell_r12_c1_q)=0 v(xarray.xcell_r12_c2_q)={vdda} v(xarray.xcell_r12_c3_q)=0 v(xarray.xcell_r12_c4_q)={vdda} v(xarray.xcell_r12_c5_q)=0 v(xarray.xcell_r12_c6_q)={vdda} v(xarray.xcell_r12_c7_q)=0
.ic v(xarray.xcell_r13_c0_q)=0 v(xarray.xcell_r13_c1_q)={vdda} v(xarray.xcell_r13_c2_q)=0 v(xarray.xcell_r13_c3_q)={vdda} v(xarray.xcell_r13_c4_q)=0 v(xarray.xcell_r13_c5_q)={vdda} v(xarray.xcell_r13_c6_q)=0 v(xarray.xcell_r13_c7_q)={vdda}
.ic v(xarray.xcell_r14_c0_q)={vdda} v(xarray.xcell_r14_c1_q)=0 v(xarray.xcell_r14_c2_q)={vdda} v(xarray.xcell_r14_c3_q)=0 v(xarray.xcell_r14_c4_q)={vdda} v(xarray.xcell_r14_c5_q)=0 v(xarray.xcell_r14_c6_q)={vdda} v(xarray.xcell_r14_c7_q)=0
.ic v(xarray.xcell_r15_c0_q)=0 v(xarray.xcell_r15_c1_q)={vdda} v(xarray.xcell_r15_c2_q)=0 v(xarray.xcell_r15_c3_q)={vdda} v(xarray.xcell_r15_c4_q)=0 v(xarray.xcell_r15_c5_q)={vdda} v(xarray.xcell_r15_c6_q)=0 v(xarray.xcell_r15_c7_q)={vdda}

.control
set num_threads=1
save v(VDD) v(CLK) v(READY) v(WLEN) v(SE) v(TBLA) v(xcontrol.trip) v(xcontrol.trip_n) v(TWLA_A) v(WLA2) v(BLA0) v(BLAB0) v(SA0) v(SAB0) v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7)
save i(Vcontrol) i(Vsa) i(Voutput_latch) i(Vwl) i(Vtrack_end) i(Vfe) i(Vbl) i(Vtbl)
tran 5p 17n 0 200p
let half = v(VDD)[0] / 2

* charge of each block
let qctl = integ(-i(Vcontrol))
let qsa = integ(-i(Vsa))
let qol = integ(-i(Voutput_latch))
let qwl = integ(-i(Vwl))
let qte = integ(-i(Vtrack_end))
let qbl = integ(-i(Vbl))
let qtbl = integ(-i(Vtbl))
let qctl_se = integ(-i(Vcontrol) * (v(SE) gt half))

* trip, wordline fall and sense enable of both reads
meas tran trip_d when v(xcontrol.trip)=half rise=1
meas tran trip_f when v(xcontrol.trip)=half rise=2
meas tran wl_d when v(WLA2)=half fall=1
meas tran wl_f when v(WLA2)=half fall=2
meas tran se_d when v(SE)=half rise=1
meas tran se_f when v(SE)=half rise=2
meas tran tbl_trip_d find v(TBLA) at=trip_d
meas tran tbl_trip_f find v(TBLA) at=trip_f
meas tran tbl_min_d min v(TBLA) from=2n to=7n
meas tran tbl_min_f min v(TBLA) from=7n to=12n
meas tran bl_d find v(BLA0) at=se_d
meas tran blb_d find v(BLAB0) at=se_d
meas tran sa_d find v(SA0) at=se_d
meas tran sab_d find v(SAB0) at=se_d

* clock to wordline, step by step, in the different-row read
meas tran clk_d when v(CLK)=half rise=1
meas tran ready_d when v(READY)=half rise=1
meas tran wlen_d when v(WLEN)=half rise=1
meas tran wl_rise_d when v(WLA2)=half rise=1
meas tran twl_rise_d when v(TWLA_A)=half rise=1
meas tran detect_d when v(xcontrol.trip_n)=half fall=1
meas tran wl_off_d when v(WLA2)=0.4 fall=1
meas tran tbl_detect_d find v(TBLA) at=detect_d

* WLEN after its fall, up to the next clock edge
meas tran wlen_fall_d when v(WLEN)=half fall=1
meas tran wlen_fall_w when v(WLEN)=half fall=3
let from_d = wlen_fall_d + 100p
let from_w = wlen_fall_w + 100p
meas tran wlen_after_d max v(WLEN) from=$&from_d to=6.9n
meas tran wlen_after_w max v(WLEN) from=$&from_w to=16.9n

* the word read, row 2 holds 0x55
meas tran q0 find v(Q0) at=6.5n
meas tran q1 find v(Q1) at=6.5n
meas tran q2 find v(Q2) at=6.5n
meas tran q3 find v(Q3) at=6.5n
meas tran q4 find v(Q4) at=6.5n
meas tran q5 find v(Q5) at=6.5n
meas tran q6 find v(Q6) at=6.5n
meas tran q7 find v(Q7) at=6.5n
let word_read = (q0 gt half) * 1 + (q1 gt half) * 2 + (q2 gt half) * 4 + (q3 gt half) * 8 + (q4 gt half) * 16 + (q5 gt half) * 32 + (q6 gt half) * 64 + (q7 gt half) * 128

meas tran ctl0 find qctl at=2n
meas tran ctl1 find qctl at=7n
meas tran ctlse0 find qctl_se at=2n
meas tran ctlse1 find qctl_se at=7n
meas tran sa0 find qsa at=2n
meas tran sa1 find qsa at=7n
meas tran ol0 find qol at=2n
meas tran ol1 find qol at=7n
meas tran wl0 find qwl at=2n
meas tran wl1 find qwl at=7n
meas tran te0 find qte at=2n
meas tran te1 find qte at=7n
meas tran bl0 find qbl at=2n
meas tran bl1 find qbl at=7n
meas tran bl2 find qbl at=12n
meas tran tbl0 find qtbl at=2n
meas tran tbl1 find qtbl at=7n
meas tran tbl2 find qtbl at=12n

let clk_to_wl_ps = (wl_rise_d - clk_d) * 1e12
let clk_to_ready_ps = (ready_d - clk_d) * 1e12
let ready_to_wlen_ps = (wlen_d - ready_d) * 1e12
let wlen_to_wl_ps = (wl_rise_d - wlen_d) * 1e12
let wl_to_twl_ps = (twl_rise_d - wl_rise_d) * 1e12
let wl_to_detect_ps = (detect_d - wl_rise_d) * 1e12
let detect_to_wl_off_ps = (wl_off_d - detect_d) * 1e12
let tbl_detect_mv = tbl_detect_d * 1e3
let trip_to_wl_diff_ps = (wl_d - trip_d) * 1e12
let trip_to_wl_same_ps = (wl_f - trip_f) * 1e12
let trip_to_se_ps = (se_d - trip_d) * 1e12
let tbl_trip_diff_mv = tbl_trip_d * 1e3
let tbl_trip_same_mv = tbl_trip_f * 1e3
let tbl_min_diff_mv = tbl_min_d * 1e3
let tbl_min_same_mv = tbl_min_f * 1e3
let split_mv = (bl_d - blb_d) * 1e3
let latch_split_mv = (sa_d - sab_d) * 1e3
let wlen_rearm_read_mv = wlen_after_d * 1e3
let wlen_rearm_write_mv = wlen_after_w * 1e3
let charge_bl_diff_fc = (bl1 - bl0) * 1e15
let charge_bl_forced_fc = (bl2 - bl1) * 1e15
let charge_tbl_diff_fc = (tbl1 - tbl0) * 1e15
let charge_tbl_forced_fc = (tbl2 - tbl1) * 1e15
let precharge_saving_pct = 100 * (1 - (charge_bl_diff_fc + charge_tbl_diff_fc) / (charge_bl_forced_fc + charge_tbl_forced_fc))
let charge_controller_fc = (ctl1 - ctl0) * 1e15
let charge_controller_se_fc = (ctlse1 - ctlse0) * 1e15
let charge_sense_fc = (sa1 - sa0) * 1e15
let charge_output_latch_fc = (ol1 - ol0) * 1e15
let charge_wordline_fc = (wl1 - wl0) * 1e15
let charge_tracking_fc = (te1 - te0) * 1e15
foreach figure clk_to_wl_ps clk_to_ready_ps ready_to_wlen_ps wlen_to_wl_ps wl_to_twl_ps wl_to_detect_ps detect_to_wl_off_ps tbl_detect_mv trip_to_wl_diff_ps trip_to_wl_same_ps trip_to_se_ps tbl_trip_diff_mv tbl_trip_same_mv tbl_min_diff_mv tbl_min_same_mv split_mv latch_split_mv wlen_rearm_read_mv wlen_rearm_write_mv charge_bl_diff_fc charge_bl_forced_fc charge_tbl_diff_fc charge_tbl_forced_fc precharge_saving_pct charge_controller_fc charge_controller_se_fc charge_sense_fc charge_output_latch_fc charge_wordline_fc charge_tracking_fc word_read
  print $figure
end
.endc
.end
