* port read and write timing from CLK
.include build/netlist/darter_frontend.spice

* stand-in replica cell with QB tied to VDDA
.subckt bench_replica WLA WLB BLA BLAB BLB BLBB VDDA VSS
XPU1 Q VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XPD1 Q VDDA VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
XPU2 VDDA Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XPD2 VDDA Q VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
XPGA1 BLA WLA Q VSS sg13_lv_nmos w=0.15u l=0.15u ng=1 m=1
XPGA2 BLAB WLA VDDA VSS sg13_lv_nmos w=0.15u l=0.15u ng=1 m=1
XPGB1 BLB WLB Q VSS sg13_lv_nmos w=0.15u l=0.15u ng=1 m=1
XPGB2 BLBB WLB VDDA VSS sg13_lv_nmos w=0.15u l=0.15u ng=1 m=1
.ends

* stand-in bitcell for the write check
.subckt bench_bitcell WLA WLB BLA BLAB BLB BLBB VDDA VSS
XPU1 Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XPD1 Q QB VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
XPU2 QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XPD2 QB Q VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
XPGA1 BLA WLA Q VSS sg13_lv_nmos w=0.15u l=0.15u ng=1 m=1
XPGA2 BLAB WLA QB VSS sg13_lv_nmos w=0.15u l=0.15u ng=1 m=1
XPGB1 BLB WLB Q VSS sg13_lv_nmos w=0.15u l=0.15u ng=1 m=1
XPGB2 BLBB WLB QB VSS sg13_lv_nmos w=0.15u l=0.15u ng=1 m=1
.ends

* supplies
Vdd VDD 0 pwl(0 0 0.5n {vdd})
Vdda VDDA 0 pwl(0 0 0.5n {vdda})

* stimulus through kit inverter pairs
VCLK CLK_src 0 pulse(0 {vdd} 6n 0.1n 0.1n 2.9n 6n)
XiCLK_1 CLK_mid CLK_src VDD 0 sg13g2_inv_1
XiCLK_2 CLK CLK_mid VDD 0 sg13g2_inv_1
VCEN CEN_src 0 pwl(0 0 11.00n 0 11.10n 0 17.00n 0 17.10n 0 23.00n 0 23.10n 0 29.00n 0 29.10n 0 35.00n 0 35.10n 0 41.00n 0 41.10n {vdd} 47.00n {vdd} 47.10n 0)
XiCEN_1 CEN_mid CEN_src VDD 0 sg13g2_inv_1
XiCEN_2 CEN CEN_mid VDD 0 sg13g2_inv_1
VWEN WEN_src 0 pwl(0 {vdd} 11.00n {vdd} 11.10n {vdd} 17.00n {vdd} 17.10n 0 23.00n 0 23.10n 0 29.00n 0 29.10n {vdd} 35.00n {vdd} 35.10n {vdd} 41.00n {vdd} 41.10n {vdd} 47.00n {vdd} 47.10n {vdd})
XiWEN_1 WEN_mid WEN_src VDD 0 sg13g2_inv_1
XiWEN_2 WEN WEN_mid VDD 0 sg13g2_inv_1
VD D_src 0 pwl(0 0 11.00n 0 11.10n {vdd} 17.00n {vdd} 17.10n 0 23.00n 0 23.10n {vdd} 29.00n {vdd} 29.10n 0 35.00n 0 35.10n {vdd} 41.00n {vdd} 41.10n 0 47.00n 0 47.10n {vdd})
XiD_1 D_mid D_src VDD 0 sg13g2_inv_1
XiD_2 D D_mid VDD 0 sg13g2_inv_1
VWLEN_B WLEN_B_src 0 pwl(0 0 35.50n 0 35.60n {vdd} 39.00n {vdd} 39.10n 0)
XiWLEN_B_1 WLEN_B_mid WLEN_B_src VDD 0 sg13g2_inv_1
XiWLEN_B_2 WLEN_B WLEN_B_mid VDD 0 sg13g2_inv_1
VA0 A0_src 0 pwl(0 {vdd} 11.00n {vdd} 11.10n 0 17.00n 0 17.10n {vdd} 23.00n {vdd} 23.10n {vdd} 29.00n {vdd} 29.10n {vdd} 35.00n {vdd} 35.10n {vdd} 41.00n {vdd} 41.10n {vdd} 47.00n {vdd} 47.10n 0)
XiA0_1 A0_mid A0_src VDD 0 sg13g2_inv_1
XiA0_2 A0 A0_mid VDD 0 sg13g2_inv_1
VA1 A1_src 0 pwl(0 {vdd} 11.00n {vdd} 11.10n 0 17.00n 0 17.10n 0 23.00n 0 23.10n 0 29.00n 0 29.10n 0 35.00n 0 35.10n 0 41.00n 0 41.10n 0 47.00n 0 47.10n {vdd})
XiA1_1 A1_mid A1_src VDD 0 sg13g2_inv_1
XiA1_2 A1 A1_mid VDD 0 sg13g2_inv_1
VA2 A2_src 0 pwl(0 0 11.00n 0 11.10n {vdd} 17.00n {vdd} 17.10n {vdd} 23.00n {vdd} 23.10n {vdd} 29.00n {vdd} 29.10n {vdd} 35.00n {vdd} 35.10n {vdd} 41.00n {vdd} 41.10n 0 47.00n 0 47.10n 0)
XiA2_1 A2_mid A2_src VDD 0 sg13g2_inv_1
XiA2_2 A2 A2_mid VDD 0 sg13g2_inv_1
VA3 A3_src 0 pwl(0 0 11.00n 0 11.10n {vdd} 17.00n {vdd} 17.10n 0 23.00n 0 23.10n 0 29.00n 0 29.10n 0 35.00n 0 35.10n 0 41.00n 0 41.10n {vdd} 47.00n {vdd} 47.10n {vdd})
XiA3_1 A3_mid A3_src VDD 0 sg13g2_inv_1
XiA3_2 A3 A3_mid VDD 0 sg13g2_inv_1
Xtie_same TRACK_SAME VDD 0 sg13g2_tielo

