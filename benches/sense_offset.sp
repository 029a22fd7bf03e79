Darter-Bank sense amplifier input offset
.include spice/darter_column.sp

.param e=60p c0=0.1n se=0.35n
.param split=0

* set the supplies
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdda}

* load the column under test
xcol bl blb pre_n wren se iso_n pch_n d q vdd vdda 0 darter_column
xcbl bl 0 cparasitic C=30f
xcblb blb 0 cparasitic C=30f
xcq q 0 cparasitic C=10f

* drive the bitlines through poly resistors
* Only the lower line falls, as in a read, so the common mode stays near VDDA. The 2.2 kOhm resistors
* settle the 30 fF lines well before SE.
vbl bl_src 0 pwl(0 {vdda} {c0} {vdda} {c0+e} {vdda+min(split,0)})
vblb blb_src 0 pwl(0 {vdda} {c0} {vdda} {c0+e} {vdda-max(split,0)})
xrbl bl_src bl 0 rppd w=0.5e-6 l=4e-6
xrblb blb_src blb 0 rppd w=0.5e-6 l=4e-6

* run one read as the column does, each source inverted ahead of its driver
vpre pre_src 0 pwl(0 {vdd} {c0} {vdd} {c0+e} 0)
viso iso_src 0 pwl(0 0 {c0+0.1n} 0 {c0+0.1n+e} {vdd} {c0+se+0.03n} {vdd} {c0+se+0.03n+e} 0)
vse se_src 0 pwl(0 {vdd} {c0+se} {vdd} {c0+se+e} 0)
vwren wren_src 0 {vdd}
vd d_src 0 {vdd}

* drive every control through a kit inverter
xpre pre_n pre_src vdd 0 sg13g2_inv_2
* the amplifier precharge is off through the access, as the controller holds it
xpch pch_n pre_src vdd 0 sg13g2_inv_2
xiso iso_n iso_src vdd 0 sg13g2_inv_2
xse se se_src vdd 0 sg13g2_inv_2
xwren wren wren_src vdd 0 sg13g2_inv_2
xd d d_src vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(bl) v(blb) v(se) v(xcol.sa) v(xcol.sab) v(vdd)

* bisect the split at SE
* SA high reads a 1, so a trial that reads 1 moves the upper end down. The latch is read 0.5 ns after SE,
* which gives the sign of a split 1 mV from the offset at ss_cold. Each end keeps the split measured at SE,
* which the resistors and the isolation's charge sharing leave a little off the source's. Six trials leave
* a 1.5 mV bracket, and the first needs no reset.
set steps = 6
set lower = -0.048
set upper = 0.048
set lower_seen = 0
set upper_seen = 0
set lower_split = 0
set upper_split = 0
let step = 0
while step < $steps
    let middle = ($lower + $upper) / 2
    if step > 0
        alterparam split = $&middle
        reset
    end
    tran 25p 1.0n
    meas tran supply find v(vdd) at=0.05n
    let half = supply / 2
    let pair = v(bl) - v(blb)
    let latch = v(xcol.sa) - v(xcol.sab)
    meas tran at_se find pair when v(se)=$&half rise=1
    meas tran decision find latch at=0.95n
    if decision > 0
        set upper = $&middle
        set upper_split = $&at_se
        set upper_seen = 1
    else
        set lower = $&middle
        set lower_split = $&at_se
        set lower_seen = 1
    end
    let step = step + 1
end

* print the figures
* Positive offset_mv means BL must stand that much above BLB to read a 1. A search that never moved one
* end found no crossing inside 48 mV and prints no offset, so the row fails.
if $lower_seen and $upper_seen
    let offset_mv = 500 * ($lower_split + $upper_split)
    print offset_mv
else
    echo "sense_offset: no decision change between -48 and 48 mV"
end
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
