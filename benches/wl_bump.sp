Darter-Bank wordline bump: an idle wordline while the other port's wordline of the same row rises

* Row 5 of each port has its row select high. Port A's wordline rises at 1 ns and falls at 2 ns with
* port B idle, then port B's rises at 3.5 ns with port A idle, so each port's idle wordline is measured
* against the other's edge. All sixteen drivers and tracking gates of each port load the enables and
* the wordlines as in the macro, and every column is precharged.
.include build/netlist/darter_wl_driver.spice
.include build/netlist/darter_track_gate.spice
.include build/netlist/darter_track_end.spice
.include build/netlist/darter_precharge.spice
.include build/netlist/darter_holder.spice

Vvdd vdd 0 {vdd}
Vvdda vdda 0 {vdda}
Vvss vss 0 0

* enables and row selects through kit buffers, as the controller and front end drive them
Vwlen_a wlen_a_in 0 pwl(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0)
Vwlen_b wlen_b_in 0 pwl(0 0 3.5n 0 3.55n {vdd} 4.5n {vdd} 4.55n 0)
xbuf_wlen_a wlen_a wlen_a_in vdd vss sg13g2_buf_8
xbuf_wlen_b wlen_b wlen_b_in vdd vss sg13g2_buf_8
xinv_wlen_a wlen_n_a wlen_a vdd vss sg13g2_inv_4
xinv_wlen_b wlen_n_b wlen_b vdd vss sg13g2_inv_4
xbuf_rs_on rs_on vdd vdd vss sg13g2_buf_1
xbuf_rs_off rs_off vss vdd vss sg13g2_buf_1