* front end
Xfront CLK CEN WEN A0 A1 A2 A3 D D D D D D D D DONE_N
+ RS0 RS1 RS2 RS3 RS4 RS5 RS6 RS7 RS8 RS9 RS10 RS11 RS12 RS13 RS14 RS15
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 WE BUSY READY VDD 0 darter_frontend

* wordline drivers, wire and eight cells of gate load per row
Xwl0 RS0 WLEN WLN0 WL0 VDD 0 darter_wl_driver
Xcwl0 WL0 0 cparasitic C=5f
XMwl0 VDDA WL0 VDDA 0 sg13_lv_nmos w=2.4u l=0.15u ng=16 m=1
Xwl1 RS1 WLEN WLN1 WL1 VDD 0 darter_wl_driver
Xcwl1 WL1 0 cparasitic C=5f
XMwl1 VDDA WL1 VDDA 0 sg13_lv_nmos w=2.4u l=0.15u ng=16 m=1
Xwl2 RS2 WLEN WLN2 WL2 VDD 0 darter_wl_driver
Xcwl2 WL2 0 cparasitic C=5f
XMwl2 VDDA WL2 VDDA 0 sg13_lv_nmos w=2.4u l=0.15u ng=16 m=1
Xwl3 RS3 WLEN WLN3 WL3 VDD 0 darter_wl_driver
Xcwl3 WL3 0 cparasitic C=5f
XMwl3 VDDA WL3 VDDA 0 sg13_lv_nmos w=2.4u l=0.15u ng=16 m=1
Xwl4 RS4 WLEN WLN4 WL4 VDD 0 darter_wl_driver
Xcwl4 WL4 0 cparasitic C=5f
XMwl4 VDDA WL4 VDDA 0 sg13_lv_nmos w=2.4u l=0.15u ng=16 m=1
Xwl5 RS5 WLEN WLN5 WL5 VDD 0 darter_wl_driver
Xcwl5 WL5 0 cparasitic C=5f
XMwl5 VDDA WL5 VDDA 0 sg13_lv_nmos w=2.4u l=0.15u ng=16 m=1
Xwl6 RS6 WLEN WLN6 WL6 VDD 0 darter_wl_driver
Xcwl6 WL6 0 cparasitic C=5f
XMwl6 VDDA WL6 VDDA 0 sg13_lv_nmos w=2.4u l=0.15u ng=16 m=1
Xwl7 RS7 WLEN WLN7 WL7 VDD 0 darter_wl_driver
Xcwl7 WL7 0 cparasitic C=5f
XMwl7 VDDA WL7 VDDA 0 sg13_lv_nmos w=2.4u l=0.15u ng=16 m=1
Xwl8 RS8 WLEN WLN8 WL8 VDD 0 darter_wl_driver
Xcwl8 WL8 0 cparasitic C=5f
XMwl8 VDDA WL8 VDDA 0 sg13_lv_nmos w=2.4u l=0.15u ng=16 m=1
Xwl9 RS9 WLEN WLN9 WL9 VDD 0 darter_wl_driver
Xcwl9 WL9 0 cparasitic C=5f
XMwl9 VDDA WL9 VDDA 0 sg13_lv_nmos w=2.4u l=0.15u ng=16 m=1
Xwl10 RS10 WLEN WLN10 WL10 VDD 0 darter_wl_driver
Xcwl10 WL10 0 cparasitic C=5f
XMwl10 VDDA WL10 VDDA 0 sg13_lv_nmos w=2.4u l=0.15u ng=16 m=1
Xwl11 RS11 WLEN WLN11 WL11 VDD 0 darter_wl_driver
Xcwl11 WL11 0 cparasitic C=5f
XMwl11 VDDA WL11 VDDA 0 sg13_lv_nmos w=2.4u l=0.15u ng=16 m=1
Xwl12 RS12 WLEN WLN12 WL12 VDD 0 darter_wl_driver
Xcwl12 WL12 0 cparasitic C=5f
XMwl12 VDDA WL12 VDDA 0 sg13_lv_nmos w=2.4u l=0.15u ng=16 m=1
Xwl13 RS13 WLEN WLN13 WL13 VDD 0 darter_wl_driver
Xcwl13 WL13 0 cparasitic C=5f
XMwl13 VDDA WL13 VDDA 0 sg13_lv_nmos w=2.4u l=0.15u ng=16 m=1
Xwl14 RS14 WLEN WLN14 WL14 VDD 0 darter_wl_driver
Xcwl14 WL14 0 cparasitic C=5f
XMwl14 VDDA WL14 VDDA 0 sg13_lv_nmos w=2.4u l=0.15u ng=16 m=1
Xwl15 RS15 WLEN WLN15 WL15 VDD 0 darter_wl_driver
Xcwl15 WL15 0 cparasitic C=5f
XMwl15 VDDA WL15 VDDA 0 sg13_lv_nmos w=2.4u l=0.15u ng=16 m=1

