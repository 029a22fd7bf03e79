Darter-Bank port front end: input setup and hold against CLK

.include build/netlist/darter_frontend.spice

* supplies, one clock edge, and pin sources that each trial sets with alter
* The even and odd bits of A and D move in opposite directions (row 5 and row 10, 0x55 and 0xAA), so both
* edges of a pin are judged in one trial. alter keeps the parsed circuit, where a reset parses it again.
Vvfront vfront 0 {vdd}
Vvdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vclk s_clk 0 PWL(0 0 2n 0 2.05n {vdd})
Va_even s_a_even 0 PWL(0 0 1n 0)
Va_odd s_a_odd 0 PWL(0 {vdd} 1n {vdd})
Vd_even s_d_even 0 PWL(0 0 1n 0)
Vd_odd s_d_odd 0 PWL(0 {vdd} 1n {vdd})
Vwen s_wen 0 PWL(0 {vdd} 1n {vdd})
Vcen s_cen 0 PWL(0 0 1n 0)
Vdone s_done_n 0 {vdd}

* start the registers on row 5, 0x55, a read and an idle busy register
.ic v(xfront.xa_reg0.net5)={vdd} v(xfront.xa_reg1.net5)=0 v(xfront.xa_reg2.net5)={vdd} v(xfront.xa_reg3.net5)=0
.ic v(xfront.xd_reg0.net5)={vdd} v(xfront.xd_reg1.net5)=0 v(xfront.xd_reg2.net5)={vdd} v(xfront.xd_reg3.net5)=0
.ic v(xfront.xd_reg4.net5)={vdd} v(xfront.xd_reg5.net5)=0 v(xfront.xd_reg6.net5)={vdd} v(xfront.xd_reg7.net5)=0
.ic v(xfront.xwen_reg.net5)={vdd} v(xfront.xbusy_reg.net5)=0

* pins through kit buffers
xdrv_clk clk s_clk vdrive 0 sg13g2_buf_2
xdrv_cen cen s_cen vdrive 0 sg13g2_buf_1
xdrv_wen wen s_wen vdrive 0 sg13g2_buf_1
xdrv_a0 a0 s_a_even vdrive 0 sg13g2_buf_1
xdrv_a1 a1 s_a_odd vdrive 0 sg13g2_buf_1
xdrv_a2 a2 s_a_even vdrive 0 sg13g2_buf_1
xdrv_a3 a3 s_a_odd vdrive 0 sg13g2_buf_1
xdrv_d0 d0 s_d_even vdrive 0 sg13g2_buf_1
xdrv_d1 d1 s_d_odd vdrive 0 sg13g2_buf_1
xdrv_d2 d2 s_d_even vdrive 0 sg13g2_buf_1
xdrv_d3 d3 s_d_odd vdrive 0 sg13g2_buf_1
xdrv_d4 d4 s_d_even vdrive 0 sg13g2_buf_1
xdrv_d5 d5 s_d_odd vdrive 0 sg13g2_buf_1
xdrv_d6 d6 s_d_even vdrive 0 sg13g2_buf_1
xdrv_d7 d7 s_d_odd vdrive 0 sg13g2_buf_1
xdrv_done done_n s_done_n vdrive 0 sg13g2_buf_1

xfront clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 done_n
+ rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14 rs15
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 we busy ready vfront 0 darter_frontend

