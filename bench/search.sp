* ------------------------------------------------------------------------------------------------
* search.sp -- one-bit-miss search delay of bcam16x16
* ------------------------------------------------------------------------------------------------

* --- options --------------------------------------------------------------------------------------
* The runner (signoff or drovel/lib/ngspice.tcl) adds the models, .temp, bcam16x16 and the
* parameter vdd. KLU solves the array's matrix in a third of the default solver's time (37 s
* against 100 s for this transient, schematic at tt_27). Only the nets that the measures read are
* saved: every vector of the array took 1.8 GB.
.option gmin=1e-15 klu

* --- phases ---------------------------------------------------------------------------------------
*   0    - 0.5n  idle: mlpre_b low, every ml precharged to vdd, key on s, se low
*   0.5n - 1n    mlpre_b high: ml floats at vdd
*   1n           se rises in 100 ps: sl and slb follow the key
*   1n   - 5n    row 0 misses in column 0, the column farthest from its sense and from the
*                drivers' row; delay_ns is taken from se crossing vdd/2 to match[0] crossing
*                vdd/2, and g_ns from se to node g of the missing cell crossing vdd/2

* --- supplies and inputs --------------------------------------------------------------------------
* Every input comes from its own source at vdd (hi) or 0 (low); bl and blb sit at vdd, as the
* bitline precharge holds them in a search.
Vvdd   vdd     0 {vdd}
Vvss   vss     0 0
Vhi    hi      0 {vdd}
Vlow   low     0 0
Vwake  wake    0 {vdd}
Vpre   mlpre_b 0 pwl(0 0 0.5n 0 0.6n {vdd})
Vse    se      0 pwl(0 0 1n 0 1.1n {vdd})

* --- array: wl[15:0] s[15:0] match[15:0] bl[15:0] blb[15:0] se mlpre_b wake vdd vss ---------------
* The key is row 0's word with column 0 inverted (bench/array_data.tcl, key miss), s[15] first.
xdut low low low low low low low low low low low low low low low low
+ low hi low hi low hi low hi low hi low hi low hi low low
+ m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ se mlpre_b wake vdd vss bcam16x16

* --- match loads: 5 fF each, a gate and its wire -------------------------------------------------
C0  m0  0 5f
C1  m1  0 5f
C2  m2  0 5f
C3  m3  0 5f
C4  m4  0 5f
C5  m5  0 5f
C6  m6  0 5f
C7  m7  0 5f
C8  m8  0 5f
C9  m9  0 5f
C10 m10 0 5f
C11 m11 0 5f
C12 m12 0 5f
C13 m13 0 5f
C14 m14 0 5f
C15 m15 0 5f

