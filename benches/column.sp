Darter-Bank column: column 0 split at sense enable through both ports, array in checkerboard

.include build/patterns/column.stim.sp
.include spice/darter_column.sp

* The array's own configuration supplies only the array, so the periphery comes
* from its netlists here. Where signoff supplies these cells it drops the copies.
.include build/netlist/darter_precharge.spice
.include build/netlist/darter_write_driver.spice
.include build/netlist/darter_sense_amp.spice
.include build/netlist/darter_output_latch.spice
.include build/netlist/darter_controller.spice
.include build/netlist/darter_track_end.spice
.include build/netlist/darter_track_gate.spice
.include build/netlist/darter_wl_driver.spice
.include build/netlist/darter_holder.spice

* A column whose output is not read: the output latch's gates on SE (two NMOS of 0.6 um and two PMOS of
* 0.4 um at 0.13 um, about 3 fF with overlap) and on each amplifier output (an inverter of 0.3 and 0.6 um,
* about 1.3 fF) stand as capacitors. At tt this moved column 0's splits by under 0.1 % and port A's
* precharge charges by under 0.6 % against every column in full.
.subckt darter_column_far BL BLB PRE_N WREN SE ISO_N PCH_N D VDD VDDA VSS
xprecharge PRE_N BL BLB VDDA darter_precharge
xwrite WREN D BL BLB VDD VSS darter_write_driver
xsense SE ISO_N PCH_N BL BLB SA SAB VDD VSS darter_sense_amp
Cse SE VSS 3f
Csa SA VSS 1.3f
Csab SAB VSS 1.3f
.ends

.subckt column_port CLK ACC WE D0 RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15 Q0
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WL_N0 WL_N1 WL_N2 WL_N3 WL_N4 WL_N5 WL_N6 WL_N7 WL_N8 WL_N9 WL_N10 WL_N11 WL_N12 WL_N13 WL_N14 WL_N15
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ TBL TBL_PAIR TWL_OWN TWL_OTHER TRACK_SAME VDD VDDA_BL VDDA_TBL VSS

* busy register and the decode delay in front of READY
xbusy BUSY BUSY_N CLK ACC DONE_N VDD VSS sg13g2_dfrbp_1
xready1 ready1 BUSY VDD VSS sg13g2_buf_1
xready2 READY ready1 VDD VSS sg13g2_buf_1

* self-timed control
xcontrol READY BUSY WE TBL WLEN WLEN_N PRE_N SE ISO_N PCH_N WREN DONE_N VDD VSS darter_controller
xtrackend WLEN WLEN_N TRACK_SAME TWL_OWN TWL_OTHER VDD VSS darter_track_end
xtrackpre PRE_N TBL TBL_PAIR VDDA_TBL darter_precharge

* wordline drivers
xwl0 RS0 WLEN WL_N0 WL0 VDD VSS darter_wl_driver
xwl1 RS1 WLEN WL_N1 WL1 VDD VSS darter_wl_driver
xwl2 RS2 WLEN WL_N2 WL2 VDD VSS darter_wl_driver
xwl3 RS3 WLEN WL_N3 WL3 VDD VSS darter_wl_driver
xwl4 RS4 WLEN WL_N4 WL4 VDD VSS darter_wl_driver
xwl5 RS5 WLEN WL_N5 WL5 VDD VSS darter_wl_driver
xwl6 RS6 WLEN WL_N6 WL6 VDD VSS darter_wl_driver
xwl7 RS7 WLEN WL_N7 WL7 VDD VSS darter_wl_driver
xwl8 RS8 WLEN WL_N8 WL8 VDD VSS darter_wl_driver
xwl9 RS9 WLEN WL_N9 WL9 VDD VSS darter_wl_driver
xwl10 RS10 WLEN WL_N10 WL10 VDD VSS darter_wl_driver
xwl11 RS11 WLEN WL_N11 WL11 VDD VSS darter_wl_driver
xwl12 RS12 WLEN WL_N12 WL12 VDD VSS darter_wl_driver
xwl13 RS13 WLEN WL_N13 WL13 VDD VSS darter_wl_driver
xwl14 RS14 WLEN WL_N14 WL14 VDD VSS darter_wl_driver
xwl15 RS15 WLEN WL_N15 WL15 VDD VSS darter_wl_driver

