* Darter-Bank port

.subckt darter_port CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WL_N0 WL_N1 WL_N2 WL_N3 WL_N4 WL_N5 WL_N6 WL_N7 WL_N8 WL_N9 WL_N10 WL_N11 WL_N12 WL_N13 WL_N14 WL_N15
+ BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ TBL TBL_PAIR TWL_OWN TWL_OTHER TRACK_SAME VDD VDDA VSS

* registers, predecoders and row selects
xfront CLK CEN WEN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 DONE_N
+ RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 WE BUSY READY VDD VSS darter_frontend

* self-timed control
xcontrol READY BUSY WE TBL WLEN WLEN_N PRE_N SE ISO_N PCH_N WREN DONE_N VDD VSS darter_controller
xtrackend WLEN WLEN_N TRACK_SAME TWL_OWN TWL_OTHER VDD VSS darter_track_end
xtrackpre PRE_N TBL TBL_PAIR VDDA darter_precharge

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

* columns
xcol0 BL0 BLB0 PRE_N WREN SE ISO_N PCH_N DQ0 Q0 VDD VDDA VSS darter_column
xcol1 BL1 BLB1 PRE_N WREN SE ISO_N PCH_N DQ1 Q1 VDD VDDA VSS darter_column
xcol2 BL2 BLB2 PRE_N WREN SE ISO_N PCH_N DQ2 Q2 VDD VDDA VSS darter_column
xcol3 BL3 BLB3 PRE_N WREN SE ISO_N PCH_N DQ3 Q3 VDD VDDA VSS darter_column
xcol4 BL4 BLB4 PRE_N WREN SE ISO_N PCH_N DQ4 Q4 VDD VDDA VSS darter_column
xcol5 BL5 BLB5 PRE_N WREN SE ISO_N PCH_N DQ5 Q5 VDD VDDA VSS darter_column
xcol6 BL6 BLB6 PRE_N WREN SE ISO_N PCH_N DQ6 Q6 VDD VDDA VSS darter_column
xcol7 BL7 BLB7 PRE_N WREN SE ISO_N PCH_N DQ7 Q7 VDD VDDA VSS darter_column
.ends
