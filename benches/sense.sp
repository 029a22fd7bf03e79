Darter-Bank column sense testbench
.include spice/darter_column.sp

.param e=60p
.param c0=1n c1=5n c2=9n c3=13n c4=17n c5=21n c6=25n
.param twa=0.4n twb=0.4n twc=0.4n

* set the supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}

* load the column under test
xcol bl blb pre_n wren se iso_n pch_n d q vdd vdda 0 darter_column
xcbl bl 0 cparasitic C=30f
xcblb blb 0 cparasitic C=30f
xcq q 0 cparasitic C=10f

* stand in for one cell on each line
xsink0 bl wl0 sink0 0 sg13_lv_nmos w=0.15u l=0.35u ng=1 m=1
xsink1 blb wl1 sink1 0 sg13_lv_nmos w=0.15u l=0.35u ng=1 m=1
vsink0 sink0 0 0
vsink1 sink1 0 0

* run read 1, read 0, write 1, idle, read 1, write 0, idle
vpre pre_src 0 pwl(0 0 {c0} 0 {c0+e} {vdd} {c0+2.1n} {vdd} {c0+2.1n+e} 0
+ {c1} 0 {c1+e} {vdd} {c1+2.1n} {vdd} {c1+2.1n+e} 0
+ {c2} 0 {c2+e} {vdd} {c2+1.3n} {vdd} {c2+1.3n+e} 0
+ {c4} 0 {c4+e} {vdd} {c4+2.1n} {vdd} {c4+2.1n+e} 0
+ {c5} 0 {c5+e} {vdd} {c5+1.3n} {vdd} {c5+1.3n+e} 0)
viso iso_src 0 pwl(0 {vdd} {c0+0.1n} {vdd} {c0+0.1n+e} 0 {c0+1.03n} 0 {c0+1.03n+e} {vdd}
+ {c1+0.1n} {vdd} {c1+0.1n+e} 0 {c1+1.03n} 0 {c1+1.03n+e} {vdd}
+ {c4+0.1n} {vdd} {c4+0.1n+e} 0 {c4+1.03n} 0 {c4+1.03n+e} {vdd})
vse se_src 0 pwl(0 0 {c0+1n} 0 {c0+1n+e} {vdd} {c0+2n} {vdd} {c0+2n+e} 0
+ {c1+1n} 0 {c1+1n+e} {vdd} {c1+2n} {vdd} {c1+2n+e} 0
+ {c4+1n} 0 {c4+1n+e} {vdd} {c4+2n} {vdd} {c4+2n+e} 0)
vwl1 wl1_src 0 pwl(0 0 {c0+twa} 0 {c0+twa+e} {vdd} {c0+1.1n} {vdd} {c0+1.1n+e} 0
+ {c4+twc} 0 {c4+twc+e} {vdd} {c4+1.1n} {vdd} {c4+1.1n+e} 0)
vwl0 wl0_src 0 pwl(0 0 {c1+twb} 0 {c1+twb+e} {vdd} {c1+1.1n} {vdd} {c1+1.1n+e} 0)
vwren wren_src 0 pwl(0 0 {c2+0.2n} 0 {c2+0.2n+e} {vdd} {c2+1.2n} {vdd} {c2+1.2n+e} 0
+ {c5+0.2n} 0 {c5+0.2n+e} {vdd} {c5+1.2n} {vdd} {c5+1.2n+e} 0)
vd d_src 0 pwl(0 0 {c1+0.5n} 0 {c1+0.5n+e} {vdd} {c3+0.5n} {vdd} {c3+0.5n+e} 0
+ {c4+0.5n} 0 {c4+0.5n+e} {vdd} {c5-0.5n} {vdd} {c5-0.5n+e} 0 {c6+0.5n} 0 {c6+0.5n+e} {vdd})

* drive every control through two kit inverters
xpre1 pre_mid pre_src vdd 0 sg13g2_inv_1
xpre2 pre_n pre_mid vdd 0 sg13g2_inv_2
* the amplifier precharge is off through each access, as the controller holds it
xpch2 pch_n pre_mid vdd 0 sg13g2_inv_2
xiso1 iso_mid iso_src vdd 0 sg13g2_inv_1
xiso2 iso_n iso_mid vdd 0 sg13g2_inv_2
xse1 se_mid se_src vdd 0 sg13g2_inv_1
xse2 se se_mid vdd 0 sg13g2_inv_2
xwl11 wl1_mid wl1_src vdd 0 sg13g2_inv_1
xwl12 wl1 wl1_mid vdd 0 sg13g2_inv_1
xwl01 wl0_mid wl0_src vdd 0 sg13g2_inv_1
xwl02 wl0 wl0_mid vdd 0 sg13g2_inv_1
xwren1 wren_mid wren_src vdd 0 sg13g2_inv_1
xwren2 wren wren_mid vdd 0 sg13g2_inv_2
xd1 d_mid d_src vdd 0 sg13g2_inv_1
xd2 d d_mid vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(bl) v(blb) v(se) v(pre_n) v(wren) v(q) v(xcol.sa) v(xcol.sab) v(vdd) v(vdda) i(vsink0) i(vsink1)