* --- stored words (tclsh bench/array_data.tcl .ic search) -----------------------------------------
* Row 0 holds the key but for column 0; every other row misses it in 8 or 16 bits.
.ic v(xdut.xcol0.xr0.q)={vdd} v(xdut.xcol0.xr1.q)=0
.ic v(xdut.xcol0.xr2.q)={vdd} v(xdut.xcol0.xr3.q)=0
.ic v(xdut.xcol0.xr4.q)={vdd} v(xdut.xcol0.xr5.q)=0
.ic v(xdut.xcol0.xr6.q)={vdd} v(xdut.xcol0.xr7.q)=0
.ic v(xdut.xcol0.xr8.q)={vdd} v(xdut.xcol0.xr9.q)=0
.ic v(xdut.xcol0.xr10.q)={vdd} v(xdut.xcol0.xr11.q)=0
.ic v(xdut.xcol0.xr12.q)={vdd} v(xdut.xcol0.xr13.q)=0
.ic v(xdut.xcol0.xr14.q)={vdd} v(xdut.xcol0.xr15.q)=0
.ic v(xdut.xcol1.xr0.q)=0 v(xdut.xcol1.xr1.q)={vdd}
.ic v(xdut.xcol1.xr2.q)=0 v(xdut.xcol1.xr3.q)={vdd}
.ic v(xdut.xcol1.xr4.q)=0 v(xdut.xcol1.xr5.q)={vdd}
.ic v(xdut.xcol1.xr6.q)=0 v(xdut.xcol1.xr7.q)={vdd}
.ic v(xdut.xcol1.xr8.q)=0 v(xdut.xcol1.xr9.q)={vdd}
.ic v(xdut.xcol1.xr10.q)=0 v(xdut.xcol1.xr11.q)={vdd}
.ic v(xdut.xcol1.xr12.q)=0 v(xdut.xcol1.xr13.q)={vdd}
.ic v(xdut.xcol1.xr14.q)=0 v(xdut.xcol1.xr15.q)={vdd}
.ic v(xdut.xcol2.xr0.q)={vdd} v(xdut.xcol2.xr1.q)=0
.ic v(xdut.xcol2.xr2.q)={vdd} v(xdut.xcol2.xr3.q)=0
.ic v(xdut.xcol2.xr4.q)={vdd} v(xdut.xcol2.xr5.q)=0
.ic v(xdut.xcol2.xr6.q)={vdd} v(xdut.xcol2.xr7.q)=0
.ic v(xdut.xcol2.xr8.q)={vdd} v(xdut.xcol2.xr9.q)=0
.ic v(xdut.xcol2.xr10.q)={vdd} v(xdut.xcol2.xr11.q)=0
.ic v(xdut.xcol2.xr12.q)={vdd} v(xdut.xcol2.xr13.q)=0
.ic v(xdut.xcol2.xr14.q)={vdd} v(xdut.xcol2.xr15.q)=0
.ic v(xdut.xcol3.xr0.q)=0 v(xdut.xcol3.xr1.q)={vdd}
.ic v(xdut.xcol3.xr2.q)=0 v(xdut.xcol3.xr3.q)={vdd}
.ic v(xdut.xcol3.xr4.q)=0 v(xdut.xcol3.xr5.q)={vdd}
.ic v(xdut.xcol3.xr6.q)=0 v(xdut.xcol3.xr7.q)={vdd}
.ic v(xdut.xcol3.xr8.q)=0 v(xdut.xcol3.xr9.q)={vdd}
.ic v(xdut.xcol3.xr10.q)=0 v(xdut.xcol3.xr11.q)={vdd}
.ic v(xdut.xcol3.xr12.q)=0 v(xdut.xcol3.xr13.q)={vdd}
.ic v(xdut.xcol3.xr14.q)=0 v(xdut.xcol3.xr15.q)={vdd}
.ic v(xdut.xcol4.xr0.q)={vdd} v(xdut.xcol4.xr1.q)=0
.ic v(xdut.xcol4.xr2.q)={vdd} v(xdut.xcol4.xr3.q)=0
.ic v(xdut.xcol4.xr4.q)={vdd} v(xdut.xcol4.xr5.q)=0
.ic v(xdut.xcol4.xr6.q)={vdd} v(xdut.xcol4.xr7.q)=0
.ic v(xdut.xcol4.xr8.q)={vdd} v(xdut.xcol4.xr9.q)=0
.ic v(xdut.xcol4.xr10.q)={vdd} v(xdut.xcol4.xr11.q)=0
.ic v(xdut.xcol4.xr12.q)={vdd} v(xdut.xcol4.xr13.q)=0
.ic v(xdut.xcol4.xr14.q)={vdd} v(xdut.xcol4.xr15.q)=0
.ic v(xdut.xcol5.xr0.q)=0 v(xdut.xcol5.xr1.q)={vdd}
.ic v(xdut.xcol5.xr2.q)=0 v(xdut.xcol5.xr3.q)={vdd}
.ic v(xdut.xcol5.xr4.q)=0 v(xdut.xcol5.xr5.q)={vdd}
.ic v(xdut.xcol5.xr6.q)=0 v(xdut.xcol5.xr7.q)={vdd}
.ic v(xdut.xcol5.xr8.q)=0 v(xdut.xcol5.xr9.q)={vdd}
.ic v(xdut.xcol5.xr10.q)=0 v(xdut.xcol5.xr11.q)={vdd}
.ic v(xdut.xcol5.xr12.q)=0 v(xdut.xcol5.xr13.q)={vdd}
.ic v(xdut.xcol5.xr14.q)=0 v(xdut.xcol5.xr15.q)={vdd}
.ic v(xdut.xcol6.xr0.q)={vdd} v(xdut.xcol6.xr1.q)=0
.ic v(xdut.xcol6.xr2.q)={vdd} v(xdut.xcol6.xr3.q)=0
.ic v(xdut.xcol6.xr4.q)={vdd} v(xdut.xcol6.xr5.q)=0
.ic v(xdut.xcol6.xr6.q)={vdd} v(xdut.xcol6.xr7.q)=0
.ic v(xdut.xcol6.xr8.q)={vdd} v(xdut.xcol6.xr9.q)=0
.ic v(xdut.xcol6.xr10.q)={vdd} v(xdut.xcol6.xr11.q)=0
.ic v(xdut.xcol6.xr12.q)={vdd} v(xdut.xcol6.xr13.q)=0
.ic v(xdut.xcol6.xr14.q)={vdd} v(xdut.xcol6.xr15.q)=0
.ic v(xdut.xcol7.xr0.q)=0 v(xdut.xcol7.xr1.q)={vdd}
.ic v(xdut.xcol7.xr2.q)=0 v(xdut.xcol7.xr3.q)={vdd}
.ic v(xdut.xcol7.xr4.q)=0 v(xdut.xcol7.xr5.q)={vdd}
.ic v(xdut.xcol7.xr6.q)=0 v(xdut.xcol7.xr7.q)={vdd}
.ic v(xdut.xcol7.xr8.q)=0 v(xdut.xcol7.xr9.q)={vdd}
.ic v(xdut.xcol7.xr10.q)=0 v(xdut.xcol7.xr11.q)={vdd}
.ic v(xdut.xcol7.xr12.q)=0 v(xdut.xcol7.xr13.q)={vdd}
.ic v(xdut.xcol7.xr14.q)=0 v(xdut.xcol7.xr15.q)={vdd}
.ic v(xdut.xcol8.xr0.q)={vdd} v(xdut.xcol8.xr1.q)=0
.ic v(xdut.xcol8.xr2.q)=0 v(xdut.xcol8.xr3.q)=0
.ic v(xdut.xcol8.xr4.q)=0 v(xdut.xcol8.xr5.q)=0
.ic v(xdut.xcol8.xr6.q)=0 v(xdut.xcol8.xr7.q)=0
.ic v(xdut.xcol8.xr8.q)=0 v(xdut.xcol8.xr9.q)=0
.ic v(xdut.xcol8.xr10.q)=0 v(xdut.xcol8.xr11.q)=0
.ic v(xdut.xcol8.xr12.q)=0 v(xdut.xcol8.xr13.q)=0
.ic v(xdut.xcol8.xr14.q)=0 v(xdut.xcol8.xr15.q)=0
.ic v(xdut.xcol9.xr0.q)=0 v(xdut.xcol9.xr1.q)={vdd}
.ic v(xdut.xcol9.xr2.q)={vdd} v(xdut.xcol9.xr3.q)={vdd}
.ic v(xdut.xcol9.xr4.q)={vdd} v(xdut.xcol9.xr5.q)={vdd}
.ic v(xdut.xcol9.xr6.q)={vdd} v(xdut.xcol9.xr7.q)={vdd}
.ic v(xdut.xcol9.xr8.q)={vdd} v(xdut.xcol9.xr9.q)={vdd}
.ic v(xdut.xcol9.xr10.q)={vdd} v(xdut.xcol9.xr11.q)={vdd}
.ic v(xdut.xcol9.xr12.q)={vdd} v(xdut.xcol9.xr13.q)={vdd}
.ic v(xdut.xcol9.xr14.q)={vdd} v(xdut.xcol9.xr15.q)={vdd}
.ic v(xdut.xcol10.xr0.q)={vdd} v(xdut.xcol10.xr1.q)=0
.ic v(xdut.xcol10.xr2.q)=0 v(xdut.xcol10.xr3.q)=0
.ic v(xdut.xcol10.xr4.q)=0 v(xdut.xcol10.xr5.q)=0
.ic v(xdut.xcol10.xr6.q)=0 v(xdut.xcol10.xr7.q)=0
.ic v(xdut.xcol10.xr8.q)=0 v(xdut.xcol10.xr9.q)=0
.ic v(xdut.xcol10.xr10.q)=0 v(xdut.xcol10.xr11.q)=0
.ic v(xdut.xcol10.xr12.q)=0 v(xdut.xcol10.xr13.q)=0
.ic v(xdut.xcol10.xr14.q)=0 v(xdut.xcol10.xr15.q)=0
.ic v(xdut.xcol11.xr0.q)=0 v(xdut.xcol11.xr1.q)={vdd}
.ic v(xdut.xcol11.xr2.q)={vdd} v(xdut.xcol11.xr3.q)={vdd}
.ic v(xdut.xcol11.xr4.q)={vdd} v(xdut.xcol11.xr5.q)={vdd}
.ic v(xdut.xcol11.xr6.q)={vdd} v(xdut.xcol11.xr7.q)={vdd}
.ic v(xdut.xcol11.xr8.q)={vdd} v(xdut.xcol11.xr9.q)={vdd}
.ic v(xdut.xcol11.xr10.q)={vdd} v(xdut.xcol11.xr11.q)={vdd}
.ic v(xdut.xcol11.xr12.q)={vdd} v(xdut.xcol11.xr13.q)={vdd}
.ic v(xdut.xcol11.xr14.q)={vdd} v(xdut.xcol11.xr15.q)={vdd}
.ic v(xdut.xcol12.xr0.q)={vdd} v(xdut.xcol12.xr1.q)=0
.ic v(xdut.xcol12.xr2.q)=0 v(xdut.xcol12.xr3.q)=0
.ic v(xdut.xcol12.xr4.q)=0 v(xdut.xcol12.xr5.q)=0
.ic v(xdut.xcol12.xr6.q)=0 v(xdut.xcol12.xr7.q)=0
.ic v(xdut.xcol12.xr8.q)=0 v(xdut.xcol12.xr9.q)=0
.ic v(xdut.xcol12.xr10.q)=0 v(xdut.xcol12.xr11.q)=0
.ic v(xdut.xcol12.xr12.q)=0 v(xdut.xcol12.xr13.q)=0
.ic v(xdut.xcol12.xr14.q)=0 v(xdut.xcol12.xr15.q)=0
.ic v(xdut.xcol13.xr0.q)=0 v(xdut.xcol13.xr1.q)={vdd}
.ic v(xdut.xcol13.xr2.q)={vdd} v(xdut.xcol13.xr3.q)={vdd}
.ic v(xdut.xcol13.xr4.q)={vdd} v(xdut.xcol13.xr5.q)={vdd}
.ic v(xdut.xcol13.xr6.q)={vdd} v(xdut.xcol13.xr7.q)={vdd}
.ic v(xdut.xcol13.xr8.q)={vdd} v(xdut.xcol13.xr9.q)={vdd}
.ic v(xdut.xcol13.xr10.q)={vdd} v(xdut.xcol13.xr11.q)={vdd}
.ic v(xdut.xcol13.xr12.q)={vdd} v(xdut.xcol13.xr13.q)={vdd}
.ic v(xdut.xcol13.xr14.q)={vdd} v(xdut.xcol13.xr15.q)={vdd}
.ic v(xdut.xcol14.xr0.q)={vdd} v(xdut.xcol14.xr1.q)=0
.ic v(xdut.xcol14.xr2.q)=0 v(xdut.xcol14.xr3.q)=0
.ic v(xdut.xcol14.xr4.q)=0 v(xdut.xcol14.xr5.q)=0
.ic v(xdut.xcol14.xr6.q)=0 v(xdut.xcol14.xr7.q)=0
.ic v(xdut.xcol14.xr8.q)=0 v(xdut.xcol14.xr9.q)=0
.ic v(xdut.xcol14.xr10.q)=0 v(xdut.xcol14.xr11.q)=0
.ic v(xdut.xcol14.xr12.q)=0 v(xdut.xcol14.xr13.q)=0
.ic v(xdut.xcol14.xr14.q)=0 v(xdut.xcol14.xr15.q)=0
.ic v(xdut.xcol15.xr0.q)=0 v(xdut.xcol15.xr1.q)={vdd}
.ic v(xdut.xcol15.xr2.q)={vdd} v(xdut.xcol15.xr3.q)={vdd}
.ic v(xdut.xcol15.xr4.q)={vdd} v(xdut.xcol15.xr5.q)={vdd}
.ic v(xdut.xcol15.xr6.q)={vdd} v(xdut.xcol15.xr7.q)={vdd}
.ic v(xdut.xcol15.xr8.q)={vdd} v(xdut.xcol15.xr9.q)={vdd}
.ic v(xdut.xcol15.xr10.q)={vdd} v(xdut.xcol15.xr11.q)={vdd}
.ic v(xdut.xcol15.xr12.q)={vdd} v(xdut.xcol15.xr13.q)={vdd}
.ic v(xdut.xcol15.xr14.q)={vdd} v(xdut.xcol15.xr15.q)={vdd}

* --- transient and figures ------------------------------------------------------------------------
* ngspice steps at the corners of the 100 ps edges and follows the fast nodes by its own error
* control under a step limit of 100 ps, which read delay_ns 11 ps above a limit of 10 ps (641.7
* against 630.2 ps, schematic, tt_27) in 30 s against 45 s. A row that has not switched by 5 ns
* voids the run through a failed measure, which fails the row, so the window is twice the limit.
.control
save v(vdd) v(se) v(m0) v(xdut.xcol0.xr0.g)
tran 0.1n 5n

meas tran vdd_v    find v(vdd) at=0
let half = 0.5 * vdd_v
meas tran t_se     when v(se)=$&half rise=1
meas tran t_match  when v(m0)=$&half fall=1
meas tran t_g      when v(xdut.xcol0.xr0.g)=$&half rise=1

* figures, in this order
let delay_ns = (t_match - t_se) * 1e9
let g_ns     = (t_g - t_se) * 1e9
print delay_ns
print g_ns
.endc
.end
