* ------------------------------------------------------------------------------------------------
* search_stack.sp -- m3 current of one bcam_cell in a search miss
* ------------------------------------------------------------------------------------------------

* --- options --------------------------------------------------------------------------------------
* The runner (drovel/lib/ngspice.tcl) adds the models, .temp, bcam_cell and the parameters vdd and
* ml_level, the ml level of the hand figure of the match line's fall.

* --- supplies and pins ----------------------------------------------------------------------------
* The cell stores q = 0, so m1 (gate qb) passes sl at vdd to node g, and m2 (gate q) is off: the
* missing bit of a search. ml sits on its own source, whose current is the stack's.
Vvdd  vdd  0 {vdd}
Vvss  vss  0 0
Vvgnd vgnd 0 0
Vbl   bl   0 {vdd}
Vwl   wl   0 0
Vsl   sl   0 {vdd}
Vslb  slb  0 0
Vml   ml   0 {ml_level}

* --- cell -----------------------------------------------------------------------------------------
xcell bl bl wl sl slb ml vgnd vdd vss bcam_cell
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

* --- operating point and figures -----------------------------------------------------------------
.control
op

* figures, in this order
let stack_ua = -1e6 * i(vml)
let g_v      = v(xcell.g)
let ml_v     = v(ml)
let q_v      = v(xcell.q)
let qb_v     = v(xcell.qb)
print stack_ua
print g_v
print ml_v
print q_v
print qb_v
.endc
.end
