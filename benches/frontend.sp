Darter-Bank port front end: charge of a read and of an idle cycle

.include build/netlist/darter_frontend.spice

* The front end has its own supply, so its charge is read alone. Its row selects and data drive the real
* wordline drivers and write drivers (both disabled); READY, BUSY and WE carry the controller's gate load.
Vvfront vfront 0 {vdd}
Vvdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* edges at 2 to 72 ns: idle, read row 5, read row 10, three idle cycles, read row 5, idle
Vclk s_clk 0 PULSE(0 {vdd} 2n 50p 50p 4.95n 10n)
Vcen s_cen 0 PWL(0 {vdd} 6.95n {vdd} 7n 0 26.95n 0 27n {vdd} 56.95n {vdd} 57n 0 66.95n 0 67n {vdd})
Vwen s_wen 0 {vdd}
Va0 s_a0 0 PWL(0 {vdd} 16.95n {vdd} 17n 0 56.95n 0 57n {vdd})
Va1 s_a1 0 PWL(0 0 16.95n 0 17n {vdd} 56.95n {vdd} 57n 0)
Va2 s_a2 0 PWL(0 {vdd} 16.95n {vdd} 17n 0 56.95n 0 57n {vdd})
Va3 s_a3 0 PWL(0 0 16.95n 0 17n {vdd} 56.95n {vdd} 57n 0)
Vdata s_data 0 0

* the controller clears BUSY about 2.5 ns after each access edge
Vdone s_done_n 0 PWL(0 {vdd} 14.5n {vdd} 14.55n 0 14.8n 0 14.85n {vdd} 24.5n {vdd} 24.55n 0 24.8n 0 24.85n {vdd}
+ 64.5n {vdd} 64.55n 0 64.8n 0 64.85n {vdd})

* start with the busy register set, as a power-up may leave it; the idle edge at 2 ns must clear it
.ic v(xfront.xbusy_reg.net5)={vdd} v(xfront.xbusy_reg.net2)=0

* pins through kit buffers
xdrv_clk clk s_clk vdrive 0 sg13g2_buf_2
xdrv_cen cen s_cen vdrive 0 sg13g2_buf_1
xdrv_wen wen s_wen vdrive 0 sg13g2_buf_1
xdrv_a0 a0 s_a0 vdrive 0 sg13g2_buf_1
xdrv_a1 a1 s_a1 vdrive 0 sg13g2_buf_1
xdrv_a2 a2 s_a2 vdrive 0 sg13g2_buf_1
xdrv_a3 a3 s_a3 vdrive 0 sg13g2_buf_1
xdrv_data data s_data vdrive 0 sg13g2_buf_1
xdrv_done done_n s_done_n vdrive 0 sg13g2_buf_1

xfront clk cen wen a0 a1 a2 a3 data data data data data data data data done_n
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
save i(vvfront) v(vdd) v(clk) v(busy) v(ready) v(rs5) v(rs10) v(xfront.a_q1)
tran 10p 72n 0 100p
meas tran read_q integ i(vvfront) from=22n to=32n
meas tran idle_q integ i(vvfront) from=42n to=52n
meas tran busy_powerup find v(busy) at=1.5n
meas tran busy_cleared find v(busy) at=10n
meas tran busy_idle max v(busy) from=34n to=62n
let half = v(vdd)[0] / 2
meas tran ready_rise when v(ready)=$&half rise=2
meas tran rs10_rise when v(rs10)=$&half rise=1
meas tran busy_rise when v(busy)=$&half rise=1 from=22n
meas tran address_rise when v(xfront.a_q1)=$&half rise=1 from=22n
let read_fc = -1e15 * read_q
let idle_fc = -1e15 * idle_q
let ready_ps = 1e12 * (ready_rise - 22n)
let rs10_ps = 1e12 * (rs10_rise - 22n)
let busy_ps = 1e12 * (busy_rise - 22n)
let address_ps = 1e12 * (address_rise - 22n)
let ready_margin_ps = ready_ps - rs10_ps
print read_fc idle_fc ready_ps rs10_ps busy_ps address_ps ready_margin_ps busy_powerup busy_cleared busy_idle
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
