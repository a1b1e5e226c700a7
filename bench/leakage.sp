* ------------------------------------------------------------------------------------------------
* leakage.sp -- standby and idle leakage of bcam16x16
* ------------------------------------------------------------------------------------------------

* --- options --------------------------------------------------------------------------------------
* The runner (signoff or drovel/lib/ngspice.tcl) adds the models, .temp, bcam16x16, ml_sense,
* sl_driver and the parameters vdd and vret. The array draws a few pA in standby, so gmin and
* abstol sit far below it.
.option gmin=1e-18 abstol=1e-18 klu

* --- operating points -----------------------------------------------------------------------------
* standby   vdd, bl, blb and mlpre_b at vret; wake, se, s and wl at 0: the footers in use, every ml
*           clamped to vss
* idle      vdd, bl, blb and wake at vdd; mlpre_b, se, s and wl at 0: the footers conducting, every
*           ml precharged to vdd
* The sources are set for idle here, and the control block alters them for each point. Every
* input sits at 0 V or at the point's supply, never above, as the node's logic drives them from
* the same rail.
Vvdd   vdd     0 {vdd}
Vbl    bitline 0 {vdd}
Vwake  wake    0 {vdd}
Vpre   mlpre_b 0 0
Vse    se      0 0
Vlow   low     0 0
Vvss   vss     0 0
Vperi  peri    0 {vdd}
Vret   ret     0 {vret}

* --- array: wl[15:0] s[15:0] match[15:0] bl[15:0] blb[15:0] se mlpre_b wake vdd vss ---------------
xdut low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ bitline bitline bitline bitline bitline bitline bitline bitline
+ se mlpre_b wake vdd vss bcam16x16

* --- the periphery alone, on its own supply ------------------------------------------------------
* A copy of the 16 senses and 16 drivers with the same inputs and no cells gives the periphery's
* part of the array's current.
xps0  pml0  mlpre_b wake pmatch0  peri vss ml_sense
xps1  pml1  mlpre_b wake pmatch1  peri vss ml_sense
xps2  pml2  mlpre_b wake pmatch2  peri vss ml_sense
xps3  pml3  mlpre_b wake pmatch3  peri vss ml_sense
xps4  pml4  mlpre_b wake pmatch4  peri vss ml_sense
xps5  pml5  mlpre_b wake pmatch5  peri vss ml_sense
xps6  pml6  mlpre_b wake pmatch6  peri vss ml_sense
xps7  pml7  mlpre_b wake pmatch7  peri vss ml_sense
xps8  pml8  mlpre_b wake pmatch8  peri vss ml_sense
xps9  pml9  mlpre_b wake pmatch9  peri vss ml_sense
xps10 pml10 mlpre_b wake pmatch10 peri vss ml_sense
xps11 pml11 mlpre_b wake pmatch11 peri vss ml_sense
xps12 pml12 mlpre_b wake pmatch12 peri vss ml_sense
xps13 pml13 mlpre_b wake pmatch13 peri vss ml_sense
xps14 pml14 mlpre_b wake pmatch14 peri vss ml_sense
xps15 pml15 mlpre_b wake pmatch15 peri vss ml_sense
xpsl0  psl0  pslb0  low se peri vss sl_driver
xpsl1  psl1  pslb1  low se peri vss sl_driver
xpsl2  psl2  pslb2  low se peri vss sl_driver
xpsl3  psl3  pslb3  low se peri vss sl_driver
xpsl4  psl4  pslb4  low se peri vss sl_driver
xpsl5  psl5  pslb5  low se peri vss sl_driver
xpsl6  psl6  pslb6  low se peri vss sl_driver
xpsl7  psl7  pslb7  low se peri vss sl_driver
xpsl8  psl8  pslb8  low se peri vss sl_driver
xpsl9  psl9  pslb9  low se peri vss sl_driver
xpsl10 psl10 pslb10 low se peri vss sl_driver
xpsl11 psl11 pslb11 low se peri vss sl_driver
xpsl12 psl12 pslb12 low se peri vss sl_driver
xpsl13 psl13 pslb13 low se peri vss sl_driver
xpsl14 psl14 pslb14 low se peri vss sl_driver
xpsl15 psl15 pslb15 low se peri vss sl_driver