* port A's wordline drivers and tracking gates on the left, port B's on the right
xwla0 rs_off wlen_a wla_n0 wla0 vdd vss darter_wl_driver
xwla1 rs_off wlen_a wla_n1 wla1 vdd vss darter_wl_driver
xwla2 rs_off wlen_a wla_n2 wla2 vdd vss darter_wl_driver
xwla3 rs_off wlen_a wla_n3 wla3 vdd vss darter_wl_driver
xwla4 rs_off wlen_a wla_n4 wla4 vdd vss darter_wl_driver
xwla5 rs_on wlen_a wla_n5 wla5 vdd vss darter_wl_driver
xwla6 rs_off wlen_a wla_n6 wla6 vdd vss darter_wl_driver
xwla7 rs_off wlen_a wla_n7 wla7 vdd vss darter_wl_driver
xwla8 rs_off wlen_a wla_n8 wla8 vdd vss darter_wl_driver
xwla9 rs_off wlen_a wla_n9 wla9 vdd vss darter_wl_driver
xwla10 rs_off wlen_a wla_n10 wla10 vdd vss darter_wl_driver
xwla11 rs_off wlen_a wla_n11 wla11 vdd vss darter_wl_driver
xwla12 rs_off wlen_a wla_n12 wla12 vdd vss darter_wl_driver
xwla13 rs_off wlen_a wla_n13 wla13 vdd vss darter_wl_driver
xwla14 rs_off wlen_a wla_n14 wla14 vdd vss darter_wl_driver
xwla15 rs_off wlen_a wla_n15 wla15 vdd vss darter_wl_driver
xwlb0 rs_off wlen_b wlb_n0 wlb0 vdd vss darter_wl_driver
xwlb1 rs_off wlen_b wlb_n1 wlb1 vdd vss darter_wl_driver
xwlb2 rs_off wlen_b wlb_n2 wlb2 vdd vss darter_wl_driver
xwlb3 rs_off wlen_b wlb_n3 wlb3 vdd vss darter_wl_driver
xwlb4 rs_off wlen_b wlb_n4 wlb4 vdd vss darter_wl_driver
xwlb5 rs_on wlen_b wlb_n5 wlb5 vdd vss darter_wl_driver
xwlb6 rs_off wlen_b wlb_n6 wlb6 vdd vss darter_wl_driver
xwlb7 rs_off wlen_b wlb_n7 wlb7 vdd vss darter_wl_driver
xwlb8 rs_off wlen_b wlb_n8 wlb8 vdd vss darter_wl_driver
xwlb9 rs_off wlen_b wlb_n9 wlb9 vdd vss darter_wl_driver
xwlb10 rs_off wlen_b wlb_n10 wlb10 vdd vss darter_wl_driver
xwlb11 rs_off wlen_b wlb_n11 wlb11 vdd vss darter_wl_driver
xwlb12 rs_off wlen_b wlb_n12 wlb12 vdd vss darter_wl_driver
xwlb13 rs_off wlen_b wlb_n13 wlb13 vdd vss darter_wl_driver
xwlb14 rs_off wlen_b wlb_n14 wlb14 vdd vss darter_wl_driver
xwlb15 rs_off wlen_b wlb_n15 wlb15 vdd vss darter_wl_driver
xtracka0 wla_n0 wlb0 twla_a twla_b vdd vss darter_track_gate
xtracka1 wla_n1 wlb1 twla_a twla_b vdd vss darter_track_gate
xtracka2 wla_n2 wlb2 twla_a twla_b vdd vss darter_track_gate
xtracka3 wla_n3 wlb3 twla_a twla_b vdd vss darter_track_gate
xtracka4 wla_n4 wlb4 twla_a twla_b vdd vss darter_track_gate
xtracka5 wla_n5 wlb5 twla_a twla_b vdd vss darter_track_gate
xtracka6 wla_n6 wlb6 twla_a twla_b vdd vss darter_track_gate
xtracka7 wla_n7 wlb7 twla_a twla_b vdd vss darter_track_gate
xtracka8 wla_n8 wlb8 twla_a twla_b vdd vss darter_track_gate
xtracka9 wla_n9 wlb9 twla_a twla_b vdd vss darter_track_gate
xtracka10 wla_n10 wlb10 twla_a twla_b vdd vss darter_track_gate
xtracka11 wla_n11 wlb11 twla_a twla_b vdd vss darter_track_gate
xtracka12 wla_n12 wlb12 twla_a twla_b vdd vss darter_track_gate
xtracka13 wla_n13 wlb13 twla_a twla_b vdd vss darter_track_gate
xtracka14 wla_n14 wlb14 twla_a twla_b vdd vss darter_track_gate
xtracka15 wla_n15 wlb15 twla_a twla_b vdd vss darter_track_gate
xtrackb0 wlb_n0 wla0 twlb_b twlb_a vdd vss darter_track_gate
xtrackb1 wlb_n1 wla1 twlb_b twlb_a vdd vss darter_track_gate
xtrackb2 wlb_n2 wla2 twlb_b twlb_a vdd vss darter_track_gate
xtrackb3 wlb_n3 wla3 twlb_b twlb_a vdd vss darter_track_gate
xtrackb4 wlb_n4 wla4 twlb_b twlb_a vdd vss darter_track_gate
xtrackb5 wlb_n5 wla5 twlb_b twlb_a vdd vss darter_track_gate
xtrackb6 wlb_n6 wla6 twlb_b twlb_a vdd vss darter_track_gate
xtrackb7 wlb_n7 wla7 twlb_b twlb_a vdd vss darter_track_gate
xtrackb8 wlb_n8 wla8 twlb_b twlb_a vdd vss darter_track_gate
xtrackb9 wlb_n9 wla9 twlb_b twlb_a vdd vss darter_track_gate
xtrackb10 wlb_n10 wla10 twlb_b twlb_a vdd vss darter_track_gate
xtrackb11 wlb_n11 wla11 twlb_b twlb_a vdd vss darter_track_gate
xtrackb12 wlb_n12 wla12 twlb_b twlb_a vdd vss darter_track_gate
xtrackb13 wlb_n13 wla13 twlb_b twlb_a vdd vss darter_track_gate
xtrackb14 wlb_n14 wla14 twlb_b twlb_a vdd vss darter_track_gate
xtrackb15 wlb_n15 wla15 twlb_b twlb_a vdd vss darter_track_gate
xtrackend_a wlen_a wlen_n_a vss twla_a twla_b vdd vss darter_track_end
xtrackend_b wlen_b wlen_n_b vss twlb_b twlb_a vdd vss darter_track_end
Cbus_twla_a twla_a vss 6.2f
Cbus_twla_b twla_b vss 6.2f
Cbus_twlb_a twlb_a vss 6.2f
Cbus_twlb_b twlb_b vss 6.2f
xholda ra_blb ra_blbb vdd vss darter_holder
xholdb rb_bla rb_blab vdd vss darter_holder
xpretbla vss tbla ra_blab vdda darter_precharge
xpretblb vss tblb rb_blbb vdda darter_precharge