* port B stand-in, row 5 only
Xwlb5 VDD WLEN_B WLBN5 WLB5 VDD 0 darter_wl_driver
Xcwlb5 WLB5 0 cparasitic C=5f
XMwlb5 VDDA WLB5 VDDA 0 sg13_lv_nmos w=2.4u l=0.15u ng=16 m=1
XiWLEN_B_n WLEN_B_N WLEN_B VDD 0 sg13g2_inv_1

* tracking gating and ends
Xtg0 WLN0 VDD TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
Xtg1 WLN1 VDD TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
Xtg2 WLN2 VDD TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
Xtg3 WLN3 VDD TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
Xtg4 WLN4 VDD TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
Xtg5 WLN5 WLBN5 TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
Xtg6 WLN6 VDD TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
Xtg7 WLN7 VDD TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
Xtg8 WLN8 VDD TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
Xtg9 WLN9 VDD TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
Xtg10 WLN10 VDD TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
Xtg11 WLN11 VDD TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
Xtg12 WLN12 VDD TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
Xtg13 WLN13 VDD TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
Xtg14 WLN14 VDD TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
Xtg15 WLN15 VDD TWLA_A TWLA_B TWLB_A TWLB_B VDD darter_track_gate
Xtea WLEN WLEN_N TRACK_SAME TWLA_A TWLA_B VDD 0 darter_track_end
Xteb WLEN_B WLEN_B_N TRACK_SAME TWLB_B TWLB_A VDD 0 darter_track_end
XcTWLA_A TWLA_A 0 cparasitic C=5f
XcTWLA_B TWLA_B 0 cparasitic C=5f
XcTWLB_A TWLB_A 0 cparasitic C=5f
XcTWLB_B TWLB_B 0 cparasitic C=5f
XMtwlb_a VDDA TWLB_A VDDA 0 sg13_lv_nmos w=0.9u l=0.15u ng=6 m=1
XMtwlb_b VDDA TWLB_B VDDA 0 sg13_lv_nmos w=0.9u l=0.15u ng=6 m=1