* next stages
xwl0 rs0 0 wln0 wl0 vdd 0 darter_wl_driver
xwl1 rs1 0 wln1 wl1 vdd 0 darter_wl_driver
xwl2 rs2 0 wln2 wl2 vdd 0 darter_wl_driver
xwl3 rs3 0 wln3 wl3 vdd 0 darter_wl_driver
xwl4 rs4 0 wln4 wl4 vdd 0 darter_wl_driver
xwl5 rs5 0 wln5 wl5 vdd 0 darter_wl_driver
xwl6 rs6 0 wln6 wl6 vdd 0 darter_wl_driver
xwl7 rs7 0 wln7 wl7 vdd 0 darter_wl_driver
xwl8 rs8 0 wln8 wl8 vdd 0 darter_wl_driver
xwl9 rs9 0 wln9 wl9 vdd 0 darter_wl_driver
xwl10 rs10 0 wln10 wl10 vdd 0 darter_wl_driver
xwl11 rs11 0 wln11 wl11 vdd 0 darter_wl_driver
xwl12 rs12 0 wln12 wl12 vdd 0 darter_wl_driver
xwl13 rs13 0 wln13 wl13 vdd 0 darter_wl_driver
xwl14 rs14 0 wln14 wl14 vdd 0 darter_wl_driver
xwl15 rs15 0 wln15 wl15 vdd 0 darter_wl_driver
xwd0 0 dq0 vdd vdd vdd 0 darter_write_driver
xwd1 0 dq1 vdd vdd vdd 0 darter_write_driver
xwd2 0 dq2 vdd vdd vdd 0 darter_write_driver
xwd3 0 dq3 vdd vdd vdd 0 darter_write_driver
xwd4 0 dq4 vdd vdd vdd 0 darter_write_driver
xwd5 0 dq5 vdd vdd vdd 0 darter_write_driver
xwd6 0 dq6 vdd vdd vdd 0 darter_write_driver
xwd7 0 dq7 vdd vdd vdd 0 darter_write_driver
* gate load of the controller's inputs, from its device widths
Cready ready 0 15f
Cbusy busy 0 12f
Cwe we 0 2f

.control
set num_threads=1
option noinit
save v(vdd) v(clk) v(a0) v(a1) v(d0) v(d1) v(wen) v(cen) v(rs5) v(rs10) v(we) v(busy) v(ready)
save v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7)

* Searches, each for setup and for hold:
*   1 A, row 5 to row 10, and D, 0x55 to 0xAA, on a write, each on its own bracket
*   2 WEN, read to write, with new data that a write must load
*   3 WEN, write to read
*   4 CEN, no-operation to a write of row 10 with new data
*   5 CEN, write to no-operation
* An access passes when every output that the edge must load holds its new level at READY's half-supply
* rise in the trial at the passing bound, and still at the end of the trial. A no-operation passes while
* BUSY stays below half supply. The offset runs from the clock's source edge to the pin's, before the clock
* in a setup search and after it in a hold search. Nine steps from -0.6 to 1.2 ns leave a 3.5 ps bracket.
set steps = 9
set bound_errors = 0
let level = @vvdd[dc]
let edge = 2e-9
let tstop = 4.2e-9
let far = 50e-9
let ramp = 50e-12