* every column precharged
xprea0 vss bla0 blab0 vdda darter_precharge
xpreb0 vss blb0 blbb0 vdda darter_precharge
xprea1 vss bla1 blab1 vdda darter_precharge
xpreb1 vss blb1 blbb1 vdda darter_precharge
xprea2 vss bla2 blab2 vdda darter_precharge
xpreb2 vss blb2 blbb2 vdda darter_precharge
xprea3 vss bla3 blab3 vdda darter_precharge
xpreb3 vss blb3 blbb3 vdda darter_precharge
xprea4 vss bla4 blab4 vdda darter_precharge
xpreb4 vss blb4 blbb4 vdda darter_precharge
xprea5 vss bla5 blab5 vdda darter_precharge
xpreb5 vss blb5 blbb5 vdda darter_precharge
xprea6 vss bla6 blab6 vdda darter_precharge
xpreb6 vss blb6 blbb6 vdda darter_precharge
xprea7 vss bla7 blab7 vdda darter_precharge
xpreb7 vss blb7 blbb7 vdda darter_precharge

xarray wla0 wla1 wla2 wla3 wla4 wla5 wla6 wla7 wla8 wla9 wla10 wla11 wla12 wla13 wla14 wla15
+ wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15
+ bla0 blab0 blb0 blbb0 bla1 blab1 blb1 blbb1 bla2 blab2 blb2 blbb2 bla3 blab3 blb3 blbb3 bla4 blab4 blb4 blbb4 bla5 blab5 blb5 blbb5 bla6 blab6 blb6 blbb6 bla7 blab7 blb7 blbb7
+ twla_a twla_b tbla ra_blab ra_blb ra_blbb twlb_a twlb_b tblb rb_bla rb_blab rb_blbb vdda vss darter_array

* the array in checkerboard, so no cell starts on its trip point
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
save v(vdd) v(wla5) v(wlb5) v(wla4)
tran 5p 5.5n

* bump of each idle wordline over its level before the other port's edge
meas tran base_b avg v(wlb5) from=0.6n to=0.9n
meas tran peak_b max v(wlb5) from=0.9n to=1.95n
meas tran base_a avg v(wla5) from=3.1n to=3.4n
meas tran peak_a max v(wla5) from=3.4n to=4.45n
meas tran base_a4 avg v(wla4) from=0.6n to=0.9n
meas tran peak_a4 max v(wla4) from=0.9n to=1.95n

* rise time of the driven wordline, 10 to 90 % of the supply
let level_low = 0.1 * v(vdd)[0]
let level_high = 0.9 * v(vdd)[0]
meas tran rise_a trig v(wla5) val=$&level_low rise=1 targ v(wla5) val=$&level_high rise=1
meas tran rise_b trig v(wlb5) val=$&level_low rise=1 targ v(wlb5) val=$&level_high rise=1
let bump_wlb_mv = (peak_b - base_b) * 1000
let bump_wla_mv = (peak_a - base_a) * 1000
let bump_mv = bump_wlb_mv
if bump_wla_mv > bump_mv
  let bump_mv = bump_wla_mv
end
let bump_same_port_mv = (peak_a4 - base_a4) * 1000
let rise_wla_ps = rise_a * 1e12
let rise_wlb_ps = rise_b * 1e12
echo bump_wlb_mv = $&bump_wlb_mv
echo bump_wla_mv = $&bump_wla_mv
echo bump_mv = $&bump_mv
echo bump_same_port_mv = $&bump_same_port_mv
echo rise_wla_ps = $&rise_wla_ps
echo rise_wlb_ps = $&rise_wlb_ps
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
