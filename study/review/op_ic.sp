* ------------------------------------------------------------------------------------------------
* op_ic.sp -- stored data in a DC operating point: .ic, .nodeset, neither
* ------------------------------------------------------------------------------------------------

* --- models ---------------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include bcam_cell.spice
.option gmin=1e-15

* Each cell is on a source of its own: xic* with .ic only, xns* with .nodeset, xno* with neither.
* 1.8 V set
Vic18 vic18 0 1.8
Vns18 vns18 0 1.8
Vno18 vno18 0 1.8
Xic18 vic18 vic18 0 0 0 0 0 vic18 0 bcam_cell
Xns18 vns18 vns18 0 0 0 0 0 vns18 0 bcam_cell
Xno18 vno18 vno18 0 0 0 0 0 vno18 0 bcam_cell
* 0.9 V set
Vic09 vic09 0 0.9
Vns09 vns09 0 0.9
Vno09 vno09 0 0.9
Xic09 vic09 vic09 0 0 0 0 0 vic09 0 bcam_cell
Xns09 vns09 vns09 0 0 0 0 0 vns09 0 bcam_cell
Xno09 vno09 vno09 0 0 0 0 0 vno09 0 bcam_cell

* --- stored 1 -------------------------------------------------------------------------------------
.ic v(xic18.q)=1.8 v(xic18.qb)=0
.ic v(xic09.q)=0.9 v(xic09.qb)=0
.nodeset v(xns18.q)=1.8 v(xns18.qb)=0
.nodeset v(xns09.q)=0.9 v(xns09.qb)=0

* --- operating points -----------------------------------------------------------------------------
.control
op
echo "op_ic: .op results; idd_a is the current into the cell from its supply (-i(V))"
let q_ic18 = v(xic18.q)
let qb_ic18 = v(xic18.qb)
let idd_ic18 = -i(vic18)
echo "op.ic18.q_v = $&q_ic18"
echo "op.ic18.qb_v = $&qb_ic18"
echo "op.ic18.idd_a = $&idd_ic18"
let q_ns18 = v(xns18.q)
let qb_ns18 = v(xns18.qb)
let idd_ns18 = -i(vns18)
echo "op.ns18.q_v = $&q_ns18"
echo "op.ns18.qb_v = $&qb_ns18"
echo "op.ns18.idd_a = $&idd_ns18"
let q_no18 = v(xno18.q)
let qb_no18 = v(xno18.qb)
let idd_no18 = -i(vno18)
echo "op.no18.q_v = $&q_no18"
echo "op.no18.qb_v = $&qb_no18"
echo "op.no18.idd_a = $&idd_no18"
let q_ic09 = v(xic09.q)
let qb_ic09 = v(xic09.qb)
let idd_ic09 = -i(vic09)
echo "op.ic09.q_v = $&q_ic09"
echo "op.ic09.qb_v = $&qb_ic09"
echo "op.ic09.idd_a = $&idd_ic09"
let q_ns09 = v(xns09.q)
let qb_ns09 = v(xns09.qb)
let idd_ns09 = -i(vns09)
echo "op.ns09.q_v = $&q_ns09"
echo "op.ns09.qb_v = $&qb_ns09"
echo "op.ns09.idd_a = $&idd_ns09"
let q_no09 = v(xno09.q)
let qb_no09 = v(xno09.qb)
let idd_no09 = -i(vno09)
echo "op.no09.q_v = $&q_no09"
echo "op.no09.qb_v = $&qb_no09"
echo "op.no09.idd_a = $&idd_no09"
* The short transient shows .ic acting at t = 0.
tran 1p 1n
echo "op_ic: transient initial point (t = 0)"
let t_q_ic18 = v(xic18.q)[0]
let t_qb_ic18 = v(xic18.qb)[0]
echo "tran0.ic18.q_v = $&t_q_ic18"
echo "tran0.ic18.qb_v = $&t_qb_ic18"
let t_q_ns18 = v(xns18.q)[0]
let t_qb_ns18 = v(xns18.qb)[0]
echo "tran0.ns18.q_v = $&t_q_ns18"
echo "tran0.ns18.qb_v = $&t_qb_ns18"
let t_q_no18 = v(xno18.q)[0]
let t_qb_no18 = v(xno18.qb)[0]
echo "tran0.no18.q_v = $&t_q_no18"
echo "tran0.no18.qb_v = $&t_qb_no18"
let t_q_ic09 = v(xic09.q)[0]
let t_qb_ic09 = v(xic09.qb)[0]
echo "tran0.ic09.q_v = $&t_q_ic09"
echo "tran0.ic09.qb_v = $&t_qb_ic09"
let t_q_ns09 = v(xns09.q)[0]
let t_qb_ns09 = v(xns09.qb)[0]
echo "tran0.ns09.q_v = $&t_q_ns09"
echo "tran0.ns09.qb_v = $&t_qb_ns09"
let t_q_no09 = v(xno09.q)[0]
let t_qb_no09 = v(xno09.qb)[0]
echo "tran0.no09.q_v = $&t_q_no09"
echo "tran0.no09.qb_v = $&t_qb_no09"
quit
.endc
.end