foreach case 1 2 3 4 5
    foreach search 0 1
        let pass_offset = 1.2e-9
        let fail_offset = -0.6e-9
        let pass_data = 1.2e-9
        let fail_data = -0.6e-9
        let trial = 0
        let check_at = 0
        let boundary_ps = 0
        let boundary_data_ps = 0
        while trial lt $steps + 2
            if trial eq 0
                let offset = pass_offset
                let offset_data = pass_data
            end
            if trial eq 1
                let offset = fail_offset
                let offset_data = fail_data
            end
            if trial gt 1
                let offset = (pass_offset + fail_offset) / 2
                let offset_data = (pass_data + fail_data) / 2
            end
            let at = edge - offset
            let at_data = edge - offset_data
            if $search eq 1
                let at = edge + offset
                let at_data = edge + offset_data
            end

            * set the quiet levels, then the moving group
            let a_from = 0
            let a_to = 0
            let d_from = 0
            let d_to = 0
            let wen_from = 0
            let wen_to = 0
            let cen_from = 0
            let cen_to = 0
            let a_at = far
            let d_at = far
            let wen_at = far
            let cen_at = far
            if $case eq 1
                let a_from = 1 - $search
                let a_to = $search
                let a_at = at
                let d_from = 1 - $search
                let d_to = $search
                let d_at = at_data
            end
            if $case eq 2
                let wen_from = 1 - $search
                let wen_to = $search
                let wen_at = at
            end
            if $case eq 3
                let wen_from = $search
                let wen_to = 1 - $search
                let wen_at = at
            end
            if $case eq 4
                let cen_from = 1 - $search
                let cen_to = $search
                let cen_at = at
            end
            if $case eq 5
                let cen_from = $search
                let cen_to = 1 - $search
                let cen_at = at
            end
            let a_0 = level * a_from
            let a_1 = level * a_to
            let a_2 = level - a_0
            let a_3 = level - a_1
            let a_end = a_at + ramp
            let d_0 = level * d_from
            let d_1 = level * d_to
            let d_2 = level - d_0
            let d_3 = level - d_1
            let d_end = d_at + ramp
            let wen_0 = level * wen_from
            let wen_1 = level * wen_to
            let wen_end = wen_at + ramp
            let cen_0 = level * cen_from
            let cen_1 = level * cen_to
            let cen_end = cen_at + ramp
            alter @va_even[pwl] = [ 0 $&a_0 $&a_at $&a_0 $&a_end $&a_1 ]
            alter @va_odd[pwl] = [ 0 $&a_2 $&a_at $&a_2 $&a_end $&a_3 ]
            alter @vd_even[pwl] = [ 0 $&d_0 $&d_at $&d_0 $&d_end $&d_1 ]
            alter @vd_odd[pwl] = [ 0 $&d_2 $&d_at $&d_2 $&d_end $&d_3 ]
            alter @vwen[pwl] = [ 0 $&wen_0 $&wen_at $&wen_0 $&wen_end $&wen_1 ]
            alter @vcen[pwl] = [ 0 $&cen_0 $&cen_at $&cen_0 $&cen_end $&cen_1 ]
            tran 10p $&tstop 0 50p

            * time the clock and the moving pins
            let half = level / 2
            meas tran clock_at when v(clk)=$&half rise=1
            if $case eq 1
                meas tran first_at when v(a0)=$&half cross=1
                meas tran second_at when v(a1)=$&half cross=1
                meas tran first_data_at when v(d0)=$&half cross=1
                meas tran second_data_at when v(d1)=$&half cross=1
            end
            if $case eq 2 or $case eq 3
                meas tran first_at when v(wen)=$&half cross=1
                let second_at = first_at
            end
            if $case gt 3
                meas tran first_at when v(cen)=$&half cross=1
                let second_at = first_at
            end
            let earlier = first_at
            let later = second_at
            if second_at lt first_at
                let earlier = second_at
                let later = first_at
            end
            let margin_ps = 1e12 * (clock_at - earlier)
            if $search eq 1
                let margin_ps = 1e12 * (later - clock_at)
            end
            let margin_data_ps = 0
            if $case eq 1
                let earlier = first_data_at
                let later = second_data_at
                if second_data_at lt first_data_at
                    let earlier = second_data_at
                    let later = first_data_at
                end
                let margin_data_ps = 1e12 * (clock_at - earlier)
                if $search eq 1
                    let margin_data_ps = 1e12 * (later - clock_at)
                end
            end

            * judge an access at READY of the passing bound and at the end
            if trial eq 0 and $case lt 5
                meas tran ready_at when v(ready)=$&half rise=1
                let check_at = ready_at
            end
            let good = 1
            let good_data = 1
            if $case lt 5
                foreach sample_end 0 1
                    let sample = check_at
                    if $sample_end eq 1
                        let sample = tstop - 10e-12
                    end
                    meas tran rs5_v find v(rs5) at=$&sample
                    meas tran rs10_v find v(rs10) at=$&sample
                    meas tran we_v find v(we) at=$&sample
                    meas tran busy_v find v(busy) at=$&sample
                    meas tran dq0_v find v(dq0) at=$&sample
                    meas tran dq1_v find v(dq1) at=$&sample
                    meas tran dq2_v find v(dq2) at=$&sample
                    meas tran dq3_v find v(dq3) at=$&sample
                    meas tran dq4_v find v(dq4) at=$&sample
                    meas tran dq5_v find v(dq5) at=$&sample
                    meas tran dq6_v find v(dq6) at=$&sample
                    meas tran dq7_v find v(dq7) at=$&sample
                    let row_wrong = (rs10_v lt half) + (rs5_v gt half)
                    let data_wrong = (dq0_v gt half) + (dq2_v gt half) + (dq4_v gt half) + (dq6_v gt half)
                    let data_wrong = data_wrong + (dq1_v lt half) + (dq3_v lt half) + (dq5_v lt half) + (dq7_v lt half)
                    if $case eq 1
                        if row_wrong gt 0
                            let good = 0
                        end
                        if data_wrong gt 0
                            let good_data = 0
                        end
                    end
                    if $case eq 2
                        if data_wrong gt 0 or we_v lt half
                            let good = 0
                        end
                    end
                    if $case eq 3 and we_v gt half
                        let good = 0
                    end
                    if $case eq 4
                        if busy_v lt half or row_wrong gt 0 or we_v lt half or data_wrong gt 0
                            let good = 0
                        end
                    end
                end
            else
                meas tran busy_peak max v(busy) from=$&edge to=$&tstop
                if busy_peak gt half
                    let good = 0
                end
            end

            * hold the bounds to pass and fail, then move the brackets
            if trial eq 0
                if good eq 0 or good_data eq 0
                    echo "setup_hold: case $case search $search fails at its passing bound of 1.2 ns"
                    set bound_errors = 1
                end
                let boundary_ps = margin_ps
                let boundary_data_ps = margin_data_ps
            end
            if trial eq 1
                if good eq 1
                    echo "setup_hold: case $case search $search passes at its failing bound of -0.6 ns"
                    set bound_errors = 1
                end
                if $case eq 1 and good_data eq 1
                    echo "setup_hold: data of case 1 search $search passes at its failing bound of -0.6 ns"
                    set bound_errors = 1
                end
            end
            if trial gt 1
                if good eq 1
                    let pass_offset = offset
                    let boundary_ps = margin_ps
                else
                    let fail_offset = offset
                end
                if good_data eq 1
                    let pass_data = offset_data
                    let boundary_data_ps = margin_data_ps
                else
                    let fail_data = offset_data
                end
            end
            let trial = trial + 1
        end
        set result_$case$search = $&boundary_ps
        if $case eq 1
            set data_$search = $&boundary_data_ps
        end
        echo "setup_hold: case $case search $search boundary $&boundary_ps ps (data $&boundary_data_ps ps), offsets $&fail_offset to $&pass_offset s"
    end
end

* print the figures, the worse of both directions for WEN and CEN
if $bound_errors eq 0
    let setup_a_ps = $result_10
    let hold_a_ps = $result_11
    let setup_d_ps = $data_0
    let hold_d_ps = $data_1
    let setup_wen_ps = $result_20
    if $result_30 gt $result_20
        let setup_wen_ps = $result_30
    end
    let hold_wen_ps = $result_21
    if $result_31 gt $result_21
        let hold_wen_ps = $result_31
    end
    let setup_cen_ps = $result_40
    if $result_50 gt $result_40
        let setup_cen_ps = $result_50
    end
    let hold_cen_ps = $result_41
    if $result_51 gt $result_41
        let hold_cen_ps = $result_51
    end
    print setup_a_ps hold_a_ps setup_d_ps hold_d_ps setup_wen_ps hold_wen_ps setup_cen_ps hold_cen_ps
else
    echo "setup_hold: a bound did not pass or fail as it must, so no figure is printed"
    quit 1
end
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
