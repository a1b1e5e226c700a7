* write_margin: both writes of bcam_cell by a slow bitline ramp (architecture section 3, design review R4, R6)
*
* Figure: wm_mv (mV), printed twice, once for each write; signoff judges both (min 300).
* | instance | stored state (.ic) | held at vdd | ramps vdd -> 0   | figure: v(ramp) when   |
* | xw1      | q = 1, qb = 0      | wl, blb_w1  | bl_w1            | q falls through qb     |
* | xw2      | qb = 1, q = 0      | wl, bl_w2   | blb_w2           | qb falls through q     |
* Other pins: vgnd = vss = 0 (footer off), sl = slb = 0 (no search), ml = vdd (precharged, m3 off).
* A cell that has not flipped when its bitline reaches 0 prints wm_mv = 0. That is decided from
* q - qb at the start and at the end of the ramp, two measures that always exist; the crossing is
* measured only when the sign has changed, so it always exists too, and the run never voids (R6).
* Times (the .control lines repeat them): settle 0-200 ns, ramp 200 ns-9.2 us (1.8 V in 9 us,
* 0.2 mV/ns), hold at 0 to 9.4 us. Steps of at most 5 ns (1 mV of bitline), read between steps.
* Quasi-static: a ramp ten times slower moves the figure by 1 mV at most (schematic, tt 27 C:
* 773.1 -> 774.1 mV; fs -40 C: 680.1 -> 680.4 mV); a DC sweep (tests/write_margin.test) gives 773.6 mV.
* signoff supplies the models, .temp, bcam_cell and .param vdd; drovel/lib/ngspice.tcl (the tests) does the same.
Vvdd  vdd  0 {vdd}
Vvss  vss  0 0
Vvgnd vgnd 0 0
Vwl   wl   0 {vdd}
Vsl   sl   0 0
Vslb  slb  0 0
Vml   ml   0 {vdd}
Vbl1  bl_w1  0 pwl(0 {vdd} 200n {vdd} 9.2u 0 9.4u 0)
Vblb1 blb_w1 0 {vdd}
Vbl2  bl_w2  0 {vdd}
Vblb2 blb_w2 0 pwl(0 {vdd} 200n {vdd} 9.2u 0 9.4u 0)
xw1 bl_w1 blb_w1 wl sl slb ml vgnd vdd vss bcam_cell
xw2 bl_w2 blb_w2 wl sl slb ml vgnd vdd vss bcam_cell
.ic v(xw1.q)={vdd} v(xw1.qb)=0 v(xw2.q)=0 v(xw2.qb)={vdd}
.control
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
