* ------------------------------------------------------------------------------------------------
* sl_drive.sp -- sl and slb rise of sl_driver into one bcam_column
* ------------------------------------------------------------------------------------------------

* --- options --------------------------------------------------------------------------------------
* The runner (drovel/lib/ngspice.tcl) adds the models, .temp, sl_driver, bcam_column and the
* parameter vdd.

* --- phases ---------------------------------------------------------------------------------------
*   0    - 1n    se low: sl and slb of both columns held low
*   1n           se rises in 100 ps
*   1n   - 3n    column a (s high) takes sl up, column b (s low) takes slb up; sl_ns and slb_ns
*                are taken from se crossing vdd/2 to the line crossing vdd/2

* --- supplies and inputs --------------------------------------------------------------------------
* bl and blb sit at vdd as the precharge holds them, every ml at vdd as in a search, every wl low
* and wake high.
Vvdd   vdd     0 {vdd}
Vvss   vss     0 0
Vhi    hi      0 {vdd}
Vlow   low     0 0
Vse    se      0 pwl(0 0 1n 0 1.1n {vdd})

* --- drivers and columns --------------------------------------------------------------------------
xda    sla slba hi  se vdd vss sl_driver
xdb    slb slbb low se vdd vss sl_driver
xca    hi hi sla slba
+ low low low low low low low low low low low low low low low low
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ hi vdd vss bcam_column
xcb    hi hi slb slbb
+ low low low low low low low low low low low low low low low low
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ hi vdd vss bcam_column

* --- stored bits: q = 1 in even rows, q = 0 in odd rows -------------------------------------------
* Half the cells of each column turn m1 on and half turn m2 on, so sl and slb each carry the
* gates of eight search stacks beside every m1 or m2 drain.
.ic v(xca.xr0.q)={vdd}  v(xca.xr0.qb)=0  v(xca.xr1.q)=0  v(xca.xr1.qb)={vdd}
.ic v(xca.xr2.q)={vdd}  v(xca.xr2.qb)=0  v(xca.xr3.q)=0  v(xca.xr3.qb)={vdd}
.ic v(xca.xr4.q)={vdd}  v(xca.xr4.qb)=0  v(xca.xr5.q)=0  v(xca.xr5.qb)={vdd}
.ic v(xca.xr6.q)={vdd}  v(xca.xr6.qb)=0  v(xca.xr7.q)=0  v(xca.xr7.qb)={vdd}
.ic v(xca.xr8.q)={vdd}  v(xca.xr8.qb)=0  v(xca.xr9.q)=0  v(xca.xr9.qb)={vdd}
.ic v(xca.xr10.q)={vdd} v(xca.xr10.qb)=0 v(xca.xr11.q)=0 v(xca.xr11.qb)={vdd}
.ic v(xca.xr12.q)={vdd} v(xca.xr12.qb)=0 v(xca.xr13.q)=0 v(xca.xr13.qb)={vdd}
.ic v(xca.xr14.q)={vdd} v(xca.xr14.qb)=0 v(xca.xr15.q)=0 v(xca.xr15.qb)={vdd}
.ic v(xcb.xr0.q)={vdd}  v(xcb.xr0.qb)=0  v(xcb.xr1.q)=0  v(xcb.xr1.qb)={vdd}
.ic v(xcb.xr2.q)={vdd}  v(xcb.xr2.qb)=0  v(xcb.xr3.q)=0  v(xcb.xr3.qb)={vdd}
.ic v(xcb.xr4.q)={vdd}  v(xcb.xr4.qb)=0  v(xcb.xr5.q)=0  v(xcb.xr5.qb)={vdd}
.ic v(xcb.xr6.q)={vdd}  v(xcb.xr6.qb)=0  v(xcb.xr7.q)=0  v(xcb.xr7.qb)={vdd}
.ic v(xcb.xr8.q)={vdd}  v(xcb.xr8.qb)=0  v(xcb.xr9.q)=0  v(xcb.xr9.qb)={vdd}
.ic v(xcb.xr10.q)={vdd} v(xcb.xr10.qb)=0 v(xcb.xr11.q)=0 v(xcb.xr11.qb)={vdd}
.ic v(xcb.xr12.q)={vdd} v(xcb.xr12.qb)=0 v(xcb.xr13.q)=0 v(xcb.xr13.qb)={vdd}
.ic v(xcb.xr14.q)={vdd} v(xcb.xr14.qb)=0 v(xcb.xr15.q)=0 v(xcb.xr15.qb)={vdd}

* --- transient and figures ------------------------------------------------------------------------
* A line that has not risen by 3 ns fails its measure, which voids the run.
.control
save v(vdd) v(se) v(sla) v(slbb)
tran 5p 3n

meas tran vdd_v    find v(vdd) at=0
let half = 0.5 * vdd_v
meas tran t_se     when v(se)=$&half rise=1
meas tran t_sl     when v(sla)=$&half rise=1
meas tran t_slb    when v(slbb)=$&half rise=1

* figures, in this order
let sl_ns  = (t_sl - t_se) * 1e9
let slb_ns = (t_slb - t_se) * 1e9
print sl_ns
print slb_ns
.endc
.end