* Column 0 in full, and every other column with its precharge, write driver and sense amplifier. A sense
* amplifier's inner nodes hang on its bitlines through the open isolation and carry part of a read's
* discharge, which VDD restores, so a column without one draws more from VDDA than the macro does. Only
* column 0's output is read, so the other columns' output latches stand as the load that they put on SE
* and on the amplifier's outputs (darter_column_far). The odd columns take the inverse of the data bit, so
* a write keeps checkerboard words checkerboard.
xdata_n D0_N D0 VDD VSS sg13g2_inv_1
xcol0 BL0 BLB0 PRE_N WREN SE ISO_N PCH_N D0 Q0 VDD VDDA_BL VSS darter_column
xcol1 BL1 BLB1 PRE_N WREN SE ISO_N PCH_N D0_N VDD VDDA_BL VSS darter_column_far
xcol2 BL2 BLB2 PRE_N WREN SE ISO_N PCH_N D0 VDD VDDA_BL VSS darter_column_far
xcol3 BL3 BLB3 PRE_N WREN SE ISO_N PCH_N D0_N VDD VDDA_BL VSS darter_column_far
xcol4 BL4 BLB4 PRE_N WREN SE ISO_N PCH_N D0 VDD VDDA_BL VSS darter_column_far
xcol5 BL5 BLB5 PRE_N WREN SE ISO_N PCH_N D0_N VDD VDDA_BL VSS darter_column_far
xcol6 BL6 BLB6 PRE_N WREN SE ISO_N PCH_N D0 VDD VDDA_BL VSS darter_column_far
xcol7 BL7 BLB7 PRE_N WREN SE ISO_N PCH_N D0_N VDD VDDA_BL VSS darter_column_far
.ends

