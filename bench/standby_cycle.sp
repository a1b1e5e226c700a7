* ------------------------------------------------------------------------------------------------
* standby_cycle.sp -- stored bits of bcam_column over one standby cycle
* ------------------------------------------------------------------------------------------------

* --- options --------------------------------------------------------------------------------------
* The runner (signoff or drovel/lib/ngspice.tcl) adds the models, .temp, bcam_column and the
* parameters vdd and vret. gmin stays far below the column's leakage: at the default 1e-12 S the
* junction shunts alone lifted vgnd0 to 23 mV at tt_27, against 0.46 mV at the operating point.
.option gmin=1e-18 abstol=1e-18

* --- phases ---------------------------------------------------------------------------------------
*   0      - 100n    idle at vdd, wake high, ml precharged; stored bits taken at 0
*   100n   - 1.1u    entry: vdd ramps to vret, wake and ml follow it
*   1.2u   - 1.21u   wake and ml fall: footer in use, ml clamped
*   1.21u  - 81.2u   standby, vgnd0 floats; vgnd_standby_mv taken at 81.2u
*   81.2u  - 82.2u   wake-up: vdd ramps back, wake still low
*   82.3u  - 82.31u  wake and ml rise
*   82.31u - 82.6u   idle; stored bits taken at 82.5u
* The falling wake edge kicks vgnd0 to about -50 mV through the footer's gate overlap, and vgnd0
* then climbs to its standby level. On the extracted column it came within 1 mV of that level
* 1.9 us after the edge at ff_125 and 24 us at fs_125, and within 0.1 mV 3.3 us and 38 us after it
* (0.1 us steps; the schematic settles faster, 13.8 us to 1 mV at fs_125, 9.7 us at ss_125 and
* 4.5 us at tt_125). 80 us of standby leave room for a resized footer. At tt_27 vgnd0 took 0.7 ms,
* at ss_27 2.6 ms and at ss_m40 close to a second, so at those corners the bench ends standby with
* vgnd0 still below its level, the side that helps retention.

* --- supplies and pins ----------------------------------------------------------------------------
* bl and blb sit on vdd, as the precharge holds them.
Vvdd  vdd  0 pwl(0 {vdd} 100n {vdd} 1.1u {vret} 81.2u {vret} 82.2u {vdd})
Vwake wake 0 pwl(0 {vdd} 100n {vdd} 1.1u {vret} 1.2u {vret} 1.21u 0 82.3u 0 82.31u {vdd})
Vml   ml   0 pwl(0 {vdd} 100n {vdd} 1.1u {vret} 1.2u {vret} 1.21u 0 82.3u 0 82.31u {vdd})
Vvss  vss  0 0
Vlow  low  0 0

* --- column: sl, slb and every wl low, every ml on the ml source ----------------------------------
xdut vdd vdd low low
+ low low low low low low low low low low low low low low low low
+ ml ml ml ml ml ml ml ml ml ml ml ml ml ml ml ml
+ wake vdd vss bcam_column

* --- checkerboard: q = 1 in even rows, q = 0 in odd rows ------------------------------------------
.ic v(xdut.xr0.q)={vdd}  v(xdut.xr0.qb)=0  v(xdut.xr1.q)=0  v(xdut.xr1.qb)={vdd}
.ic v(xdut.xr2.q)={vdd}  v(xdut.xr2.qb)=0  v(xdut.xr3.q)=0  v(xdut.xr3.qb)={vdd}
.ic v(xdut.xr4.q)={vdd}  v(xdut.xr4.qb)=0  v(xdut.xr5.q)=0  v(xdut.xr5.qb)={vdd}
.ic v(xdut.xr6.q)={vdd}  v(xdut.xr6.qb)=0  v(xdut.xr7.q)=0  v(xdut.xr7.qb)={vdd}
.ic v(xdut.xr8.q)={vdd}  v(xdut.xr8.qb)=0  v(xdut.xr9.q)=0  v(xdut.xr9.qb)={vdd}
.ic v(xdut.xr10.q)={vdd} v(xdut.xr10.qb)=0 v(xdut.xr11.q)=0 v(xdut.xr11.qb)={vdd}
.ic v(xdut.xr12.q)={vdd} v(xdut.xr12.qb)=0 v(xdut.xr13.q)=0 v(xdut.xr13.qb)={vdd}
.ic v(xdut.xr14.q)={vdd} v(xdut.xr14.qb)=0 v(xdut.xr15.q)=0 v(xdut.xr15.qb)={vdd}

* --- transient and figures ------------------------------------------------------------------------
* A cell is lost when q - qb at 82.5u has a different sign from q - qb at 0, or when either is below
* 90% of vdd at its time, so a cell collapsed at either end (q = qb) is lost too. Every measure is
* at a fixed time inside the run, so none can fail.
.control
tran 1n 82.6u 0 100n

* levels at the start and the end
meas tran vdd_start_v      find v(vdd)         at=0
meas tran vdd_end_v        find v(vdd)         at=82.5u
meas tran vgnd_standby_v   find v(xdut.vgnd0)  at=81.2u

* q - qb of each row
* Keep these names written out: signoff maps them to the extracted nets, and cannot map a name
* built in a loop.
let dq0     = v(xdut.xr0.q)  - v(xdut.xr0.qb)
let dq1     = v(xdut.xr1.q)  - v(xdut.xr1.qb)
let dq2     = v(xdut.xr2.q)  - v(xdut.xr2.qb)
let dq3     = v(xdut.xr3.q)  - v(xdut.xr3.qb)
let dq4     = v(xdut.xr4.q)  - v(xdut.xr4.qb)
let dq5     = v(xdut.xr5.q)  - v(xdut.xr5.qb)
let dq6     = v(xdut.xr6.q)  - v(xdut.xr6.qb)
let dq7     = v(xdut.xr7.q)  - v(xdut.xr7.qb)
let dq8     = v(xdut.xr8.q)  - v(xdut.xr8.qb)
let dq9     = v(xdut.xr9.q)  - v(xdut.xr9.qb)
let dq10    = v(xdut.xr10.q) - v(xdut.xr10.qb)
let dq11    = v(xdut.xr11.q) - v(xdut.xr11.qb)
let dq12    = v(xdut.xr12.q) - v(xdut.xr12.qb)
let dq13    = v(xdut.xr13.q) - v(xdut.xr13.qb)
let dq14    = v(xdut.xr14.q) - v(xdut.xr14.qb)
let dq15    = v(xdut.xr15.q) - v(xdut.xr15.qb)

* cells lost
let lost_bits = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran dq_start_v find dq{$i} at=0
  meas tran dq_end_v   find dq{$i} at=82.5u
  if abs(dq_start_v) lt 0.9 * vdd_start_v
    let lost_bits = lost_bits + 1
  else
    if (abs(dq_end_v) lt 0.9 * vdd_end_v) or (dq_start_v * dq_end_v lt 0)
      let lost_bits = lost_bits + 1
    end
  end
end

* figures, in this order
let vgnd_standby_mv = 1000 * vgnd_standby_v
print lost_bits
print vgnd_standby_mv
.endc
.end
