* ------------------------------------------------------------------------------------------------
* wm_dc_sweep.sp -- DC sweep of both writes, second method of write_margin
* ------------------------------------------------------------------------------------------------

* Each point of a sweep starts from the one before, so the stored state holds until it no longer
* exists and then jumps; the figure is the bitline level at which the stored side falls through the
* other, read between the 1 mV points. Each write has a sweep of its own: with both ramps in one
* source, the jump of the cell that flipped first made ngspice solve that point afresh and knocked
* the other cell over too (fs_m40, ax1 at half width).

* --- supplies, pins and cells as in bench/write_margin.sp -----------------------------------------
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

* --- sweeps, vdd to 0 in 1 mV steps ---------------------------------------------------------------
.control

* write 1: q = 1 through bl_w1
dc Vbl1 {vdd} 0 -1m
let w1_dq = v(xw1.q) - v(xw1.qb)
let w1_dq_top_v = w1_dq[0]
let w1_dq_bottom_v = w1_dq[length(w1_dq) - 1]
print w1_dq_top_v w1_dq_bottom_v
meas dc w1_flip_v find v(bl_w1) when w1_dq=0 fall=1
let wm_dc_mv = 1000 * w1_flip_v
print wm_dc_mv

* write 2: qb = 1 through blb_w2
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