.subckt column_slice CLKA ACCA WEA D0A RS0A RS1A RS2A RS3A RS4A RS5A RS6A RS7A RS8A RS9A RS10A RS11A RS12A RS13A RS14A RS15A QA0
+ CLKB ACCB WEB D0B RS0B RS1B RS2B RS3B RS4B RS5B RS6B RS7B RS8B RS9B RS10B RS11B RS12B RS13B RS14B RS15B QB0 TRACK_SAME VDD VDDA
+ VDDA_BLA VDDA_TBLA VDDA_BLB VDDA_TBLB VSS
xporta CLKA ACCA WEA D0A RS0A RS1A RS2A RS3A RS4A RS5A RS6A RS7A RS8A RS9A RS10A RS11A RS12A RS13A RS14A RS15A QA0
+ WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLA_N0 WLA_N1 WLA_N2 WLA_N3 WLA_N4 WLA_N5 WLA_N6 WLA_N7 WLA_N8 WLA_N9 WLA_N10 WLA_N11 WLA_N12 WLA_N13 WLA_N14 WLA_N15
+ BLA0 BLAB0 BLA1 BLAB1 BLA2 BLAB2 BLA3 BLAB3 BLA4 BLAB4 BLA5 BLAB5 BLA6 BLAB6 BLA7 BLAB7
+ TBLA RA_BLAB TWLA_A TWLA_B TRACK_SAME VDD VDDA_BLA VDDA_TBLA VSS column_port
xportb CLKB ACCB WEB D0B RS0B RS1B RS2B RS3B RS4B RS5B RS6B RS7B RS8B RS9B RS10B RS11B RS12B RS13B RS14B RS15B QB0
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WLB_N0 WLB_N1 WLB_N2 WLB_N3 WLB_N4 WLB_N5 WLB_N6 WLB_N7 WLB_N8 WLB_N9 WLB_N10 WLB_N11 WLB_N12 WLB_N13 WLB_N14 WLB_N15
+ BLB0 BLBB0 BLB1 BLBB1 BLB2 BLBB2 BLB3 BLBB3 BLB4 BLBB4 BLB5 BLBB5 BLB6 BLBB6 BLB7 BLBB7
+ TBLB RB_BLBB TWLB_B TWLB_A TRACK_SAME VDD VDDA_BLB VDDA_TBLB VSS column_port
xtracka0 WLA_N0 WLB0 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka1 WLA_N1 WLB1 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka2 WLA_N2 WLB2 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka3 WLA_N3 WLB3 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka4 WLA_N4 WLB4 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka5 WLA_N5 WLB5 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka6 WLA_N6 WLB6 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka7 WLA_N7 WLB7 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka8 WLA_N8 WLB8 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka9 WLA_N9 WLB9 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka10 WLA_N10 WLB10 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka11 WLA_N11 WLB11 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka12 WLA_N12 WLB12 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka13 WLA_N13 WLB13 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka14 WLA_N14 WLB14 TWLA_A TWLA_B VDD VSS darter_track_gate
xtracka15 WLA_N15 WLB15 TWLA_A TWLA_B VDD VSS darter_track_gate
xtrackb0 WLB_N0 WLA0 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb1 WLB_N1 WLA1 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb2 WLB_N2 WLA2 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb3 WLB_N3 WLA3 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb4 WLB_N4 WLA4 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb5 WLB_N5 WLA5 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb6 WLB_N6 WLA6 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb7 WLB_N7 WLA7 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb8 WLB_N8 WLA8 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb9 WLB_N9 WLA9 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb10 WLB_N10 WLA10 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb11 WLB_N11 WLA11 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb12 WLB_N12 WLA12 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb13 WLB_N13 WLA13 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb14 WLB_N14 WLA14 TWLB_B TWLB_A VDD VSS darter_track_gate
xtrackb15 WLB_N15 WLA15 TWLB_B TWLB_A VDD VSS darter_track_gate
Cbus_twla_a TWLA_A VSS 6.2f
Cbus_twla_b TWLA_B VSS 6.2f
Cbus_twlb_a TWLB_A VSS 6.2f
Cbus_twlb_b TWLB_B VSS 6.2f
xholda RA_BLB RA_BLBB VDD VSS darter_holder
xholdb RB_BLA RB_BLAB VDD VSS darter_holder
xarray WLA0 WLA1 WLA2 WLA3 WLA4 WLA5 WLA6 WLA7 WLA8 WLA9 WLA10 WLA11 WLA12 WLA13 WLA14 WLA15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ BLA0 BLAB0 BLB0 BLBB0 BLA1 BLAB1 BLB1 BLBB1 BLA2 BLAB2 BLB2 BLBB2 BLA3 BLAB3 BLB3 BLBB3 BLA4 BLAB4 BLB4 BLBB4 BLA5 BLAB5 BLB5 BLBB5 BLA6 BLAB6 BLB6 BLBB6 BLA7 BLAB7 BLB7 BLBB7
+ TWLA_A TWLA_B TBLA RA_BLAB RA_BLB RA_BLBB TWLB_A TWLB_B TBLB RB_BLA RB_BLAB RB_BLBB VDDA VSS darter_array
.ends

* the cells and each port's main and tracking precharge on their own sources
Vvdd vdd 0 {vdd}
Vvdda vdda 0 {vdda}
Vbla vdda_bla 0 {vdda}
Vtbla vdda_tbla 0 {vdda}
Vblb vdda_blb 0 {vdda}
Vtblb vdda_tblb 0 {vdda}
Vdrive vdrive 0 {vdd}

