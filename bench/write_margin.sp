* ------------------------------------------------------------------------------------------------
* write_margin.sp -- bitline-ramp write trip of bcam_cell, both sides
* ------------------------------------------------------------------------------------------------

* --- supplies and pins ----------------------------------------------------------------------------
* The runner (signoff or drovel/lib/ngspice.tcl) adds the models, .temp, bcam_cell and .param vdd.
Vvdd  vdd  0 {vdd}
Vvss  vss  0 0
Vvgnd vgnd 0 0
Vwl   wl   0 {vdd}
Vsl   sl   0 0
Vslb  slb  0 0
Vml   ml   0 {vdd}

* --- bitline ramps: settle 200 ns, 1.8 V in 9 us, hold at 0 ---------------------------------------
* The ramp is quasi-static: ten times slower moved the figure by at most 1 mV (schematic, 773.1 to
* 774.1 mV at tt_27 and 680.1 to 680.4 mV at fs_m40).
Vbl1  bl_w1  0 pwl(0 {vdd} 200n {vdd} 9.2u 0 9.4u 0)
Vblb1 blb_w1 0 {vdd}
Vbl2  bl_w2  0 {vdd}
Vblb2 blb_w2 0 pwl(0 {vdd} 200n {vdd} 9.2u 0 9.4u 0)

* --- cells: xw1 holds q = 1, xw2 holds qb = 1 -----------------------------------------------------
xw1 bl_w1 blb_w1 wl sl slb ml vgnd vdd vss bcam_cell
xw2 bl_w2 blb_w2 wl sl slb ml vgnd vdd vss bcam_cell
.ic v(xw1.q)={vdd} v(xw1.qb)=0 v(xw2.q)=0 v(xw2.qb)={vdd}

* --- measures -------------------------------------------------------------------------------------
* A cell that has not flipped by the end of the ramp prints wm_mv = 0. The flip is decided from
* q - qb at the start and the end of the ramp, which always exist, and the crossing is measured only
* after a flip, so no measure can fail.
.control
* Gear integration: the trapezoidal rule rang by about 40 mV from point to point on the node that
* rises after the flip.
option method=gear
tran 5n 9.4u 0 5n

* write 1: q = 1 -> 0 through bl_w1
let w1_dq = v(xw1.q) - v(xw1.qb)
meas tran w1_dq_start_v find w1_dq at=200n
meas tran w1_dq_end_v find w1_dq at=9.2u
let wm_mv = 0
if (w1_dq_start_v gt 0) and (w1_dq_end_v lt 0)
  meas tran w1_bl_flip_v find v(bl_w1) when w1_dq=0 fall=1
  let wm_mv = 1000 * w1_bl_flip_v
end
print wm_mv

* write 2: qb = 1 -> 0 through blb_w2
let w2_dq = v(xw2.qb) - v(xw2.q)
meas tran w2_dq_start_v find w2_dq at=200n
meas tran w2_dq_end_v find w2_dq at=9.2u
let wm_mv = 0
if (w2_dq_start_v gt 0) and (w2_dq_end_v lt 0)
  meas tran w2_blb_flip_v find v(blb_w2) when w2_dq=0 fall=1
  let wm_mv = 1000 * w2_blb_flip_v
end
print wm_mv
.endc
.end