* replica column A, three tracking cells and 13 dummies
Xrep0 TWLA_A TWLA_B TBL RA_BLAB RA_BLB RA_BLBB VDDA 0 bench_replica
Xrep1 TWLA_A TWLA_B TBL RA_BLAB RA_BLB RA_BLBB VDDA 0 bench_replica
Xrep2 TWLA_A TWLA_B TBL RA_BLAB RA_BLB RA_BLBB VDDA 0 bench_replica
Xrep3 0 0 TBL RA_BLAB RA_BLB RA_BLBB VDDA 0 bench_replica
Xrep4 0 0 TBL RA_BLAB RA_BLB RA_BLBB VDDA 0 bench_replica
Xrep5 0 0 TBL RA_BLAB RA_BLB RA_BLBB VDDA 0 bench_replica
Xrep6 0 0 TBL RA_BLAB RA_BLB RA_BLBB VDDA 0 bench_replica
Xrep7 0 0 TBL RA_BLAB RA_BLB RA_BLBB VDDA 0 bench_replica
Xrep8 0 0 TBL RA_BLAB RA_BLB RA_BLBB VDDA 0 bench_replica
Xrep9 0 0 TBL RA_BLAB RA_BLB RA_BLBB VDDA 0 bench_replica
Xrep10 0 0 TBL RA_BLAB RA_BLB RA_BLBB VDDA 0 bench_replica
Xrep11 0 0 TBL RA_BLAB RA_BLB RA_BLBB VDDA 0 bench_replica
Xrep12 0 0 TBL RA_BLAB RA_BLB RA_BLBB VDDA 0 bench_replica
Xrep13 0 0 TBL RA_BLAB RA_BLB RA_BLBB VDDA 0 bench_replica
Xrep14 0 0 TBL RA_BLAB RA_BLB RA_BLBB VDDA 0 bench_replica
Xrep15 0 0 TBL RA_BLAB RA_BLB RA_BLBB VDDA 0 bench_replica
XcTBL TBL 0 cparasitic C=20f
XcRA_BLAB RA_BLAB 0 cparasitic C=20f
XMpre1 TBL PRE_N VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMpre2 RA_BLAB PRE_N VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMpre3 TBL PRE_N RA_BLAB VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMhold1 RA_BLB 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMhold2 RA_BLBB 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XcRA_BLB RA_BLB 0 cparasitic C=20f
XcRA_BLBB RA_BLBB 0 cparasitic C=20f