* --- checkerboard: q = 1 where row + column is even ----------------------------------------------
* .op ignores .ic, so the data is set by .nodeset (tclsh bench/array_data.tcl .nodeset
* checkerboard); the control block counts the cells that did not hold it.
.nodeset v(xdut.xcol0.xr0.q)={vdd} v(xdut.xcol0.xr0.qb)=0 v(xdut.xcol0.xr1.q)=0 v(xdut.xcol0.xr1.qb)={vdd}
.nodeset v(xdut.xcol0.xr2.q)={vdd} v(xdut.xcol0.xr2.qb)=0 v(xdut.xcol0.xr3.q)=0 v(xdut.xcol0.xr3.qb)={vdd}
.nodeset v(xdut.xcol0.xr4.q)={vdd} v(xdut.xcol0.xr4.qb)=0 v(xdut.xcol0.xr5.q)=0 v(xdut.xcol0.xr5.qb)={vdd}
.nodeset v(xdut.xcol0.xr6.q)={vdd} v(xdut.xcol0.xr6.qb)=0 v(xdut.xcol0.xr7.q)=0 v(xdut.xcol0.xr7.qb)={vdd}
.nodeset v(xdut.xcol0.xr8.q)={vdd} v(xdut.xcol0.xr8.qb)=0 v(xdut.xcol0.xr9.q)=0 v(xdut.xcol0.xr9.qb)={vdd}
.nodeset v(xdut.xcol0.xr10.q)={vdd} v(xdut.xcol0.xr10.qb)=0 v(xdut.xcol0.xr11.q)=0 v(xdut.xcol0.xr11.qb)={vdd}
.nodeset v(xdut.xcol0.xr12.q)={vdd} v(xdut.xcol0.xr12.qb)=0 v(xdut.xcol0.xr13.q)=0 v(xdut.xcol0.xr13.qb)={vdd}
.nodeset v(xdut.xcol0.xr14.q)={vdd} v(xdut.xcol0.xr14.qb)=0 v(xdut.xcol0.xr15.q)=0 v(xdut.xcol0.xr15.qb)={vdd}
.nodeset v(xdut.xcol1.xr0.q)=0 v(xdut.xcol1.xr0.qb)={vdd} v(xdut.xcol1.xr1.q)={vdd} v(xdut.xcol1.xr1.qb)=0
.nodeset v(xdut.xcol1.xr2.q)=0 v(xdut.xcol1.xr2.qb)={vdd} v(xdut.xcol1.xr3.q)={vdd} v(xdut.xcol1.xr3.qb)=0
.nodeset v(xdut.xcol1.xr4.q)=0 v(xdut.xcol1.xr4.qb)={vdd} v(xdut.xcol1.xr5.q)={vdd} v(xdut.xcol1.xr5.qb)=0
.nodeset v(xdut.xcol1.xr6.q)=0 v(xdut.xcol1.xr6.qb)={vdd} v(xdut.xcol1.xr7.q)={vdd} v(xdut.xcol1.xr7.qb)=0
.nodeset v(xdut.xcol1.xr8.q)=0 v(xdut.xcol1.xr8.qb)={vdd} v(xdut.xcol1.xr9.q)={vdd} v(xdut.xcol1.xr9.qb)=0
.nodeset v(xdut.xcol1.xr10.q)=0 v(xdut.xcol1.xr10.qb)={vdd} v(xdut.xcol1.xr11.q)={vdd} v(xdut.xcol1.xr11.qb)=0
.nodeset v(xdut.xcol1.xr12.q)=0 v(xdut.xcol1.xr12.qb)={vdd} v(xdut.xcol1.xr13.q)={vdd} v(xdut.xcol1.xr13.qb)=0
.nodeset v(xdut.xcol1.xr14.q)=0 v(xdut.xcol1.xr14.qb)={vdd} v(xdut.xcol1.xr15.q)={vdd} v(xdut.xcol1.xr15.qb)=0
.nodeset v(xdut.xcol2.xr0.q)={vdd} v(xdut.xcol2.xr0.qb)=0 v(xdut.xcol2.xr1.q)=0 v(xdut.xcol2.xr1.qb)={vdd}
.nodeset v(xdut.xcol2.xr2.q)={vdd} v(xdut.xcol2.xr2.qb)=0 v(xdut.xcol2.xr3.q)=0 v(xdut.xcol2.xr3.qb)={vdd}
.nodeset v(xdut.xcol2.xr4.q)={vdd} v(xdut.xcol2.xr4.qb)=0 v(xdut.xcol2.xr5.q)=0 v(xdut.xcol2.xr5.qb)={vdd}
.nodeset v(xdut.xcol2.xr6.q)={vdd} v(xdut.xcol2.xr6.qb)=0 v(xdut.xcol2.xr7.q)=0 v(xdut.xcol2.xr7.qb)={vdd}
.nodeset v(xdut.xcol2.xr8.q)={vdd} v(xdut.xcol2.xr8.qb)=0 v(xdut.xcol2.xr9.q)=0 v(xdut.xcol2.xr9.qb)={vdd}
.nodeset v(xdut.xcol2.xr10.q)={vdd} v(xdut.xcol2.xr10.qb)=0 v(xdut.xcol2.xr11.q)=0 v(xdut.xcol2.xr11.qb)={vdd}
.nodeset v(xdut.xcol2.xr12.q)={vdd} v(xdut.xcol2.xr12.qb)=0 v(xdut.xcol2.xr13.q)=0 v(xdut.xcol2.xr13.qb)={vdd}
.nodeset v(xdut.xcol2.xr14.q)={vdd} v(xdut.xcol2.xr14.qb)=0 v(xdut.xcol2.xr15.q)=0 v(xdut.xcol2.xr15.qb)={vdd}
.nodeset v(xdut.xcol3.xr0.q)=0 v(xdut.xcol3.xr0.qb)={vdd} v(xdut.xcol3.xr1.q)={vdd} v(xdut.xcol3.xr1.qb)=0
.nodeset v(xdut.xcol3.xr2.q)=0 v(xdut.xcol3.xr2.qb)={vdd} v(xdut.xcol3.xr3.q)={vdd} v(xdut.xcol3.xr3.qb)=0
.nodeset v(xdut.xcol3.xr4.q)=0 v(xdut.xcol3.xr4.qb)={vdd} v(xdut.xcol3.xr5.q)={vdd} v(xdut.xcol3.xr5.qb)=0
.nodeset v(xdut.xcol3.xr6.q)=0 v(xdut.xcol3.xr6.qb)={vdd} v(xdut.xcol3.xr7.q)={vdd} v(xdut.xcol3.xr7.qb)=0
.nodeset v(xdut.xcol3.xr8.q)=0 v(xdut.xcol3.xr8.qb)={vdd} v(xdut.xcol3.xr9.q)={vdd} v(xdut.xcol3.xr9.qb)=0
.nodeset v(xdut.xcol3.xr10.q)=0 v(xdut.xcol3.xr10.qb)={vdd} v(xdut.xcol3.xr11.q)={vdd} v(xdut.xcol3.xr11.qb)=0
.nodeset v(xdut.xcol3.xr12.q)=0 v(xdut.xcol3.xr12.qb)={vdd} v(xdut.xcol3.xr13.q)={vdd} v(xdut.xcol3.xr13.qb)=0
.nodeset v(xdut.xcol3.xr14.q)=0 v(xdut.xcol3.xr14.qb)={vdd} v(xdut.xcol3.xr15.q)={vdd} v(xdut.xcol3.xr15.qb)=0
.nodeset v(xdut.xcol4.xr0.q)={vdd} v(xdut.xcol4.xr0.qb)=0 v(xdut.xcol4.xr1.q)=0 v(xdut.xcol4.xr1.qb)={vdd}
.nodeset v(xdut.xcol4.xr2.q)={vdd} v(xdut.xcol4.xr2.qb)=0 v(xdut.xcol4.xr3.q)=0 v(xdut.xcol4.xr3.qb)={vdd}
.nodeset v(xdut.xcol4.xr4.q)={vdd} v(xdut.xcol4.xr4.qb)=0 v(xdut.xcol4.xr5.q)=0 v(xdut.xcol4.xr5.qb)={vdd}
.nodeset v(xdut.xcol4.xr6.q)={vdd} v(xdut.xcol4.xr6.qb)=0 v(xdut.xcol4.xr7.q)=0 v(xdut.xcol4.xr7.qb)={vdd}
.nodeset v(xdut.xcol4.xr8.q)={vdd} v(xdut.xcol4.xr8.qb)=0 v(xdut.xcol4.xr9.q)=0 v(xdut.xcol4.xr9.qb)={vdd}
.nodeset v(xdut.xcol4.xr10.q)={vdd} v(xdut.xcol4.xr10.qb)=0 v(xdut.xcol4.xr11.q)=0 v(xdut.xcol4.xr11.qb)={vdd}
.nodeset v(xdut.xcol4.xr12.q)={vdd} v(xdut.xcol4.xr12.qb)=0 v(xdut.xcol4.xr13.q)=0 v(xdut.xcol4.xr13.qb)={vdd}
.nodeset v(xdut.xcol4.xr14.q)={vdd} v(xdut.xcol4.xr14.qb)=0 v(xdut.xcol4.xr15.q)=0 v(xdut.xcol4.xr15.qb)={vdd}
.nodeset v(xdut.xcol5.xr0.q)=0 v(xdut.xcol5.xr0.qb)={vdd} v(xdut.xcol5.xr1.q)={vdd} v(xdut.xcol5.xr1.qb)=0
.nodeset v(xdut.xcol5.xr2.q)=0 v(xdut.xcol5.xr2.qb)={vdd} v(xdut.xcol5.xr3.q)={vdd} v(xdut.xcol5.xr3.qb)=0
.nodeset v(xdut.xcol5.xr4.q)=0 v(xdut.xcol5.xr4.qb)={vdd} v(xdut.xcol5.xr5.q)={vdd} v(xdut.xcol5.xr5.qb)=0
.nodeset v(xdut.xcol5.xr6.q)=0 v(xdut.xcol5.xr6.qb)={vdd} v(xdut.xcol5.xr7.q)={vdd} v(xdut.xcol5.xr7.qb)=0
.nodeset v(xdut.xcol5.xr8.q)=0 v(xdut.xcol5.xr8.qb)={vdd} v(xdut.xcol5.xr9.q)={vdd} v(xdut.xcol5.xr9.qb)=0
.nodeset v(xdut.xcol5.xr10.q)=0 v(xdut.xcol5.xr10.qb)={vdd} v(xdut.xcol5.xr11.q)={vdd} v(xdut.xcol5.xr11.qb)=0
.nodeset v(xdut.xcol5.xr12.q)=0 v(xdut.xcol5.xr12.qb)={vdd} v(xdut.xcol5.xr13.q)={vdd} v(xdut.xcol5.xr13.qb)=0
.nodeset v(xdut.xcol5.xr14.q)=0 v(xdut.xcol5.xr14.qb)={vdd} v(xdut.xcol5.xr15.q)={vdd} v(xdut.xcol5.xr15.qb)=0
.nodeset v(xdut.xcol6.xr0.q)={vdd} v(xdut.xcol6.xr0.qb)=0 v(xdut.xcol6.xr1.q)=0 v(xdut.xcol6.xr1.qb)={vdd}
.nodeset v(xdut.xcol6.xr2.q)={vdd} v(xdut.xcol6.xr2.qb)=0 v(xdut.xcol6.xr3.q)=0 v(xdut.xcol6.xr3.qb)={vdd}
.nodeset v(xdut.xcol6.xr4.q)={vdd} v(xdut.xcol6.xr4.qb)=0 v(xdut.xcol6.xr5.q)=0 v(xdut.xcol6.xr5.qb)={vdd}
.nodeset v(xdut.xcol6.xr6.q)={vdd} v(xdut.xcol6.xr6.qb)=0 v(xdut.xcol6.xr7.q)=0 v(xdut.xcol6.xr7.qb)={vdd}
.nodeset v(xdut.xcol6.xr8.q)={vdd} v(xdut.xcol6.xr8.qb)=0 v(xdut.xcol6.xr9.q)=0 v(xdut.xcol6.xr9.qb)={vdd}
.nodeset v(xdut.xcol6.xr10.q)={vdd} v(xdut.xcol6.xr10.qb)=0 v(xdut.xcol6.xr11.q)=0 v(xdut.xcol6.xr11.qb)={vdd}
.nodeset v(xdut.xcol6.xr12.q)={vdd} v(xdut.xcol6.xr12.qb)=0 v(xdut.xcol6.xr13.q)=0 v(xdut.xcol6.xr13.qb)={vdd}
.nodeset v(xdut.xcol6.xr14.q)={vdd} v(xdut.xcol6.xr14.qb)=0 v(xdut.xcol6.xr15.q)=0 v(xdut.xcol6.xr15.qb)={vdd}
.nodeset v(xdut.xcol7.xr0.q)=0 v(xdut.xcol7.xr0.qb)={vdd} v(xdut.xcol7.xr1.q)={vdd} v(xdut.xcol7.xr1.qb)=0
.nodeset v(xdut.xcol7.xr2.q)=0 v(xdut.xcol7.xr2.qb)={vdd} v(xdut.xcol7.xr3.q)={vdd} v(xdut.xcol7.xr3.qb)=0
.nodeset v(xdut.xcol7.xr4.q)=0 v(xdut.xcol7.xr4.qb)={vdd} v(xdut.xcol7.xr5.q)={vdd} v(xdut.xcol7.xr5.qb)=0
.nodeset v(xdut.xcol7.xr6.q)=0 v(xdut.xcol7.xr6.qb)={vdd} v(xdut.xcol7.xr7.q)={vdd} v(xdut.xcol7.xr7.qb)=0
.nodeset v(xdut.xcol7.xr8.q)=0 v(xdut.xcol7.xr8.qb)={vdd} v(xdut.xcol7.xr9.q)={vdd} v(xdut.xcol7.xr9.qb)=0
.nodeset v(xdut.xcol7.xr10.q)=0 v(xdut.xcol7.xr10.qb)={vdd} v(xdut.xcol7.xr11.q)={vdd} v(xdut.xcol7.xr11.qb)=0
.nodeset v(xdut.xcol7.xr12.q)=0 v(xdut.xcol7.xr12.qb)={vdd} v(xdut.xcol7.xr13.q)={vdd} v(xdut.xcol7.xr13.qb)=0
.nodeset v(xdut.xcol7.xr14.q)=0 v(xdut.xcol7.xr14.qb)={vdd} v(xdut.xcol7.xr15.q)={vdd} v(xdut.xcol7.xr15.qb)=0
.nodeset v(xdut.xcol8.xr0.q)={vdd} v(xdut.xcol8.xr0.qb)=0 v(xdut.xcol8.xr1.q)=0 v(xdut.xcol8.xr1.qb)={vdd}
.nodeset v(xdut.xcol8.xr2.q)={vdd} v(xdut.xcol8.xr2.qb)=0 v(xdut.xcol8.xr3.q)=0 v(xdut.xcol8.xr3.qb)={vdd}
.nodeset v(xdut.xcol8.xr4.q)={vdd} v(xdut.xcol8.xr4.qb)=0 v(xdut.xcol8.xr5.q)=0 v(xdut.xcol8.xr5.qb)={vdd}
.nodeset v(xdut.xcol8.xr6.q)={vdd} v(xdut.xcol8.xr6.qb)=0 v(xdut.xcol8.xr7.q)=0 v(xdut.xcol8.xr7.qb)={vdd}
.nodeset v(xdut.xcol8.xr8.q)={vdd} v(xdut.xcol8.xr8.qb)=0 v(xdut.xcol8.xr9.q)=0 v(xdut.xcol8.xr9.qb)={vdd}
.nodeset v(xdut.xcol8.xr10.q)={vdd} v(xdut.xcol8.xr10.qb)=0 v(xdut.xcol8.xr11.q)=0 v(xdut.xcol8.xr11.qb)={vdd}
.nodeset v(xdut.xcol8.xr12.q)={vdd} v(xdut.xcol8.xr12.qb)=0 v(xdut.xcol8.xr13.q)=0 v(xdut.xcol8.xr13.qb)={vdd}
.nodeset v(xdut.xcol8.xr14.q)={vdd} v(xdut.xcol8.xr14.qb)=0 v(xdut.xcol8.xr15.q)=0 v(xdut.xcol8.xr15.qb)={vdd}
.nodeset v(xdut.xcol9.xr0.q)=0 v(xdut.xcol9.xr0.qb)={vdd} v(xdut.xcol9.xr1.q)={vdd} v(xdut.xcol9.xr1.qb)=0
.nodeset v(xdut.xcol9.xr2.q)=0 v(xdut.xcol9.xr2.qb)={vdd} v(xdut.xcol9.xr3.q)={vdd} v(xdut.xcol9.xr3.qb)=0
.nodeset v(xdut.xcol9.xr4.q)=0 v(xdut.xcol9.xr4.qb)={vdd} v(xdut.xcol9.xr5.q)={vdd} v(xdut.xcol9.xr5.qb)=0
.nodeset v(xdut.xcol9.xr6.q)=0 v(xdut.xcol9.xr6.qb)={vdd} v(xdut.xcol9.xr7.q)={vdd} v(xdut.xcol9.xr7.qb)=0
.nodeset v(xdut.xcol9.xr8.q)=0 v(xdut.xcol9.xr8.qb)={vdd} v(xdut.xcol9.xr9.q)={vdd} v(xdut.xcol9.xr9.qb)=0
.nodeset v(xdut.xcol9.xr10.q)=0 v(xdut.xcol9.xr10.qb)={vdd} v(xdut.xcol9.xr11.q)={vdd} v(xdut.xcol9.xr11.qb)=0
.nodeset v(xdut.xcol9.xr12.q)=0 v(xdut.xcol9.xr12.qb)={vdd} v(xdut.xcol9.xr13.q)={vdd} v(xdut.xcol9.xr13.qb)=0
.nodeset v(xdut.xcol9.xr14.q)=0 v(xdut.xcol9.xr14.qb)={vdd} v(xdut.xcol9.xr15.q)={vdd} v(xdut.xcol9.xr15.qb)=0
.nodeset v(xdut.xcol10.xr0.q)={vdd} v(xdut.xcol10.xr0.qb)=0 v(xdut.xcol10.xr1.q)=0 v(xdut.xcol10.xr1.qb)={vdd}
.nodeset v(xdut.xcol10.xr2.q)={vdd} v(xdut.xcol10.xr2.qb)=0 v(xdut.xcol10.xr3.q)=0 v(xdut.xcol10.xr3.qb)={vdd}
.nodeset v(xdut.xcol10.xr4.q)={vdd} v(xdut.xcol10.xr4.qb)=0 v(xdut.xcol10.xr5.q)=0 v(xdut.xcol10.xr5.qb)={vdd}
.nodeset v(xdut.xcol10.xr6.q)={vdd} v(xdut.xcol10.xr6.qb)=0 v(xdut.xcol10.xr7.q)=0 v(xdut.xcol10.xr7.qb)={vdd}
.nodeset v(xdut.xcol10.xr8.q)={vdd} v(xdut.xcol10.xr8.qb)=0 v(xdut.xcol10.xr9.q)=0 v(xdut.xcol10.xr9.qb)={vdd}
.nodeset v(xdut.xcol10.xr10.q)={vdd} v(xdut.xcol10.xr10.qb)=0 v(xdut.xcol10.xr11.q)=0 v(xdut.xcol10.xr11.qb)={vdd}
.nodeset v(xdut.xcol10.xr12.q)={vdd} v(xdut.xcol10.xr12.qb)=0 v(xdut.xcol10.xr13.q)=0 v(xdut.xcol10.xr13.qb)={vdd}
.nodeset v(xdut.xcol10.xr14.q)={vdd} v(xdut.xcol10.xr14.qb)=0 v(xdut.xcol10.xr15.q)=0 v(xdut.xcol10.xr15.qb)={vdd}
.nodeset v(xdut.xcol11.xr0.q)=0 v(xdut.xcol11.xr0.qb)={vdd} v(xdut.xcol11.xr1.q)={vdd} v(xdut.xcol11.xr1.qb)=0
.nodeset v(xdut.xcol11.xr2.q)=0 v(xdut.xcol11.xr2.qb)={vdd} v(xdut.xcol11.xr3.q)={vdd} v(xdut.xcol11.xr3.qb)=0
.nodeset v(xdut.xcol11.xr4.q)=0 v(xdut.xcol11.xr4.qb)={vdd} v(xdut.xcol11.xr5.q)={vdd} v(xdut.xcol11.xr5.qb)=0
.nodeset v(xdut.xcol11.xr6.q)=0 v(xdut.xcol11.xr6.qb)={vdd} v(xdut.xcol11.xr7.q)={vdd} v(xdut.xcol11.xr7.qb)=0
.nodeset v(xdut.xcol11.xr8.q)=0 v(xdut.xcol11.xr8.qb)={vdd} v(xdut.xcol11.xr9.q)={vdd} v(xdut.xcol11.xr9.qb)=0
.nodeset v(xdut.xcol11.xr10.q)=0 v(xdut.xcol11.xr10.qb)={vdd} v(xdut.xcol11.xr11.q)={vdd} v(xdut.xcol11.xr11.qb)=0
.nodeset v(xdut.xcol11.xr12.q)=0 v(xdut.xcol11.xr12.qb)={vdd} v(xdut.xcol11.xr13.q)={vdd} v(xdut.xcol11.xr13.qb)=0
.nodeset v(xdut.xcol11.xr14.q)=0 v(xdut.xcol11.xr14.qb)={vdd} v(xdut.xcol11.xr15.q)={vdd} v(xdut.xcol11.xr15.qb)=0
.nodeset v(xdut.xcol12.xr0.q)={vdd} v(xdut.xcol12.xr0.qb)=0 v(xdut.xcol12.xr1.q)=0 v(xdut.xcol12.xr1.qb)={vdd}
.nodeset v(xdut.xcol12.xr2.q)={vdd} v(xdut.xcol12.xr2.qb)=0 v(xdut.xcol12.xr3.q)=0 v(xdut.xcol12.xr3.qb)={vdd}
.nodeset v(xdut.xcol12.xr4.q)={vdd} v(xdut.xcol12.xr4.qb)=0 v(xdut.xcol12.xr5.q)=0 v(xdut.xcol12.xr5.qb)={vdd}
.nodeset v(xdut.xcol12.xr6.q)={vdd} v(xdut.xcol12.xr6.qb)=0 v(xdut.xcol12.xr7.q)=0 v(xdut.xcol12.xr7.qb)={vdd}
.nodeset v(xdut.xcol12.xr8.q)={vdd} v(xdut.xcol12.xr8.qb)=0 v(xdut.xcol12.xr9.q)=0 v(xdut.xcol12.xr9.qb)={vdd}
.nodeset v(xdut.xcol12.xr10.q)={vdd} v(xdut.xcol12.xr10.qb)=0 v(xdut.xcol12.xr11.q)=0 v(xdut.xcol12.xr11.qb)={vdd}
.nodeset v(xdut.xcol12.xr12.q)={vdd} v(xdut.xcol12.xr12.qb)=0 v(xdut.xcol12.xr13.q)=0 v(xdut.xcol12.xr13.qb)={vdd}
.nodeset v(xdut.xcol12.xr14.q)={vdd} v(xdut.xcol12.xr14.qb)=0 v(xdut.xcol12.xr15.q)=0 v(xdut.xcol12.xr15.qb)={vdd}
.nodeset v(xdut.xcol13.xr0.q)=0 v(xdut.xcol13.xr0.qb)={vdd} v(xdut.xcol13.xr1.q)={vdd} v(xdut.xcol13.xr1.qb)=0
.nodeset v(xdut.xcol13.xr2.q)=0 v(xdut.xcol13.xr2.qb)={vdd} v(xdut.xcol13.xr3.q)={vdd} v(xdut.xcol13.xr3.qb)=0
.nodeset v(xdut.xcol13.xr4.q)=0 v(xdut.xcol13.xr4.qb)={vdd} v(xdut.xcol13.xr5.q)={vdd} v(xdut.xcol13.xr5.qb)=0
.nodeset v(xdut.xcol13.xr6.q)=0 v(xdut.xcol13.xr6.qb)={vdd} v(xdut.xcol13.xr7.q)={vdd} v(xdut.xcol13.xr7.qb)=0
.nodeset v(xdut.xcol13.xr8.q)=0 v(xdut.xcol13.xr8.qb)={vdd} v(xdut.xcol13.xr9.q)={vdd} v(xdut.xcol13.xr9.qb)=0
.nodeset v(xdut.xcol13.xr10.q)=0 v(xdut.xcol13.xr10.qb)={vdd} v(xdut.xcol13.xr11.q)={vdd} v(xdut.xcol13.xr11.qb)=0
.nodeset v(xdut.xcol13.xr12.q)=0 v(xdut.xcol13.xr12.qb)={vdd} v(xdut.xcol13.xr13.q)={vdd} v(xdut.xcol13.xr13.qb)=0
.nodeset v(xdut.xcol13.xr14.q)=0 v(xdut.xcol13.xr14.qb)={vdd} v(xdut.xcol13.xr15.q)={vdd} v(xdut.xcol13.xr15.qb)=0
.nodeset v(xdut.xcol14.xr0.q)={vdd} v(xdut.xcol14.xr0.qb)=0 v(xdut.xcol14.xr1.q)=0 v(xdut.xcol14.xr1.qb)={vdd}
.nodeset v(xdut.xcol14.xr2.q)={vdd} v(xdut.xcol14.xr2.qb)=0 v(xdut.xcol14.xr3.q)=0 v(xdut.xcol14.xr3.qb)={vdd}
.nodeset v(xdut.xcol14.xr4.q)={vdd} v(xdut.xcol14.xr4.qb)=0 v(xdut.xcol14.xr5.q)=0 v(xdut.xcol14.xr5.qb)={vdd}
.nodeset v(xdut.xcol14.xr6.q)={vdd} v(xdut.xcol14.xr6.qb)=0 v(xdut.xcol14.xr7.q)=0 v(xdut.xcol14.xr7.qb)={vdd}
.nodeset v(xdut.xcol14.xr8.q)={vdd} v(xdut.xcol14.xr8.qb)=0 v(xdut.xcol14.xr9.q)=0 v(xdut.xcol14.xr9.qb)={vdd}
.nodeset v(xdut.xcol14.xr10.q)={vdd} v(xdut.xcol14.xr10.qb)=0 v(xdut.xcol14.xr11.q)=0 v(xdut.xcol14.xr11.qb)={vdd}
.nodeset v(xdut.xcol14.xr12.q)={vdd} v(xdut.xcol14.xr12.qb)=0 v(xdut.xcol14.xr13.q)=0 v(xdut.xcol14.xr13.qb)={vdd}
.nodeset v(xdut.xcol14.xr14.q)={vdd} v(xdut.xcol14.xr14.qb)=0 v(xdut.xcol14.xr15.q)=0 v(xdut.xcol14.xr15.qb)={vdd}
.nodeset v(xdut.xcol15.xr0.q)=0 v(xdut.xcol15.xr0.qb)={vdd} v(xdut.xcol15.xr1.q)={vdd} v(xdut.xcol15.xr1.qb)=0
.nodeset v(xdut.xcol15.xr2.q)=0 v(xdut.xcol15.xr2.qb)={vdd} v(xdut.xcol15.xr3.q)={vdd} v(xdut.xcol15.xr3.qb)=0
.nodeset v(xdut.xcol15.xr4.q)=0 v(xdut.xcol15.xr4.qb)={vdd} v(xdut.xcol15.xr5.q)={vdd} v(xdut.xcol15.xr5.qb)=0
.nodeset v(xdut.xcol15.xr6.q)=0 v(xdut.xcol15.xr6.qb)={vdd} v(xdut.xcol15.xr7.q)={vdd} v(xdut.xcol15.xr7.qb)=0
.nodeset v(xdut.xcol15.xr8.q)=0 v(xdut.xcol15.xr8.qb)={vdd} v(xdut.xcol15.xr9.q)={vdd} v(xdut.xcol15.xr9.qb)=0
.nodeset v(xdut.xcol15.xr10.q)=0 v(xdut.xcol15.xr10.qb)={vdd} v(xdut.xcol15.xr11.q)={vdd} v(xdut.xcol15.xr11.qb)=0
.nodeset v(xdut.xcol15.xr12.q)=0 v(xdut.xcol15.xr12.qb)={vdd} v(xdut.xcol15.xr13.q)={vdd} v(xdut.xcol15.xr13.qb)=0
.nodeset v(xdut.xcol15.xr14.q)=0 v(xdut.xcol15.xr14.qb)={vdd} v(xdut.xcol15.xr15.q)={vdd} v(xdut.xcol15.xr15.qb)=0