* every input through a kit buffer
xdrv_clka clka s_clka vdrive 0 sg13g2_buf_1
xdrv_acca acca s_acca vdrive 0 sg13g2_buf_1
xdrv_wea wea s_wea vdrive 0 sg13g2_buf_1
xdrv_d0a d0a s_d0a vdrive 0 sg13g2_buf_1
xdrv_rs0a rs0a s_rs0a vdrive 0 sg13g2_buf_1
xdrv_rs1a rs1a s_rs1a vdrive 0 sg13g2_buf_1
xdrv_rs2a rs2a s_rs2a vdrive 0 sg13g2_buf_1
xdrv_rs3a rs3a s_rs3a vdrive 0 sg13g2_buf_1
xdrv_rs4a rs4a s_rs4a vdrive 0 sg13g2_buf_1
xdrv_rs5a rs5a s_rs5a vdrive 0 sg13g2_buf_1
xdrv_rs6a rs6a s_rs6a vdrive 0 sg13g2_buf_1
xdrv_rs7a rs7a s_rs7a vdrive 0 sg13g2_buf_1
xdrv_rs8a rs8a s_rs8a vdrive 0 sg13g2_buf_1
xdrv_rs9a rs9a s_rs9a vdrive 0 sg13g2_buf_1
xdrv_rs10a rs10a s_rs10a vdrive 0 sg13g2_buf_1
xdrv_rs11a rs11a s_rs11a vdrive 0 sg13g2_buf_1
xdrv_rs12a rs12a s_rs12a vdrive 0 sg13g2_buf_1
xdrv_rs13a rs13a s_rs13a vdrive 0 sg13g2_buf_1
xdrv_rs14a rs14a s_rs14a vdrive 0 sg13g2_buf_1
xdrv_rs15a rs15a s_rs15a vdrive 0 sg13g2_buf_1
xdrv_clkb clkb s_clkb vdrive 0 sg13g2_buf_1
xdrv_accb accb s_accb vdrive 0 sg13g2_buf_1
xdrv_web web s_web vdrive 0 sg13g2_buf_1
xdrv_d0b d0b s_d0b vdrive 0 sg13g2_buf_1
xdrv_rs0b rs0b s_rs0b vdrive 0 sg13g2_buf_1
xdrv_rs1b rs1b s_rs1b vdrive 0 sg13g2_buf_1
xdrv_rs2b rs2b s_rs2b vdrive 0 sg13g2_buf_1
xdrv_rs3b rs3b s_rs3b vdrive 0 sg13g2_buf_1
xdrv_rs4b rs4b s_rs4b vdrive 0 sg13g2_buf_1
xdrv_rs5b rs5b s_rs5b vdrive 0 sg13g2_buf_1
xdrv_rs6b rs6b s_rs6b vdrive 0 sg13g2_buf_1
xdrv_rs7b rs7b s_rs7b vdrive 0 sg13g2_buf_1
xdrv_rs8b rs8b s_rs8b vdrive 0 sg13g2_buf_1
xdrv_rs9b rs9b s_rs9b vdrive 0 sg13g2_buf_1
xdrv_rs10b rs10b s_rs10b vdrive 0 sg13g2_buf_1
xdrv_rs11b rs11b s_rs11b vdrive 0 sg13g2_buf_1
xdrv_rs12b rs12b s_rs12b vdrive 0 sg13g2_buf_1
xdrv_rs13b rs13b s_rs13b vdrive 0 sg13g2_buf_1
xdrv_rs14b rs14b s_rs14b vdrive 0 sg13g2_buf_1
xdrv_rs15b rs15b s_rs15b vdrive 0 sg13g2_buf_1
xdrv_track_same track_same s_track_same vdrive 0 sg13g2_buf_1

* the output latch drives 10 fF
Cqa0 qa0 0 10f
Cqb0 qb0 0 10f

xdut clka acca wea d0a rs0a rs1a rs2a rs3a rs4a rs5a rs6a rs7a rs8a rs9a rs10a rs11a rs12a rs13a rs14a rs15a qa0
+ clkb accb web d0b rs0b rs1b rs2b rs3b rs4b rs5b rs6b rs7b rs8b rs9b rs10b rs11b rs12b rs13b rs14b rs15b qb0 track_same vdd vdda
+ vdda_bla vdda_tbla vdda_blb vdda_tblb 0 column_slice
.csparam tstop={tstop}

* Gear integration, because KLU's trapezoidal run stopped one mismatch sample at tt with 'timestep too
* small' at 8.5 ns. Gear on that sample agreed with Sparse 1.3's trapezoidal run within 0.3 % on the splits.
* Gear takes trtol = 4 over the configuration's 2: at tt it cut the Newton iterations by a fifth and moved
* the splits, tracking times and precharge charges by under 0.6 % and the bitline slopes by 1.4 %, where
* trtol = 7 moved the splits by 1.6 % (maximum step 50 ps) to 3 % (200 ps).
.option method=gear trtol=4