* one column of row 5 with precharge and a write driver
Xcell WL5 0 BL BLB BL_B BLB_B VDDA 0 bench_bitcell
XcBL BL 0 cparasitic C=25f
XcBLB BLB 0 cparasitic C=25f
XMpbl1 BL PRE_N VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMpbl2 BLB PRE_N VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMpbl3 BL PRE_N BLB VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMhbl1 BL_B 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMhbl2 BLB_B 0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Xdata_n DQ0_N DQ0 VDD 0 sg13g2_inv_1
XMwd1 BL WREN wd1 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMwd2 wd1 DQ0_N 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMwd3 BLB WREN wd2 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMwd4 wd2 DQ0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* controller and the loads of its outputs
Xctl READY BUSY WE TBL WLEN WLEN_N PRE_N SE ISO_N WREN DONE_N VDD 0 darter_controller
XMload_pre VDDA PRE_N VDDA VDDA sg13_lv_pmos w=14.4u l=0.13u ng=24 m=1
XMload_se 0 SE 0 0 sg13_lv_nmos w=16u l=0.13u ng=16 m=1
XMload_iso VDDA ISO_N VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=16 m=1
XMload_wren 0 WREN 0 0 sg13_lv_nmos w=16u l=0.13u ng=16 m=1
XcWLEN WLEN 0 cparasitic C=10f
XcPRE_N PRE_N 0 cparasitic C=10f
XcSE SE 0 cparasitic C=10f
XcISO_N ISO_N 0 cparasitic C=10f
XcWREN WREN 0 cparasitic C=10f

.option method=gear
.tran 100p 54n

.control
set num_threads=1
save VDD CLK Xcell.Q WLEN BUSY SE PRE_N WREN DONE_N TBL Xctl.trip WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
run
let supply = v(VDD)[length(time) - 1]
let half = supply / 2

* measure the access
meas tran clk_to_wlen_s trig v(CLK) val=$&half td=5.5n rise=1 targ v(WLEN) val=$&half td=5.5n rise=1
meas tran wl_diff_s trig v(WL5) val=$&half td=5.5n rise=3 targ v(WL5) val=$&half td=5.5n fall=3
meas tran wl_same_s trig v(WL5) val=$&half td=5.5n rise=4 targ v(WL5) val=$&half td=5.5n fall=4
meas tran trip_to_se_s trig v(Xctl.trip) val=$&half td=5.5n rise=1 targ v(SE) val=$&half td=5.5n rise=1
meas tran trip_to_wl_s trig v(Xctl.trip) val=$&half td=5.5n rise=1 targ v(WL3) val=$&half td=5.5n fall=1
meas tran busy_read_s trig v(BUSY) val=$&half td=5.5n rise=1 targ v(BUSY) val=$&half td=5.5n fall=1
meas tran busy_write_s trig v(BUSY) val=$&half td=5.5n rise=4 targ v(BUSY) val=$&half td=5.5n fall=4
meas tran pre_to_wl_s trig v(PRE_N) val=$&half td=5.5n rise=1 targ v(WL3) val=$&half td=5.5n rise=1
meas tran wl_to_wren_s trig v(WL5) val=$&half td=5.5n fall=2 targ v(WREN) val=$&half td=5.5n fall=2
meas tran se_to_done_s trig v(SE) val=$&half td=5.5n rise=1 targ v(DONE_N) val=$&half td=5.5n fall=1
meas tran tbl_min min v(TBL) from=6.00n to=11.50n
meas tran busy_start find v(BUSY) at=5.5n
meas tran q_flip_s when v(Xcell.Q)=$&half rise=1 from=24n
meas tran wl_write_end_s when v(WL5)=$&half fall=2 from=5.5n
meas tran q_end find v(Xcell.Q) at=53.9n


* stop on any measurement that did not run
let missing = 0
if length(clk_to_wlen_s) eq 0
  echo measurement clk_to_wlen_s failed
  let missing = missing + 1
end
if length(wl_diff_s) eq 0
  echo measurement wl_diff_s failed
  let missing = missing + 1
end
if length(wl_same_s) eq 0
  echo measurement wl_same_s failed
  let missing = missing + 1
end
if length(trip_to_se_s) eq 0
  echo measurement trip_to_se_s failed
  let missing = missing + 1
end
if length(trip_to_wl_s) eq 0
  echo measurement trip_to_wl_s failed
  let missing = missing + 1
end
if length(busy_read_s) eq 0
  echo measurement busy_read_s failed
  let missing = missing + 1
end
if length(busy_write_s) eq 0
  echo measurement busy_write_s failed
  let missing = missing + 1