* trim each read to a 100 mV split
* Each cell pulse is shifted so that the split reaches 100 mV as SE crosses half supply,
* because the sink current moves with the corner.
echo "sense: trim run"
tran 2p 29n
meas tran supply find v(vdd) at=0.5n
meas tran supplya find v(vdda) at=0.5n
let half = supply/2
let split = v(bl)-v(blb)
meas tran se_a when v(se)=$&half rise=1 td=1n
meas tran se_b when v(se)=$&half rise=1 td=5n
meas tran se_c when v(se)=$&half rise=1 td=17n
meas tran hit_a when split=0.1 rise=1 td=1n
meas tran hit_b when split=-0.1 fall=1 td=5n
meas tran hit_c when split=0.1 rise=1 td=17n
let new_a = 0.4e-9 + se_a - hit_a
let new_b = 0.4e-9 + se_b - hit_b
let new_c = 0.4e-9 + se_c - hit_c
alterparam twa = $&new_a
alterparam twb = $&new_b
alterparam twc = $&new_c
reset

* rerun with the trimmed pulses
echo "sense: measured run"
tran 2p 29n
meas tran supply find v(vdd) at=0.5n
meas tran supplya find v(vdda) at=0.5n
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let settle = supplya-0.01
let sa_low = 0.2*supply
let split = v(bl)-v(blb)

* measure the split at SE
meas tran split_a find split when v(se)=$&half rise=1 td=1n
meas tran split_b find split when v(se)=$&half rise=1 td=5n
meas tran split_c find split when v(se)=$&half rise=1 td=17n
meas tran sink_b find i(vsink0) when v(se)=$&half rise=1 td=5n

* sample Q after each read
meas tran q_a find v(q) at=2.9n
meas tran q_b find v(q) at=6.9n
meas tran q_c find v(q) at=18.9n

* time the latch and the output
meas tran delay_b trig v(se) val=$&half rise=1 td=5n targ v(q) val=$&half fall=1 td=5n
meas tran delay_c trig v(se) val=$&half rise=1 td=17n targ v(q) val=$&half rise=1 td=17n
meas tran resolve_b trig v(se) val=$&half rise=1 td=5n targ v(xcol.sa) val=$&sa_low fall=1 td=5n
meas tran resolve_c trig v(se) val=$&half rise=1 td=17n targ v(xcol.sab) val=$&sa_low fall=1 td=17n

* watch Q through writes and idle cycles
meas tran keep_b min v(xcol.sab) from=6n to=6.5n
meas tran keep_c min v(xcol.sa) from=18n to=18.5n
meas tran qmax_0 max v(q) from=8.5n to=17n
meas tran qmin_1 min v(q) from=20n to=29n

* time the write and the precharge
meas tran write_c trig v(wren) val=$&half rise=1 td=9n targ v(blb) val=0.1 fall=1 td=9n
meas tran write_f trig v(wren) val=$&half rise=1 td=21n targ v(bl) val=0.1 fall=1 td=21n
meas tran pre_c trig v(pre_n) val=$&half fall=1 td=10n targ v(blb) val=$&settle rise=1 td=10n
meas tran pre_f trig v(pre_n) val=$&half fall=1 td=22n targ v(bl) val=$&settle rise=1 td=22n
meas tran pre_b trig v(pre_n) val=$&half fall=1 td=7n targ v(bl) val=$&settle rise=1 td=7n

* print the figures
let read_errors = (q_a lt half) + (q_b gt half) + (q_c lt half)
let q_hold_errors = (qmax_0 gt low) + (qmin_1 lt high)
let q_read0_v = q_b
let q_read1_v = q_c
let split_read0_mv = -1000*split_b
let split_read1_mv = 1000*(split_a lt split_c ? split_a : split_c)
let sink_ua = 1e6*sink_b
let se_to_q_ps = 1e12*(delay_b gt delay_c ? delay_b : delay_c)
let sa_resolve_ps = 1e12*(resolve_b gt resolve_c ? resolve_b : resolve_c)
let write_ps = 1e12*(write_c gt write_f ? write_c : write_f)
let precharge_ps = 1e12*(pre_c gt pre_f ? pre_c : pre_f)
let precharge_read_ps = 1e12*pre_b
let sa_keep_v = keep_b lt keep_c ? keep_b : keep_c
print read_errors q_read0_v q_read1_v split_read0_mv split_read1_mv sink_ua
print q_hold_errors se_to_q_ps sa_resolve_ps sa_keep_v write_ps precharge_ps precharge_read_ps
.endc
.end
