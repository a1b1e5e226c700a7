* wm_dc_sweep: second method for write_margin.wm_mv (tests/write_margin.test), a DC sweep
*
* The cells and nets of bench/write_margin.sp. Two sweeps, one a write: Vbl1 takes bl_w1 (xw1,
* q = 1) from vdd down to 0 in 1 mV steps, then Vblb2 takes blb_w2 (xw2, qb = 1) the same way.
* .nodeset picks the stored state at the first point; each later point starts from the one before
* (continuation), so the state holds until it no longer exists and then jumps. The figure is the
* bitline level at which the stored side falls through the other, read between sweep points.
* One sweep a write: when both ramps were one source, the jump of the cell that flipped first made
* ngspice solve that point afresh and knocked the other cell over too (fs_m40, ax1 at half width).
* Prints, for each write:
*   wm_dc_mv (mV), and dq_top_v, dq_bottom_v: stored minus other side at ramp = vdd and at 0 (V).
* Run by drovel/lib/ngspice.tcl only, which writes the number for {vdd} (in .control too).
Vvdd  vdd  0 {vdd}
Vvss  vss  0 0
Vvgnd vgnd 0 0
Vwl   wl   0 {vdd}
Vsl   sl   0 0
Vslb  slb  0 0
Vml   ml   0 {vdd}
Vbl1  bl_w1  0 {vdd}
Vblb1 blb_w1 0 {vdd}
Vbl2  bl_w2  0 {vdd}
Vblb2 blb_w2 0 {vdd}
xw1 bl_w1 blb_w1 wl sl slb ml vgnd vdd vss bcam_cell
xw2 bl_w2 blb_w2 wl sl slb ml vgnd vdd vss bcam_cell
.nodeset v(xw1.q)={vdd} v(xw1.qb)=0 v(xw2.q)=0 v(xw2.qb)={vdd}
.control
dc Vbl1 {vdd} 0 -1m
let w1_dq = v(xw1.q) - v(xw1.qb)
let w1_dq_top_v = w1_dq[0]
let w1_dq_bottom_v = w1_dq[length(w1_dq) - 1]
print w1_dq_top_v w1_dq_bottom_v
meas dc w1_flip_v find v(bl_w1) when w1_dq=0 fall=1
let wm_dc_mv = 1000 * w1_flip_v
print wm_dc_mv
dc Vblb2 {vdd} 0 -1m
let w2_dq = v(xw2.qb) - v(xw2.q)
let w2_dq_top_v = w2_dq[0]
let w2_dq_bottom_v = w2_dq[length(w2_dq) - 1]
print w2_dq_top_v w2_dq_bottom_v
meas dc w2_flip_v find v(blb_w2) when w2_dq=0 fall=1
let wm_dc_mv = 1000 * w2_flip_v
print wm_dc_mv
.endc
.end
