Darter-Bank read noise margin

* Supplies
vvdd VDD 0 {vdd}
vvdda VDDA 0 {vdda}
vvss VSS 0 0

* Wordline drivers
xwl_on WL_ON VSS VDD VSS sg13g2_inv_1
xwl_off WL_OFF VDD VDD VSS sg13g2_inv_1

* Butterfly halves, both wordlines on
* Each cell has one storage node forced by a B source, which breaks its loop, so
* xfwd_both traces QB = f(Q) and xrev_both traces Q = f(QB). The sources keep every
* point on the line (QB - Q) = sqrt(2) * v(rot), which is the 45-degree rotated axis.
xfwd_both WL_ON WL_ON VDDA VDDA VDDA VDDA VDDA VSS darter_bitcell
xrev_both WL_ON WL_ON VDDA VDDA VDDA VDDA VDDA VSS darter_bitcell
bfwd_both xfwd_both.q 0 v = v(xfwd_both.qb) - 1.41421356*v(rot)
brev_both xrev_both.qb 0 v = v(xrev_both.q) + 1.41421356*v(rot)

* Butterfly halves, port B wordline off
xfwd_one WL_ON WL_OFF VDDA VDDA VDDA VDDA VDDA VSS darter_bitcell
xrev_one WL_ON WL_OFF VDDA VDDA VDDA VDDA VDDA VSS darter_bitcell
bfwd_one xfwd_one.q 0 v = v(xfwd_one.qb) - 1.41421356*v(rot)
brev_one xrev_one.qb 0 v = v(xrev_one.q) + 1.41421356*v(rot)

* Rotated coordinate
vrot ROT 0 0

.control
set num_threads=1
option gmin=1e-15

* Sweep across both lobes
dc vrot -1.0 1.0 0.002

* Compute diagonal gap between halves
let gap_both = (v(xfwd_both.q) + v(xfwd_both.qb) - v(xrev_both.q) - v(xrev_both.qb)) / 2
let gap_one = (v(xfwd_one.q) + v(xfwd_one.qb) - v(xrev_one.q) - v(xrev_one.qb)) / 2

* Take each lobe's largest square
meas dc upper_both max gap_both from=0.001 to=1.0
meas dc lower_both min gap_both from=-1.0 to=-0.001
meas dc upper_one max gap_one from=0.001 to=1.0
meas dc lower_one min gap_one from=-1.0 to=-0.001

* Report the smaller lobe
let lobes_both = vector(2)
let lobes_both[0] = upper_both
let lobes_both[1] = -lower_both
let lobes_one = vector(2)
let lobes_one[0] = upper_one
let lobes_one[1] = -lower_one
let margin_mv = 1000 * vecmin(lobes_both)
let margin_one_mv = 1000 * vecmin(lobes_one)
print margin_mv margin_one_mv
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