* --- operating points, checks and figures --------------------------------------------------------
* Point 0 is standby, point 1 idle. lost_bits counts the cells that do not hold their sign with 90%
* of the point's supply; floating_ml the ml nets, the senses' inputs, more than 10% of the supply
* from both rails; both over the two points.
.control
* Each op starts a plot of its own, where the vectors of the one before are not seen, so the
* figures of each point are kept in shell variables.
let vdd_v  = @vvdd[dc]
let vret_v = @vret[dc]
set vdd_v  = "$&vdd_v"
set vret_v = "$&vret_v"
define delivered(x) (abs(x) - x) / 2
foreach point 0 1
  let k      = $point
  let supply = $vret_v + k * ($vdd_v - $vret_v)
  let pre    = (1 - k) * $vret_v
  let wake_v = k * $vdd_v
  alter vvdd   dc = $&supply
  alter vbl    dc = $&supply
  alter vperi  dc = $&supply
  alter vwake  dc = $&wake_v
  alter vpre   dc = $&pre
  op

  * held swing of each cell, k = 16 * column + row
  * Keep these names written out: signoff maps them to the extracted nets, and cannot map a name
  * built in a loop.
  let held = vector(256)
  let held[0] = v(xdut.xcol0.xr0.q) - v(xdut.xcol0.xr0.qb)
  let held[1] = v(xdut.xcol0.xr1.qb) - v(xdut.xcol0.xr1.q)
  let held[2] = v(xdut.xcol0.xr2.q) - v(xdut.xcol0.xr2.qb)
  let held[3] = v(xdut.xcol0.xr3.qb) - v(xdut.xcol0.xr3.q)
  let held[4] = v(xdut.xcol0.xr4.q) - v(xdut.xcol0.xr4.qb)
  let held[5] = v(xdut.xcol0.xr5.qb) - v(xdut.xcol0.xr5.q)
  let held[6] = v(xdut.xcol0.xr6.q) - v(xdut.xcol0.xr6.qb)
  let held[7] = v(xdut.xcol0.xr7.qb) - v(xdut.xcol0.xr7.q)
  let held[8] = v(xdut.xcol0.xr8.q) - v(xdut.xcol0.xr8.qb)
  let held[9] = v(xdut.xcol0.xr9.qb) - v(xdut.xcol0.xr9.q)
  let held[10] = v(xdut.xcol0.xr10.q) - v(xdut.xcol0.xr10.qb)
  let held[11] = v(xdut.xcol0.xr11.qb) - v(xdut.xcol0.xr11.q)
  let held[12] = v(xdut.xcol0.xr12.q) - v(xdut.xcol0.xr12.qb)
  let held[13] = v(xdut.xcol0.xr13.qb) - v(xdut.xcol0.xr13.q)
  let held[14] = v(xdut.xcol0.xr14.q) - v(xdut.xcol0.xr14.qb)
  let held[15] = v(xdut.xcol0.xr15.qb) - v(xdut.xcol0.xr15.q)
  let held[16] = v(xdut.xcol1.xr0.qb) - v(xdut.xcol1.xr0.q)
  let held[17] = v(xdut.xcol1.xr1.q) - v(xdut.xcol1.xr1.qb)
  let held[18] = v(xdut.xcol1.xr2.qb) - v(xdut.xcol1.xr2.q)
  let held[19] = v(xdut.xcol1.xr3.q) - v(xdut.xcol1.xr3.qb)
  let held[20] = v(xdut.xcol1.xr4.qb) - v(xdut.xcol1.xr4.q)
  let held[21] = v(xdut.xcol1.xr5.q) - v(xdut.xcol1.xr5.qb)
  let held[22] = v(xdut.xcol1.xr6.qb) - v(xdut.xcol1.xr6.q)
  let held[23] = v(xdut.xcol1.xr7.q) - v(xdut.xcol1.xr7.qb)
  let held[24] = v(xdut.xcol1.xr8.qb) - v(xdut.xcol1.xr8.q)
  let held[25] = v(xdut.xcol1.xr9.q) - v(xdut.xcol1.xr9.qb)
  let held[26] = v(xdut.xcol1.xr10.qb) - v(xdut.xcol1.xr10.q)
  let held[27] = v(xdut.xcol1.xr11.q) - v(xdut.xcol1.xr11.qb)
  let held[28] = v(xdut.xcol1.xr12.qb) - v(xdut.xcol1.xr12.q)
  let held[29] = v(xdut.xcol1.xr13.q) - v(xdut.xcol1.xr13.qb)
  let held[30] = v(xdut.xcol1.xr14.qb) - v(xdut.xcol1.xr14.q)
  let held[31] = v(xdut.xcol1.xr15.q) - v(xdut.xcol1.xr15.qb)
  let held[32] = v(xdut.xcol2.xr0.q) - v(xdut.xcol2.xr0.qb)
  let held[33] = v(xdut.xcol2.xr1.qb) - v(xdut.xcol2.xr1.q)
  let held[34] = v(xdut.xcol2.xr2.q) - v(xdut.xcol2.xr2.qb)
  let held[35] = v(xdut.xcol2.xr3.qb) - v(xdut.xcol2.xr3.q)
  let held[36] = v(xdut.xcol2.xr4.q) - v(xdut.xcol2.xr4.qb)
  let held[37] = v(xdut.xcol2.xr5.qb) - v(xdut.xcol2.xr5.q)
  let held[38] = v(xdut.xcol2.xr6.q) - v(xdut.xcol2.xr6.qb)
  let held[39] = v(xdut.xcol2.xr7.qb) - v(xdut.xcol2.xr7.q)
  let held[40] = v(xdut.xcol2.xr8.q) - v(xdut.xcol2.xr8.qb)
  let held[41] = v(xdut.xcol2.xr9.qb) - v(xdut.xcol2.xr9.q)
  let held[42] = v(xdut.xcol2.xr10.q) - v(xdut.xcol2.xr10.qb)
  let held[43] = v(xdut.xcol2.xr11.qb) - v(xdut.xcol2.xr11.q)
  let held[44] = v(xdut.xcol2.xr12.q) - v(xdut.xcol2.xr12.qb)
  let held[45] = v(xdut.xcol2.xr13.qb) - v(xdut.xcol2.xr13.q)
  let held[46] = v(xdut.xcol2.xr14.q) - v(xdut.xcol2.xr14.qb)
  let held[47] = v(xdut.xcol2.xr15.qb) - v(xdut.xcol2.xr15.q)
  let held[48] = v(xdut.xcol3.xr0.qb) - v(xdut.xcol3.xr0.q)
  let held[49] = v(xdut.xcol3.xr1.q) - v(xdut.xcol3.xr1.qb)
  let held[50] = v(xdut.xcol3.xr2.qb) - v(xdut.xcol3.xr2.q)
  let held[51] = v(xdut.xcol3.xr3.q) - v(xdut.xcol3.xr3.qb)
  let held[52] = v(xdut.xcol3.xr4.qb) - v(xdut.xcol3.xr4.q)
  let held[53] = v(xdut.xcol3.xr5.q) - v(xdut.xcol3.xr5.qb)
  let held[54] = v(xdut.xcol3.xr6.qb) - v(xdut.xcol3.xr6.q)
  let held[55] = v(xdut.xcol3.xr7.q) - v(xdut.xcol3.xr7.qb)
  let held[56] = v(xdut.xcol3.xr8.qb) - v(xdut.xcol3.xr8.q)
  let held[57] = v(xdut.xcol3.xr9.q) - v(xdut.xcol3.xr9.qb)
  let held[58] = v(xdut.xcol3.xr10.qb) - v(xdut.xcol3.xr10.q)
  let held[59] = v(xdut.xcol3.xr11.q) - v(xdut.xcol3.xr11.qb)
  let held[60] = v(xdut.xcol3.xr12.qb) - v(xdut.xcol3.xr12.q)
  let held[61] = v(xdut.xcol3.xr13.q) - v(xdut.xcol3.xr13.qb)
  let held[62] = v(xdut.xcol3.xr14.qb) - v(xdut.xcol3.xr14.q)
  let held[63] = v(xdut.xcol3.xr15.q) - v(xdut.xcol3.xr15.qb)
  let held[64] = v(xdut.xcol4.xr0.q) - v(xdut.xcol4.xr0.qb)
  let held[65] = v(xdut.xcol4.xr1.qb) - v(xdut.xcol4.xr1.q)
  let held[66] = v(xdut.xcol4.xr2.q) - v(xdut.xcol4.xr2.qb)
  let held[67] = v(xdut.xcol4.xr3.qb) - v(xdut.xcol4.xr3.q)
  let held[68] = v(xdut.xcol4.xr4.q) - v(xdut.xcol4.xr4.qb)
  let held[69] = v(xdut.xcol4.xr5.qb) - v(xdut.xcol4.xr5.q)
  let held[70] = v(xdut.xcol4.xr6.q) - v(xdut.xcol4.xr6.qb)
  let held[71] = v(xdut.xcol4.xr7.qb) - v(xdut.xcol4.xr7.q)
  let held[72] = v(xdut.xcol4.xr8.q) - v(xdut.xcol4.xr8.qb)
  let held[73] = v(xdut.xcol4.xr9.qb) - v(xdut.xcol4.xr9.q)
  let held[74] = v(xdut.xcol4.xr10.q) - v(xdut.xcol4.xr10.qb)
  let held[75] = v(xdut.xcol4.xr11.qb) - v(xdut.xcol4.xr11.q)
  let held[76] = v(xdut.xcol4.xr12.q) - v(xdut.xcol4.xr12.qb)
  let held[77] = v(xdut.xcol4.xr13.qb) - v(xdut.xcol4.xr13.q)
  let held[78] = v(xdut.xcol4.xr14.q) - v(xdut.xcol4.xr14.qb)
  let held[79] = v(xdut.xcol4.xr15.qb) - v(xdut.xcol4.xr15.q)
  let held[80] = v(xdut.xcol5.xr0.qb) - v(xdut.xcol5.xr0.q)
  let held[81] = v(xdut.xcol5.xr1.q) - v(xdut.xcol5.xr1.qb)
  let held[82] = v(xdut.xcol5.xr2.qb) - v(xdut.xcol5.xr2.q)
  let held[83] = v(xdut.xcol5.xr3.q) - v(xdut.xcol5.xr3.qb)
  let held[84] = v(xdut.xcol5.xr4.qb) - v(xdut.xcol5.xr4.q)
  let held[85] = v(xdut.xcol5.xr5.q) - v(xdut.xcol5.xr5.qb)
  let held[86] = v(xdut.xcol5.xr6.qb) - v(xdut.xcol5.xr6.q)
  let held[87] = v(xdut.xcol5.xr7.q) - v(xdut.xcol5.xr7.qb)
  let held[88] = v(xdut.xcol5.xr8.qb) - v(xdut.xcol5.xr8.q)
  let held[89] = v(xdut.xcol5.xr9.q) - v(xdut.xcol5.xr9.qb)
  let held[90] = v(xdut.xcol5.xr10.qb) - v(xdut.xcol5.xr10.q)
  let held[91] = v(xdut.xcol5.xr11.q) - v(xdut.xcol5.xr11.qb)
  let held[92] = v(xdut.xcol5.xr12.qb) - v(xdut.xcol5.xr12.q)
  let held[93] = v(xdut.xcol5.xr13.q) - v(xdut.xcol5.xr13.qb)
  let held[94] = v(xdut.xcol5.xr14.qb) - v(xdut.xcol5.xr14.q)
  let held[95] = v(xdut.xcol5.xr15.q) - v(xdut.xcol5.xr15.qb)
  let held[96] = v(xdut.xcol6.xr0.q) - v(xdut.xcol6.xr0.qb)
  let held[97] = v(xdut.xcol6.xr1.qb) - v(xdut.xcol6.xr1.q)
  let held[98] = v(xdut.xcol6.xr2.q) - v(xdut.xcol6.xr2.qb)
  let held[99] = v(xdut.xcol6.xr3.qb) - v(xdut.xcol6.xr3.q)
  let held[100] = v(xdut.xcol6.xr4.q) - v(xdut.xcol6.xr4.qb)
  let held[101] = v(xdut.xcol6.xr5.qb) - v(xdut.xcol6.xr5.q)
  let held[102] = v(xdut.xcol6.xr6.q) - v(xdut.xcol6.xr6.qb)
  let held[103] = v(xdut.xcol6.xr7.qb) - v(xdut.xcol6.xr7.q)
  let held[104] = v(xdut.xcol6.xr8.q) - v(xdut.xcol6.xr8.qb)
  let held[105] = v(xdut.xcol6.xr9.qb) - v(xdut.xcol6.xr9.q)
  let held[106] = v(xdut.xcol6.xr10.q) - v(xdut.xcol6.xr10.qb)
  let held[107] = v(xdut.xcol6.xr11.qb) - v(xdut.xcol6.xr11.q)
  let held[108] = v(xdut.xcol6.xr12.q) - v(xdut.xcol6.xr12.qb)
  let held[109] = v(xdut.xcol6.xr13.qb) - v(xdut.xcol6.xr13.q)
  let held[110] = v(xdut.xcol6.xr14.q) - v(xdut.xcol6.xr14.qb)
  let held[111] = v(xdut.xcol6.xr15.qb) - v(xdut.xcol6.xr15.q)
  let held[112] = v(xdut.xcol7.xr0.qb) - v(xdut.xcol7.xr0.q)
  let held[113] = v(xdut.xcol7.xr1.q) - v(xdut.xcol7.xr1.qb)
  let held[114] = v(xdut.xcol7.xr2.qb) - v(xdut.xcol7.xr2.q)
  let held[115] = v(xdut.xcol7.xr3.q) - v(xdut.xcol7.xr3.qb)
  let held[116] = v(xdut.xcol7.xr4.qb) - v(xdut.xcol7.xr4.q)
  let held[117] = v(xdut.xcol7.xr5.q) - v(xdut.xcol7.xr5.qb)
  let held[118] = v(xdut.xcol7.xr6.qb) - v(xdut.xcol7.xr6.q)
  let held[119] = v(xdut.xcol7.xr7.q) - v(xdut.xcol7.xr7.qb)
  let held[120] = v(xdut.xcol7.xr8.qb) - v(xdut.xcol7.xr8.q)
  let held[121] = v(xdut.xcol7.xr9.q) - v(xdut.xcol7.xr9.qb)
  let held[122] = v(xdut.xcol7.xr10.qb) - v(xdut.xcol7.xr10.q)
  let held[123] = v(xdut.xcol7.xr11.q) - v(xdut.xcol7.xr11.qb)
  let held[124] = v(xdut.xcol7.xr12.qb) - v(xdut.xcol7.xr12.q)
  let held[125] = v(xdut.xcol7.xr13.q) - v(xdut.xcol7.xr13.qb)
  let held[126] = v(xdut.xcol7.xr14.qb) - v(xdut.xcol7.xr14.q)
  let held[127] = v(xdut.xcol7.xr15.q) - v(xdut.xcol7.xr15.qb)
  let held[128] = v(xdut.xcol8.xr0.q) - v(xdut.xcol8.xr0.qb)
  let held[129] = v(xdut.xcol8.xr1.qb) - v(xdut.xcol8.xr1.q)
  let held[130] = v(xdut.xcol8.xr2.q) - v(xdut.xcol8.xr2.qb)
  let held[131] = v(xdut.xcol8.xr3.qb) - v(xdut.xcol8.xr3.q)
  let held[132] = v(xdut.xcol8.xr4.q) - v(xdut.xcol8.xr4.qb)
  let held[133] = v(xdut.xcol8.xr5.qb) - v(xdut.xcol8.xr5.q)
  let held[134] = v(xdut.xcol8.xr6.q) - v(xdut.xcol8.xr6.qb)
  let held[135] = v(xdut.xcol8.xr7.qb) - v(xdut.xcol8.xr7.q)
  let held[136] = v(xdut.xcol8.xr8.q) - v(xdut.xcol8.xr8.qb)
  let held[137] = v(xdut.xcol8.xr9.qb) - v(xdut.xcol8.xr9.q)
  let held[138] = v(xdut.xcol8.xr10.q) - v(xdut.xcol8.xr10.qb)
  let held[139] = v(xdut.xcol8.xr11.qb) - v(xdut.xcol8.xr11.q)
  let held[140] = v(xdut.xcol8.xr12.q) - v(xdut.xcol8.xr12.qb)
  let held[141] = v(xdut.xcol8.xr13.qb) - v(xdut.xcol8.xr13.q)
  let held[142] = v(xdut.xcol8.xr14.q) - v(xdut.xcol8.xr14.qb)
  let held[143] = v(xdut.xcol8.xr15.qb) - v(xdut.xcol8.xr15.q)
  let held[144] = v(xdut.xcol9.xr0.qb) - v(xdut.xcol9.xr0.q)
  let held[145] = v(xdut.xcol9.xr1.q) - v(xdut.xcol9.xr1.qb)
  let held[146] = v(xdut.xcol9.xr2.qb) - v(xdut.xcol9.xr2.q)
  let held[147] = v(xdut.xcol9.xr3.q) - v(xdut.xcol9.xr3.qb)
  let held[148] = v(xdut.xcol9.xr4.qb) - v(xdut.xcol9.xr4.q)
  let held[149] = v(xdut.xcol9.xr5.q) - v(xdut.xcol9.xr5.qb)
  let held[150] = v(xdut.xcol9.xr6.qb) - v(xdut.xcol9.xr6.q)
  let held[151] = v(xdut.xcol9.xr7.q) - v(xdut.xcol9.xr7.qb)
  let held[152] = v(xdut.xcol9.xr8.qb) - v(xdut.xcol9.xr8.q)
  let held[153] = v(xdut.xcol9.xr9.q) - v(xdut.xcol9.xr9.qb)
  let held[154] = v(xdut.xcol9.xr10.qb) - v(xdut.xcol9.xr10.q)
  let held[155] = v(xdut.xcol9.xr11.q) - v(xdut.xcol9.xr11.qb)
  let held[156] = v(xdut.xcol9.xr12.qb) - v(xdut.xcol9.xr12.q)
  let held[157] = v(xdut.xcol9.xr13.q) - v(xdut.xcol9.xr13.qb)
  let held[158] = v(xdut.xcol9.xr14.qb) - v(xdut.xcol9.xr14.q)
  let held[159] = v(xdut.xcol9.xr15.q) - v(xdut.xcol9.xr15.qb)
  let held[160] = v(xdut.xcol10.xr0.q) - v(xdut.xcol10.xr0.qb)
  let held[161] = v(xdut.xcol10.xr1.qb) - v(xdut.xcol10.xr1.q)
  let held[162] = v(xdut.xcol10.xr2.q) - v(xdut.xcol10.xr2.qb)
  let held[163] = v(xdut.xcol10.xr3.qb) - v(xdut.xcol10.xr3.q)
  let held[164] = v(xdut.xcol10.xr4.q) - v(xdut.xcol10.xr4.qb)
  let held[165] = v(xdut.xcol10.xr5.qb) - v(xdut.xcol10.xr5.q)
  let held[166] = v(xdut.xcol10.xr6.q) - v(xdut.xcol10.xr6.qb)
  let held[167] = v(xdut.xcol10.xr7.qb) - v(xdut.xcol10.xr7.q)
  let held[168] = v(xdut.xcol10.xr8.q) - v(xdut.xcol10.xr8.qb)
  let held[169] = v(xdut.xcol10.xr9.qb) - v(xdut.xcol10.xr9.q)
  let held[170] = v(xdut.xcol10.xr10.q) - v(xdut.xcol10.xr10.qb)
  let held[171] = v(xdut.xcol10.xr11.qb) - v(xdut.xcol10.xr11.q)
  let held[172] = v(xdut.xcol10.xr12.q) - v(xdut.xcol10.xr12.qb)
  let held[173] = v(xdut.xcol10.xr13.qb) - v(xdut.xcol10.xr13.q)
  let held[174] = v(xdut.xcol10.xr14.q) - v(xdut.xcol10.xr14.qb)
  let held[175] = v(xdut.xcol10.xr15.qb) - v(xdut.xcol10.xr15.q)
  let held[176] = v(xdut.xcol11.xr0.qb) - v(xdut.xcol11.xr0.q)
  let held[177] = v(xdut.xcol11.xr1.q) - v(xdut.xcol11.xr1.qb)
  let held[178] = v(xdut.xcol11.xr2.qb) - v(xdut.xcol11.xr2.q)
  let held[179] = v(xdut.xcol11.xr3.q) - v(xdut.xcol11.xr3.qb)
  let held[180] = v(xdut.xcol11.xr4.qb) - v(xdut.xcol11.xr4.q)
  let held[181] = v(xdut.xcol11.xr5.q) - v(xdut.xcol11.xr5.qb)
  let held[182] = v(xdut.xcol11.xr6.qb) - v(xdut.xcol11.xr6.q)
  let held[183] = v(xdut.xcol11.xr7.q) - v(xdut.xcol11.xr7.qb)
  let held[184] = v(xdut.xcol11.xr8.qb) - v(xdut.xcol11.xr8.q)
  let held[185] = v(xdut.xcol11.xr9.q) - v(xdut.xcol11.xr9.qb)
  let held[186] = v(xdut.xcol11.xr10.qb) - v(xdut.xcol11.xr10.q)
  let held[187] = v(xdut.xcol11.xr11.q) - v(xdut.xcol11.xr11.qb)
  let held[188] = v(xdut.xcol11.xr12.qb) - v(xdut.xcol11.xr12.q)
  let held[189] = v(xdut.xcol11.xr13.q) - v(xdut.xcol11.xr13.qb)
  let held[190] = v(xdut.xcol11.xr14.qb) - v(xdut.xcol11.xr14.q)
  let held[191] = v(xdut.xcol11.xr15.q) - v(xdut.xcol11.xr15.qb)
  let held[192] = v(xdut.xcol12.xr0.q) - v(xdut.xcol12.xr0.qb)
  let held[193] = v(xdut.xcol12.xr1.qb) - v(xdut.xcol12.xr1.q)
  let held[194] = v(xdut.xcol12.xr2.q) - v(xdut.xcol12.xr2.qb)
  let held[195] = v(xdut.xcol12.xr3.qb) - v(xdut.xcol12.xr3.q)
  let held[196] = v(xdut.xcol12.xr4.q) - v(xdut.xcol12.xr4.qb)
  let held[197] = v(xdut.xcol12.xr5.qb) - v(xdut.xcol12.xr5.q)
  let held[198] = v(xdut.xcol12.xr6.q) - v(xdut.xcol12.xr6.qb)
  let held[199] = v(xdut.xcol12.xr7.qb) - v(xdut.xcol12.xr7.q)
  let held[200] = v(xdut.xcol12.xr8.q) - v(xdut.xcol12.xr8.qb)
  let held[201] = v(xdut.xcol12.xr9.qb) - v(xdut.xcol12.xr9.q)
  let held[202] = v(xdut.xcol12.xr10.q) - v(xdut.xcol12.xr10.qb)
  let held[203] = v(xdut.xcol12.xr11.qb) - v(xdut.xcol12.xr11.q)
  let held[204] = v(xdut.xcol12.xr12.q) - v(xdut.xcol12.xr12.qb)
  let held[205] = v(xdut.xcol12.xr13.qb) - v(xdut.xcol12.xr13.q)
  let held[206] = v(xdut.xcol12.xr14.q) - v(xdut.xcol12.xr14.qb)
  let held[207] = v(xdut.xcol12.xr15.qb) - v(xdut.xcol12.xr15.q)
  let held[208] = v(xdut.xcol13.xr0.qb) - v(xdut.xcol13.xr0.q)
  let held[209] = v(xdut.xcol13.xr1.q) - v(xdut.xcol13.xr1.qb)
  let held[210] = v(xdut.xcol13.xr2.qb) - v(xdut.xcol13.xr2.q)
  let held[211] = v(xdut.xcol13.xr3.q) - v(xdut.xcol13.xr3.qb)
  let held[212] = v(xdut.xcol13.xr4.qb) - v(xdut.xcol13.xr4.q)
  let held[213] = v(xdut.xcol13.xr5.q) - v(xdut.xcol13.xr5.qb)
  let held[214] = v(xdut.xcol13.xr6.qb) - v(xdut.xcol13.xr6.q)
  let held[215] = v(xdut.xcol13.xr7.q) - v(xdut.xcol13.xr7.qb)
  let held[216] = v(xdut.xcol13.xr8.qb) - v(xdut.xcol13.xr8.q)
  let held[217] = v(xdut.xcol13.xr9.q) - v(xdut.xcol13.xr9.qb)
  let held[218] = v(xdut.xcol13.xr10.qb) - v(xdut.xcol13.xr10.q)
  let held[219] = v(xdut.xcol13.xr11.q) - v(xdut.xcol13.xr11.qb)
  let held[220] = v(xdut.xcol13.xr12.qb) - v(xdut.xcol13.xr12.q)
  let held[221] = v(xdut.xcol13.xr13.q) - v(xdut.xcol13.xr13.qb)
  let held[222] = v(xdut.xcol13.xr14.qb) - v(xdut.xcol13.xr14.q)
  let held[223] = v(xdut.xcol13.xr15.q) - v(xdut.xcol13.xr15.qb)
  let held[224] = v(xdut.xcol14.xr0.q) - v(xdut.xcol14.xr0.qb)
  let held[225] = v(xdut.xcol14.xr1.qb) - v(xdut.xcol14.xr1.q)
  let held[226] = v(xdut.xcol14.xr2.q) - v(xdut.xcol14.xr2.qb)
  let held[227] = v(xdut.xcol14.xr3.qb) - v(xdut.xcol14.xr3.q)
  let held[228] = v(xdut.xcol14.xr4.q) - v(xdut.xcol14.xr4.qb)
  let held[229] = v(xdut.xcol14.xr5.qb) - v(xdut.xcol14.xr5.q)
  let held[230] = v(xdut.xcol14.xr6.q) - v(xdut.xcol14.xr6.qb)
  let held[231] = v(xdut.xcol14.xr7.qb) - v(xdut.xcol14.xr7.q)
  let held[232] = v(xdut.xcol14.xr8.q) - v(xdut.xcol14.xr8.qb)
  let held[233] = v(xdut.xcol14.xr9.qb) - v(xdut.xcol14.xr9.q)
  let held[234] = v(xdut.xcol14.xr10.q) - v(xdut.xcol14.xr10.qb)
  let held[235] = v(xdut.xcol14.xr11.qb) - v(xdut.xcol14.xr11.q)
  let held[236] = v(xdut.xcol14.xr12.q) - v(xdut.xcol14.xr12.qb)
  let held[237] = v(xdut.xcol14.xr13.qb) - v(xdut.xcol14.xr13.q)
  let held[238] = v(xdut.xcol14.xr14.q) - v(xdut.xcol14.xr14.qb)
  let held[239] = v(xdut.xcol14.xr15.qb) - v(xdut.xcol14.xr15.q)
  let held[240] = v(xdut.xcol15.xr0.qb) - v(xdut.xcol15.xr0.q)
  let held[241] = v(xdut.xcol15.xr1.q) - v(xdut.xcol15.xr1.qb)
  let held[242] = v(xdut.xcol15.xr2.qb) - v(xdut.xcol15.xr2.q)
  let held[243] = v(xdut.xcol15.xr3.q) - v(xdut.xcol15.xr3.qb)
  let held[244] = v(xdut.xcol15.xr4.qb) - v(xdut.xcol15.xr4.q)
  let held[245] = v(xdut.xcol15.xr5.q) - v(xdut.xcol15.xr5.qb)
  let held[246] = v(xdut.xcol15.xr6.qb) - v(xdut.xcol15.xr6.q)
  let held[247] = v(xdut.xcol15.xr7.q) - v(xdut.xcol15.xr7.qb)
  let held[248] = v(xdut.xcol15.xr8.qb) - v(xdut.xcol15.xr8.q)
  let held[249] = v(xdut.xcol15.xr9.q) - v(xdut.xcol15.xr9.qb)
  let held[250] = v(xdut.xcol15.xr10.qb) - v(xdut.xcol15.xr10.q)
  let held[251] = v(xdut.xcol15.xr11.q) - v(xdut.xcol15.xr11.qb)
  let held[252] = v(xdut.xcol15.xr12.qb) - v(xdut.xcol15.xr12.q)
  let held[253] = v(xdut.xcol15.xr13.q) - v(xdut.xcol15.xr13.qb)
  let held[254] = v(xdut.xcol15.xr14.qb) - v(xdut.xcol15.xr14.q)
  let held[255] = v(xdut.xcol15.xr15.q) - v(xdut.xcol15.xr15.qb)
  let lost = length(held) * mean(held lt 0.9 * supply)
  set lost{$point} = "$&lost"

  * ml of each row
  let ml = vector(16)
  let ml[0] = v("xdut.ml[0]")
  let ml[1] = v("xdut.ml[1]")
  let ml[2] = v("xdut.ml[2]")
  let ml[3] = v("xdut.ml[3]")
  let ml[4] = v("xdut.ml[4]")
  let ml[5] = v("xdut.ml[5]")
  let ml[6] = v("xdut.ml[6]")
  let ml[7] = v("xdut.ml[7]")
  let ml[8] = v("xdut.ml[8]")
  let ml[9] = v("xdut.ml[9]")
  let ml[10] = v("xdut.ml[10]")
  let ml[11] = v("xdut.ml[11]")
  let ml[12] = v("xdut.ml[12]")
  let ml[13] = v("xdut.ml[13]")
  let ml[14] = v("xdut.ml[14]")
  let ml[15] = v("xdut.ml[15]")
  let off_rail = (ml gt 0.1 * supply) and (ml lt 0.9 * supply)
  let floating = length(off_rail) * mean(off_rail)
  set floating{$point} = "$&floating"

  * currents and input levels
  let total = delivered(i(vvdd)) + delivered(i(vbl))
  let peri  = delivered(i(vperi))
  set total{$point} = "$&total"
  set peri{$point}  = "$&peri"
  let level = v(vdd)
  set vdd{$point}  = "$&level"
  let level = v(bitline)
  set bl{$point}   = "$&level"
  let level = v(wake)
  set wake{$point} = "$&level"
  let level = v(mlpre_b)
  set pre{$point}  = "$&level"
  let level = v(se)
  set se{$point}   = "$&level"
  let level = v(low)
  set low{$point}  = "$&level"