.control
set num_threads=1
save v(vdd) v(vdda) v(clka) v(clkb) v(qa0) v(qb0) v(xdut.xporta.se) v(xdut.xportb.se) v(xdut.bla0) v(xdut.blab0) v(xdut.blb0) v(xdut.blbb0) i(vvdd) i(vvdda) i(vbla) i(vtbla) i(vblb) i(vtblb)
save v(xdut.wla0) v(xdut.wla1) v(xdut.wla2) v(xdut.wla3) v(xdut.wla4) v(xdut.wla5) v(xdut.wla6) v(xdut.wla7) v(xdut.wla8) v(xdut.wla9) v(xdut.wla10) v(xdut.wla11) v(xdut.wla12) v(xdut.wla13) v(xdut.wla14) v(xdut.wla15) v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15)
tran 5p $&tstop 0 200p
let qvdd = integ(-i(vvdd))
let qvdda = integ(-i(vvdda) - i(vbla) - i(vtbla) - i(vblb) - i(vtblb))

* port A's precharge charge in a different-row read beside port B's write (2 to 7 ns) and in the same-row
* read with both wordlines rising together (12 to 17 ns)
let qbla = integ(-i(vbla))
let qtbla = integ(-i(vtbla))
meas tran bla_0 find qbla at=2n
meas tran bla_1 find qbla at=7n
meas tran bla_4 find qbla at=12n
meas tran bla_5 find qbla at=17n
meas tran tbla_0 find qtbla at=2n
meas tran tbla_1 find qtbla at=7n
meas tran tbla_4 find qtbla at=12n
meas tran tbla_5 find qtbla at=17n
let charge_bl_diff_fc = (bla_1 - bla_0) * 1e15
let charge_bl_same_fc = (bla_5 - bla_4) * 1e15
let charge_tbl_diff_fc = (tbla_1 - tbla_0) * 1e15
let charge_tbl_same_fc = (tbla_5 - tbla_4) * 1e15
echo charge_bl_diff_fc = $&charge_bl_diff_fc
echo charge_bl_same_fc = $&charge_bl_same_fc
echo charge_tbl_diff_fc = $&charge_tbl_diff_fc
echo charge_tbl_same_fc = $&charge_tbl_same_fc
linearize v(vdd) v(vdda) v(clka) v(clkb) v(qa0) v(qb0) v(xdut.xporta.se) v(xdut.xportb.se) v(xdut.bla0) v(xdut.blab0) v(xdut.blb0) v(xdut.blbb0) qvdd qvdda v(xdut.wla0) v(xdut.wla1) v(xdut.wla2) v(xdut.wla3) v(xdut.wla4) v(xdut.wla5) v(xdut.wla6) v(xdut.wla7) v(xdut.wla8) v(xdut.wla9) v(xdut.wla10) v(xdut.wla11) v(xdut.wla12) v(xdut.wla13) v(xdut.wla14) v(xdut.wla15) v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(vdda) v(clka) v(clkb) v(qa0) v(qb0) v(xdut.xporta.se) v(xdut.xportb.se) v(xdut.bla0) v(xdut.blab0) v(xdut.blb0) v(xdut.blbb0) qvdd qvdda v(xdut.wla0) v(xdut.wla1) v(xdut.wla2) v(xdut.wla3) v(xdut.wla4) v(xdut.wla5) v(xdut.wla6) v(xdut.wla7) v(xdut.wla8) v(xdut.wla9) v(xdut.wla10) v(xdut.wla11) v(xdut.wla12) v(xdut.wla13) v(xdut.wla14) v(xdut.wla15) v(xdut.wlb0) v(xdut.wlb1) v(xdut.wlb2) v(xdut.wlb3) v(xdut.wlb4) v(xdut.wlb5) v(xdut.wlb6) v(xdut.wlb7) v(xdut.wlb8) v(xdut.wlb9) v(xdut.wlb10) v(xdut.wlb11) v(xdut.wlb12) v(xdut.wlb13) v(xdut.wlb14) v(xdut.wlb15)
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