end
if length(pre_to_wl_s) eq 0
  echo measurement pre_to_wl_s failed
  let missing = missing + 1
end
if length(wl_to_wren_s) eq 0
  echo measurement wl_to_wren_s failed
  let missing = missing + 1
end
if length(se_to_done_s) eq 0
  echo measurement se_to_done_s failed
  let missing = missing + 1
end
if length(tbl_min) eq 0
  echo measurement tbl_min failed
  let missing = missing + 1
end
if length(q_flip_s) eq 0
  echo measurement q_flip_s failed
  let missing = missing + 1
end
if length(wl_write_end_s) eq 0
  echo measurement wl_write_end_s failed
  let missing = missing + 1
end
if length(q_end) eq 0
  echo measurement q_end failed
  let missing = missing + 1
end
if length(busy_start) eq 0
  echo measurement busy_start failed
  let missing = missing + 1
end
if missing gt 0
  echo port_timing: $&missing measurements failed
  quit 1
end

* convert to figures
let clk_to_wlen_ps = clk_to_wlen_s * 1e12
let wl_pulse_diff_ps = wl_diff_s * 1e12
let wl_pulse_same_ps = wl_same_s * 1e12
let wl_early_pct = 100 * (1 - wl_diff_s / wl_same_s)
let trip_to_se_ps = trip_to_se_s * 1e12
let trip_to_wl_ps = trip_to_wl_s * 1e12
let busy_ns = busy_read_s * 1e9
if busy_write_s gt busy_read_s
  let busy_ns = busy_write_s * 1e9
end
let pre_to_wl_ps = pre_to_wl_s * 1e12
let wl_to_wren_ps = wl_to_wren_s * 1e12
let se_to_done_ps = se_to_done_s * 1e12
let tbl_min_mv = tbl_min * 1e3
let write_margin_ps = (wl_write_end_s - q_flip_s) * 1e12
let written_bit = q_end gt half
let powerup_busy_cleared = busy_start lt half

* count wordline pulses above VDD/2 on every row
let expected = vector(16)
let expected[0] = 0
let expected[1] = 0
let expected[2] = 0
let expected[3] = 1
let expected[4] = 0
let expected[5] = 4
let expected[6] = 0
let expected[7] = 0
let expected[8] = 0
let expected[9] = 0
let expected[10] = 1
let expected[11] = 0
let expected[12] = 1
let expected[13] = 0
let expected[14] = 0
let expected[15] = 0
let unaddressed_wl_pulses = 0
let missing_wl_pulses = 0
let last = length(time) - 1
let row = 0
while row < 16
  let high = (v(WL$&row) gt half) * (time gt 5.5n)
  let rises = high[1,last] gt high[0,last - 1]
  let pulses = mean(rises) * length(rises) + 0.5
  let pulses = floor(pulses)
  if pulses gt expected[row]
    let unaddressed_wl_pulses = unaddressed_wl_pulses + pulses - expected[row]
  end
  if pulses lt expected[row]
    let missing_wl_pulses = missing_wl_pulses + expected[row] - pulses
  end
  let row = row + 1
end

echo clk_to_wlen_ps = $&clk_to_wlen_ps
echo wl_pulse_diff_ps = $&wl_pulse_diff_ps
echo wl_pulse_same_ps = $&wl_pulse_same_ps
echo wl_early_pct = $&wl_early_pct
echo trip_to_se_ps = $&trip_to_se_ps
echo trip_to_wl_ps = $&trip_to_wl_ps
echo unaddressed_wl_pulses = $&unaddressed_wl_pulses
echo missing_wl_pulses = $&missing_wl_pulses
echo busy_ns = $&busy_ns
echo pre_to_wl_ps = $&pre_to_wl_ps
echo wl_to_wren_ps = $&wl_to_wren_ps
echo se_to_done_ps = $&se_to_done_ps
echo tbl_min_mv = $&tbl_min_mv
echo write_margin_ps = $&write_margin_ps
echo written_bit = $&written_bit
echo powerup_busy_cleared = $&powerup_busy_cleared
.endc
.end