end

* figures, in this order
let standby_ratio        = $total0 / $total1
let standby_na           = 1e9 * $total0
let standby_pa           = 1e12 * $total0
let idle_pa              = 1e12 * $total1
let periphery_standby_pa = 1e12 * $peri0
let periphery_idle_pa    = 1e12 * $peri1
let lost_bits            = $lost0 + $lost1
let floating_ml          = $floating0 + $floating1
let standby_vdd_v        = $vdd0
let standby_bl_v         = $bl0
let standby_wake_v       = $wake0
let standby_mlpre_b_v    = $pre0
let standby_se_v         = $se0
let standby_s_wl_v       = $low0
let idle_vdd_v           = $vdd1
let idle_bl_v            = $bl1
let idle_wake_v          = $wake1
let idle_mlpre_b_v       = $pre1
let idle_se_v            = $se1
let idle_s_wl_v          = $low1
print standby_ratio
print standby_na
print standby_pa
print idle_pa
print periphery_standby_pa
print periphery_idle_pa
print lost_bits
print floating_ml
print standby_vdd_v
print standby_bl_v
print standby_wake_v
print standby_mlpre_b_v
print standby_se_v
print standby_s_wl_v
print idle_vdd_v
print idle_bl_v
print idle_wake_v
print idle_mlpre_b_v
print idle_se_v
print idle_s_wl_v
.endc
.end
