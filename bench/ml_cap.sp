* ------------------------------------------------------------------------------------------------
* ml_cap.sp -- capacitance of ml[0] in bcam16x16 by a slow ramp
* ------------------------------------------------------------------------------------------------

* --- options --------------------------------------------------------------------------------------
* The runner (drovel/lib/ngspice.tcl) adds the models, .temp, the parameters vdd and ml_end, and
* bcam16x16 with ml[0] added as its last port. ml_end is the level where the ramp ends, the
* sense's trip point.
.option gmin=1e-15 klu

* --- phases ---------------------------------------------------------------------------------------
*   0    - 1n    search state before se rises: mlpre_b high, se low, wake high; ml[0] at vdd
*   1n   - 11n   ml[0] ramps from vdd to ml_end on its own source
*   11n  - 12n   ml[0] held at ml_end
* c_ml_ff is the source's current over the ramp's slope at 6 ns, the middle of the ramp. se low
* holds every sl and slb low, so each node g is low and every m3 is off. off_na is the current
* into ml[0] at vdd before the ramp, the off current that the ramp's current carries with it
* (0.41 nA against 2.1 uA, extracted at ss_125).

* --- supplies and inputs --------------------------------------------------------------------------
Vvdd   vdd     0 {vdd}
Vvss   vss     0 0
Vhi    hi      0 {vdd}
Vlow   low     0 0
Vwake  wake    0 {vdd}
Vpre   mlpre_b 0 {vdd}
Vse    se      0 0
Vml    ml0     0 pwl(0 {vdd} 1n {vdd} 11n {ml_end} 12n {ml_end})

* --- array: wl[15:0] s[15:0] match[15:0] bl[15:0] blb[15:0] se mlpre_b wake vdd vss ml[0] ---------
xdut low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ se mlpre_b wake vdd vss ml0 bcam16x16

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

* --- checkerboard on the extracted nets (tclsh bench/array_data.tcl .nodeset checkerboard flat) ---
* The operating point takes the stored bits from .nodeset; without them a cell can settle with q
* and qb equal.
.nodeset v(xdut.xcol0_xr0_q)={vdd} v(xdut.xcol0_xr0_qb)=0 v(xdut.xcol0_xr1_q)=0 v(xdut.xcol0_xr1_qb)={vdd}
.nodeset v(xdut.xcol0_xr2_q)={vdd} v(xdut.xcol0_xr2_qb)=0 v(xdut.xcol0_xr3_q)=0 v(xdut.xcol0_xr3_qb)={vdd}
.nodeset v(xdut.xcol0_xr4_q)={vdd} v(xdut.xcol0_xr4_qb)=0 v(xdut.xcol0_xr5_q)=0 v(xdut.xcol0_xr5_qb)={vdd}
.nodeset v(xdut.xcol0_xr6_q)={vdd} v(xdut.xcol0_xr6_qb)=0 v(xdut.xcol0_xr7_q)=0 v(xdut.xcol0_xr7_qb)={vdd}
.nodeset v(xdut.xcol0_xr8_q)={vdd} v(xdut.xcol0_xr8_qb)=0 v(xdut.xcol0_xr9_q)=0 v(xdut.xcol0_xr9_qb)={vdd}
.nodeset v(xdut.xcol0_xr10_q)={vdd} v(xdut.xcol0_xr10_qb)=0 v(xdut.xcol0_xr11_q)=0 v(xdut.xcol0_xr11_qb)={vdd}
.nodeset v(xdut.xcol0_xr12_q)={vdd} v(xdut.xcol0_xr12_qb)=0 v(xdut.xcol0_xr13_q)=0 v(xdut.xcol0_xr13_qb)={vdd}
.nodeset v(xdut.xcol0_xr14_q)={vdd} v(xdut.xcol0_xr14_qb)=0 v(xdut.xcol0_xr15_q)=0 v(xdut.xcol0_xr15_qb)={vdd}
.nodeset v(xdut.xcol1_xr0_q)=0 v(xdut.xcol1_xr0_qb)={vdd} v(xdut.xcol1_xr1_q)={vdd} v(xdut.xcol1_xr1_qb)=0
.nodeset v(xdut.xcol1_xr2_q)=0 v(xdut.xcol1_xr2_qb)={vdd} v(xdut.xcol1_xr3_q)={vdd} v(xdut.xcol1_xr3_qb)=0
.nodeset v(xdut.xcol1_xr4_q)=0 v(xdut.xcol1_xr4_qb)={vdd} v(xdut.xcol1_xr5_q)={vdd} v(xdut.xcol1_xr5_qb)=0
.nodeset v(xdut.xcol1_xr6_q)=0 v(xdut.xcol1_xr6_qb)={vdd} v(xdut.xcol1_xr7_q)={vdd} v(xdut.xcol1_xr7_qb)=0
.nodeset v(xdut.xcol1_xr8_q)=0 v(xdut.xcol1_xr8_qb)={vdd} v(xdut.xcol1_xr9_q)={vdd} v(xdut.xcol1_xr9_qb)=0
.nodeset v(xdut.xcol1_xr10_q)=0 v(xdut.xcol1_xr10_qb)={vdd} v(xdut.xcol1_xr11_q)={vdd} v(xdut.xcol1_xr11_qb)=0
.nodeset v(xdut.xcol1_xr12_q)=0 v(xdut.xcol1_xr12_qb)={vdd} v(xdut.xcol1_xr13_q)={vdd} v(xdut.xcol1_xr13_qb)=0
.nodeset v(xdut.xcol1_xr14_q)=0 v(xdut.xcol1_xr14_qb)={vdd} v(xdut.xcol1_xr15_q)={vdd} v(xdut.xcol1_xr15_qb)=0
.nodeset v(xdut.xcol2_xr0_q)={vdd} v(xdut.xcol2_xr0_qb)=0 v(xdut.xcol2_xr1_q)=0 v(xdut.xcol2_xr1_qb)={vdd}
.nodeset v(xdut.xcol2_xr2_q)={vdd} v(xdut.xcol2_xr2_qb)=0 v(xdut.xcol2_xr3_q)=0 v(xdut.xcol2_xr3_qb)={vdd}
.nodeset v(xdut.xcol2_xr4_q)={vdd} v(xdut.xcol2_xr4_qb)=0 v(xdut.xcol2_xr5_q)=0 v(xdut.xcol2_xr5_qb)={vdd}
.nodeset v(xdut.xcol2_xr6_q)={vdd} v(xdut.xcol2_xr6_qb)=0 v(xdut.xcol2_xr7_q)=0 v(xdut.xcol2_xr7_qb)={vdd}
.nodeset v(xdut.xcol2_xr8_q)={vdd} v(xdut.xcol2_xr8_qb)=0 v(xdut.xcol2_xr9_q)=0 v(xdut.xcol2_xr9_qb)={vdd}
.nodeset v(xdut.xcol2_xr10_q)={vdd} v(xdut.xcol2_xr10_qb)=0 v(xdut.xcol2_xr11_q)=0 v(xdut.xcol2_xr11_qb)={vdd}
.nodeset v(xdut.xcol2_xr12_q)={vdd} v(xdut.xcol2_xr12_qb)=0 v(xdut.xcol2_xr13_q)=0 v(xdut.xcol2_xr13_qb)={vdd}
.nodeset v(xdut.xcol2_xr14_q)={vdd} v(xdut.xcol2_xr14_qb)=0 v(xdut.xcol2_xr15_q)=0 v(xdut.xcol2_xr15_qb)={vdd}
.nodeset v(xdut.xcol3_xr0_q)=0 v(xdut.xcol3_xr0_qb)={vdd} v(xdut.xcol3_xr1_q)={vdd} v(xdut.xcol3_xr1_qb)=0
.nodeset v(xdut.xcol3_xr2_q)=0 v(xdut.xcol3_xr2_qb)={vdd} v(xdut.xcol3_xr3_q)={vdd} v(xdut.xcol3_xr3_qb)=0
.nodeset v(xdut.xcol3_xr4_q)=0 v(xdut.xcol3_xr4_qb)={vdd} v(xdut.xcol3_xr5_q)={vdd} v(xdut.xcol3_xr5_qb)=0
.nodeset v(xdut.xcol3_xr6_q)=0 v(xdut.xcol3_xr6_qb)={vdd} v(xdut.xcol3_xr7_q)={vdd} v(xdut.xcol3_xr7_qb)=0
.nodeset v(xdut.xcol3_xr8_q)=0 v(xdut.xcol3_xr8_qb)={vdd} v(xdut.xcol3_xr9_q)={vdd} v(xdut.xcol3_xr9_qb)=0
.nodeset v(xdut.xcol3_xr10_q)=0 v(xdut.xcol3_xr10_qb)={vdd} v(xdut.xcol3_xr11_q)={vdd} v(xdut.xcol3_xr11_qb)=0
.nodeset v(xdut.xcol3_xr12_q)=0 v(xdut.xcol3_xr12_qb)={vdd} v(xdut.xcol3_xr13_q)={vdd} v(xdut.xcol3_xr13_qb)=0
.nodeset v(xdut.xcol3_xr14_q)=0 v(xdut.xcol3_xr14_qb)={vdd} v(xdut.xcol3_xr15_q)={vdd} v(xdut.xcol3_xr15_qb)=0
.nodeset v(xdut.xcol4_xr0_q)={vdd} v(xdut.xcol4_xr0_qb)=0 v(xdut.xcol4_xr1_q)=0 v(xdut.xcol4_xr1_qb)={vdd}
.nodeset v(xdut.xcol4_xr2_q)={vdd} v(xdut.xcol4_xr2_qb)=0 v(xdut.xcol4_xr3_q)=0 v(xdut.xcol4_xr3_qb)={vdd}
.nodeset v(xdut.xcol4_xr4_q)={vdd} v(xdut.xcol4_xr4_qb)=0 v(xdut.xcol4_xr5_q)=0 v(xdut.xcol4_xr5_qb)={vdd}
.nodeset v(xdut.xcol4_xr6_q)={vdd} v(xdut.xcol4_xr6_qb)=0 v(xdut.xcol4_xr7_q)=0 v(xdut.xcol4_xr7_qb)={vdd}
.nodeset v(xdut.xcol4_xr8_q)={vdd} v(xdut.xcol4_xr8_qb)=0 v(xdut.xcol4_xr9_q)=0 v(xdut.xcol4_xr9_qb)={vdd}
.nodeset v(xdut.xcol4_xr10_q)={vdd} v(xdut.xcol4_xr10_qb)=0 v(xdut.xcol4_xr11_q)=0 v(xdut.xcol4_xr11_qb)={vdd}
.nodeset v(xdut.xcol4_xr12_q)={vdd} v(xdut.xcol4_xr12_qb)=0 v(xdut.xcol4_xr13_q)=0 v(xdut.xcol4_xr13_qb)={vdd}
.nodeset v(xdut.xcol4_xr14_q)={vdd} v(xdut.xcol4_xr14_qb)=0 v(xdut.xcol4_xr15_q)=0 v(xdut.xcol4_xr15_qb)={vdd}
.nodeset v(xdut.xcol5_xr0_q)=0 v(xdut.xcol5_xr0_qb)={vdd} v(xdut.xcol5_xr1_q)={vdd} v(xdut.xcol5_xr1_qb)=0
.nodeset v(xdut.xcol5_xr2_q)=0 v(xdut.xcol5_xr2_qb)={vdd} v(xdut.xcol5_xr3_q)={vdd} v(xdut.xcol5_xr3_qb)=0
.nodeset v(xdut.xcol5_xr4_q)=0 v(xdut.xcol5_xr4_qb)={vdd} v(xdut.xcol5_xr5_q)={vdd} v(xdut.xcol5_xr5_qb)=0
.nodeset v(xdut.xcol5_xr6_q)=0 v(xdut.xcol5_xr6_qb)={vdd} v(xdut.xcol5_xr7_q)={vdd} v(xdut.xcol5_xr7_qb)=0
.nodeset v(xdut.xcol5_xr8_q)=0 v(xdut.xcol5_xr8_qb)={vdd} v(xdut.xcol5_xr9_q)={vdd} v(xdut.xcol5_xr9_qb)=0
.nodeset v(xdut.xcol5_xr10_q)=0 v(xdut.xcol5_xr10_qb)={vdd} v(xdut.xcol5_xr11_q)={vdd} v(xdut.xcol5_xr11_qb)=0
.nodeset v(xdut.xcol5_xr12_q)=0 v(xdut.xcol5_xr12_qb)={vdd} v(xdut.xcol5_xr13_q)={vdd} v(xdut.xcol5_xr13_qb)=0
.nodeset v(xdut.xcol5_xr14_q)=0 v(xdut.xcol5_xr14_qb)={vdd} v(xdut.xcol5_xr15_q)={vdd} v(xdut.xcol5_xr15_qb)=0
.nodeset v(xdut.xcol6_xr0_q)={vdd} v(xdut.xcol6_xr0_qb)=0 v(xdut.xcol6_xr1_q)=0 v(xdut.xcol6_xr1_qb)={vdd}
.nodeset v(xdut.xcol6_xr2_q)={vdd} v(xdut.xcol6_xr2_qb)=0 v(xdut.xcol6_xr3_q)=0 v(xdut.xcol6_xr3_qb)={vdd}
.nodeset v(xdut.xcol6_xr4_q)={vdd} v(xdut.xcol6_xr4_qb)=0 v(xdut.xcol6_xr5_q)=0 v(xdut.xcol6_xr5_qb)={vdd}
.nodeset v(xdut.xcol6_xr6_q)={vdd} v(xdut.xcol6_xr6_qb)=0 v(xdut.xcol6_xr7_q)=0 v(xdut.xcol6_xr7_qb)={vdd}
.nodeset v(xdut.xcol6_xr8_q)={vdd} v(xdut.xcol6_xr8_qb)=0 v(xdut.xcol6_xr9_q)=0 v(xdut.xcol6_xr9_qb)={vdd}
.nodeset v(xdut.xcol6_xr10_q)={vdd} v(xdut.xcol6_xr10_qb)=0 v(xdut.xcol6_xr11_q)=0 v(xdut.xcol6_xr11_qb)={vdd}
.nodeset v(xdut.xcol6_xr12_q)={vdd} v(xdut.xcol6_xr12_qb)=0 v(xdut.xcol6_xr13_q)=0 v(xdut.xcol6_xr13_qb)={vdd}
.nodeset v(xdut.xcol6_xr14_q)={vdd} v(xdut.xcol6_xr14_qb)=0 v(xdut.xcol6_xr15_q)=0 v(xdut.xcol6_xr15_qb)={vdd}
.nodeset v(xdut.xcol7_xr0_q)=0 v(xdut.xcol7_xr0_qb)={vdd} v(xdut.xcol7_xr1_q)={vdd} v(xdut.xcol7_xr1_qb)=0
.nodeset v(xdut.xcol7_xr2_q)=0 v(xdut.xcol7_xr2_qb)={vdd} v(xdut.xcol7_xr3_q)={vdd} v(xdut.xcol7_xr3_qb)=0
.nodeset v(xdut.xcol7_xr4_q)=0 v(xdut.xcol7_xr4_qb)={vdd} v(xdut.xcol7_xr5_q)={vdd} v(xdut.xcol7_xr5_qb)=0
.nodeset v(xdut.xcol7_xr6_q)=0 v(xdut.xcol7_xr6_qb)={vdd} v(xdut.xcol7_xr7_q)={vdd} v(xdut.xcol7_xr7_qb)=0
.nodeset v(xdut.xcol7_xr8_q)=0 v(xdut.xcol7_xr8_qb)={vdd} v(xdut.xcol7_xr9_q)={vdd} v(xdut.xcol7_xr9_qb)=0
.nodeset v(xdut.xcol7_xr10_q)=0 v(xdut.xcol7_xr10_qb)={vdd} v(xdut.xcol7_xr11_q)={vdd} v(xdut.xcol7_xr11_qb)=0
.nodeset v(xdut.xcol7_xr12_q)=0 v(xdut.xcol7_xr12_qb)={vdd} v(xdut.xcol7_xr13_q)={vdd} v(xdut.xcol7_xr13_qb)=0
.nodeset v(xdut.xcol7_xr14_q)=0 v(xdut.xcol7_xr14_qb)={vdd} v(xdut.xcol7_xr15_q)={vdd} v(xdut.xcol7_xr15_qb)=0
.nodeset v(xdut.xcol8_xr0_q)={vdd} v(xdut.xcol8_xr0_qb)=0 v(xdut.xcol8_xr1_q)=0 v(xdut.xcol8_xr1_qb)={vdd}
.nodeset v(xdut.xcol8_xr2_q)={vdd} v(xdut.xcol8_xr2_qb)=0 v(xdut.xcol8_xr3_q)=0 v(xdut.xcol8_xr3_qb)={vdd}
.nodeset v(xdut.xcol8_xr4_q)={vdd} v(xdut.xcol8_xr4_qb)=0 v(xdut.xcol8_xr5_q)=0 v(xdut.xcol8_xr5_qb)={vdd}
.nodeset v(xdut.xcol8_xr6_q)={vdd} v(xdut.xcol8_xr6_qb)=0 v(xdut.xcol8_xr7_q)=0 v(xdut.xcol8_xr7_qb)={vdd}
.nodeset v(xdut.xcol8_xr8_q)={vdd} v(xdut.xcol8_xr8_qb)=0 v(xdut.xcol8_xr9_q)=0 v(xdut.xcol8_xr9_qb)={vdd}
.nodeset v(xdut.xcol8_xr10_q)={vdd} v(xdut.xcol8_xr10_qb)=0 v(xdut.xcol8_xr11_q)=0 v(xdut.xcol8_xr11_qb)={vdd}
.nodeset v(xdut.xcol8_xr12_q)={vdd} v(xdut.xcol8_xr12_qb)=0 v(xdut.xcol8_xr13_q)=0 v(xdut.xcol8_xr13_qb)={vdd}
.nodeset v(xdut.xcol8_xr14_q)={vdd} v(xdut.xcol8_xr14_qb)=0 v(xdut.xcol8_xr15_q)=0 v(xdut.xcol8_xr15_qb)={vdd}
.nodeset v(xdut.xcol9_xr0_q)=0 v(xdut.xcol9_xr0_qb)={vdd} v(xdut.xcol9_xr1_q)={vdd} v(xdut.xcol9_xr1_qb)=0
.nodeset v(xdut.xcol9_xr2_q)=0 v(xdut.xcol9_xr2_qb)={vdd} v(xdut.xcol9_xr3_q)={vdd} v(xdut.xcol9_xr3_qb)=0
.nodeset v(xdut.xcol9_xr4_q)=0 v(xdut.xcol9_xr4_qb)={vdd} v(xdut.xcol9_xr5_q)={vdd} v(xdut.xcol9_xr5_qb)=0
.nodeset v(xdut.xcol9_xr6_q)=0 v(xdut.xcol9_xr6_qb)={vdd} v(xdut.xcol9_xr7_q)={vdd} v(xdut.xcol9_xr7_qb)=0
.nodeset v(xdut.xcol9_xr8_q)=0 v(xdut.xcol9_xr8_qb)={vdd} v(xdut.xcol9_xr9_q)={vdd} v(xdut.xcol9_xr9_qb)=0
.nodeset v(xdut.xcol9_xr10_q)=0 v(xdut.xcol9_xr10_qb)={vdd} v(xdut.xcol9_xr11_q)={vdd} v(xdut.xcol9_xr11_qb)=0
.nodeset v(xdut.xcol9_xr12_q)=0 v(xdut.xcol9_xr12_qb)={vdd} v(xdut.xcol9_xr13_q)={vdd} v(xdut.xcol9_xr13_qb)=0
.nodeset v(xdut.xcol9_xr14_q)=0 v(xdut.xcol9_xr14_qb)={vdd} v(xdut.xcol9_xr15_q)={vdd} v(xdut.xcol9_xr15_qb)=0
.nodeset v(xdut.xcol10_xr0_q)={vdd} v(xdut.xcol10_xr0_qb)=0 v(xdut.xcol10_xr1_q)=0 v(xdut.xcol10_xr1_qb)={vdd}
.nodeset v(xdut.xcol10_xr2_q)={vdd} v(xdut.xcol10_xr2_qb)=0 v(xdut.xcol10_xr3_q)=0 v(xdut.xcol10_xr3_qb)={vdd}
.nodeset v(xdut.xcol10_xr4_q)={vdd} v(xdut.xcol10_xr4_qb)=0 v(xdut.xcol10_xr5_q)=0 v(xdut.xcol10_xr5_qb)={vdd}
.nodeset v(xdut.xcol10_xr6_q)={vdd} v(xdut.xcol10_xr6_qb)=0 v(xdut.xcol10_xr7_q)=0 v(xdut.xcol10_xr7_qb)={vdd}
.nodeset v(xdut.xcol10_xr8_q)={vdd} v(xdut.xcol10_xr8_qb)=0 v(xdut.xcol10_xr9_q)=0 v(xdut.xcol10_xr9_qb)={vdd}
.nodeset v(xdut.xcol10_xr10_q)={vdd} v(xdut.xcol10_xr10_qb)=0 v(xdut.xcol10_xr11_q)=0 v(xdut.xcol10_xr11_qb)={vdd}
.nodeset v(xdut.xcol10_xr12_q)={vdd} v(xdut.xcol10_xr12_qb)=0 v(xdut.xcol10_xr13_q)=0 v(xdut.xcol10_xr13_qb)={vdd}
.nodeset v(xdut.xcol10_xr14_q)={vdd} v(xdut.xcol10_xr14_qb)=0 v(xdut.xcol10_xr15_q)=0 v(xdut.xcol10_xr15_qb)={vdd}
.nodeset v(xdut.xcol11_xr0_q)=0 v(xdut.xcol11_xr0_qb)={vdd} v(xdut.xcol11_xr1_q)={vdd} v(xdut.xcol11_xr1_qb)=0
.nodeset v(xdut.xcol11_xr2_q)=0 v(xdut.xcol11_xr2_qb)={vdd} v(xdut.xcol11_xr3_q)={vdd} v(xdut.xcol11_xr3_qb)=0
.nodeset v(xdut.xcol11_xr4_q)=0 v(xdut.xcol11_xr4_qb)={vdd} v(xdut.xcol11_xr5_q)={vdd} v(xdut.xcol11_xr5_qb)=0
.nodeset v(xdut.xcol11_xr6_q)=0 v(xdut.xcol11_xr6_qb)={vdd} v(xdut.xcol11_xr7_q)={vdd} v(xdut.xcol11_xr7_qb)=0
.nodeset v(xdut.xcol11_xr8_q)=0 v(xdut.xcol11_xr8_qb)={vdd} v(xdut.xcol11_xr9_q)={vdd} v(xdut.xcol11_xr9_qb)=0
.nodeset v(xdut.xcol11_xr10_q)=0 v(xdut.xcol11_xr10_qb)={vdd} v(xdut.xcol11_xr11_q)={vdd} v(xdut.xcol11_xr11_qb)=0
.nodeset v(xdut.xcol11_xr12_q)=0 v(xdut.xcol11_xr12_qb)={vdd} v(xdut.xcol11_xr13_q)={vdd} v(xdut.xcol11_xr13_qb)=0
.nodeset v(xdut.xcol11_xr14_q)=0 v(xdut.xcol11_xr14_qb)={vdd} v(xdut.xcol11_xr15_q)={vdd} v(xdut.xcol11_xr15_qb)=0
.nodeset v(xdut.xcol12_xr0_q)={vdd} v(xdut.xcol12_xr0_qb)=0 v(xdut.xcol12_xr1_q)=0 v(xdut.xcol12_xr1_qb)={vdd}
.nodeset v(xdut.xcol12_xr2_q)={vdd} v(xdut.xcol12_xr2_qb)=0 v(xdut.xcol12_xr3_q)=0 v(xdut.xcol12_xr3_qb)={vdd}
.nodeset v(xdut.xcol12_xr4_q)={vdd} v(xdut.xcol12_xr4_qb)=0 v(xdut.xcol12_xr5_q)=0 v(xdut.xcol12_xr5_qb)={vdd}
.nodeset v(xdut.xcol12_xr6_q)={vdd} v(xdut.xcol12_xr6_qb)=0 v(xdut.xcol12_xr7_q)=0 v(xdut.xcol12_xr7_qb)={vdd}
.nodeset v(xdut.xcol12_xr8_q)={vdd} v(xdut.xcol12_xr8_qb)=0 v(xdut.xcol12_xr9_q)=0 v(xdut.xcol12_xr9_qb)={vdd}
.nodeset v(xdut.xcol12_xr10_q)={vdd} v(xdut.xcol12_xr10_qb)=0 v(xdut.xcol12_xr11_q)=0 v(xdut.xcol12_xr11_qb)={vdd}
.nodeset v(xdut.xcol12_xr12_q)={vdd} v(xdut.xcol12_xr12_qb)=0 v(xdut.xcol12_xr13_q)=0 v(xdut.xcol12_xr13_qb)={vdd}
.nodeset v(xdut.xcol12_xr14_q)={vdd} v(xdut.xcol12_xr14_qb)=0 v(xdut.xcol12_xr15_q)=0 v(xdut.xcol12_xr15_qb)={vdd}
.nodeset v(xdut.xcol13_xr0_q)=0 v(xdut.xcol13_xr0_qb)={vdd} v(xdut.xcol13_xr1_q)={vdd} v(xdut.xcol13_xr1_qb)=0
.nodeset v(xdut.xcol13_xr2_q)=0 v(xdut.xcol13_xr2_qb)={vdd} v(xdut.xcol13_xr3_q)={vdd} v(xdut.xcol13_xr3_qb)=0
.nodeset v(xdut.xcol13_xr4_q)=0 v(xdut.xcol13_xr4_qb)={vdd} v(xdut.xcol13_xr5_q)={vdd} v(xdut.xcol13_xr5_qb)=0
.nodeset v(xdut.xcol13_xr6_q)=0 v(xdut.xcol13_xr6_qb)={vdd} v(xdut.xcol13_xr7_q)={vdd} v(xdut.xcol13_xr7_qb)=0
.nodeset v(xdut.xcol13_xr8_q)=0 v(xdut.xcol13_xr8_qb)={vdd} v(xdut.xcol13_xr9_q)={vdd} v(xdut.xcol13_xr9_qb)=0
.nodeset v(xdut.xcol13_xr10_q)=0 v(xdut.xcol13_xr10_qb)={vdd} v(xdut.xcol13_xr11_q)={vdd} v(xdut.xcol13_xr11_qb)=0
.nodeset v(xdut.xcol13_xr12_q)=0 v(xdut.xcol13_xr12_qb)={vdd} v(xdut.xcol13_xr13_q)={vdd} v(xdut.xcol13_xr13_qb)=0
.nodeset v(xdut.xcol13_xr14_q)=0 v(xdut.xcol13_xr14_qb)={vdd} v(xdut.xcol13_xr15_q)={vdd} v(xdut.xcol13_xr15_qb)=0
.nodeset v(xdut.xcol14_xr0_q)={vdd} v(xdut.xcol14_xr0_qb)=0 v(xdut.xcol14_xr1_q)=0 v(xdut.xcol14_xr1_qb)={vdd}
.nodeset v(xdut.xcol14_xr2_q)={vdd} v(xdut.xcol14_xr2_qb)=0 v(xdut.xcol14_xr3_q)=0 v(xdut.xcol14_xr3_qb)={vdd}
.nodeset v(xdut.xcol14_xr4_q)={vdd} v(xdut.xcol14_xr4_qb)=0 v(xdut.xcol14_xr5_q)=0 v(xdut.xcol14_xr5_qb)={vdd}
.nodeset v(xdut.xcol14_xr6_q)={vdd} v(xdut.xcol14_xr6_qb)=0 v(xdut.xcol14_xr7_q)=0 v(xdut.xcol14_xr7_qb)={vdd}
.nodeset v(xdut.xcol14_xr8_q)={vdd} v(xdut.xcol14_xr8_qb)=0 v(xdut.xcol14_xr9_q)=0 v(xdut.xcol14_xr9_qb)={vdd}
.nodeset v(xdut.xcol14_xr10_q)={vdd} v(xdut.xcol14_xr10_qb)=0 v(xdut.xcol14_xr11_q)=0 v(xdut.xcol14_xr11_qb)={vdd}
.nodeset v(xdut.xcol14_xr12_q)={vdd} v(xdut.xcol14_xr12_qb)=0 v(xdut.xcol14_xr13_q)=0 v(xdut.xcol14_xr13_qb)={vdd}
.nodeset v(xdut.xcol14_xr14_q)={vdd} v(xdut.xcol14_xr14_qb)=0 v(xdut.xcol14_xr15_q)=0 v(xdut.xcol14_xr15_qb)={vdd}
.nodeset v(xdut.xcol15_xr0_q)=0 v(xdut.xcol15_xr0_qb)={vdd} v(xdut.xcol15_xr1_q)={vdd} v(xdut.xcol15_xr1_qb)=0
.nodeset v(xdut.xcol15_xr2_q)=0 v(xdut.xcol15_xr2_qb)={vdd} v(xdut.xcol15_xr3_q)={vdd} v(xdut.xcol15_xr3_qb)=0
.nodeset v(xdut.xcol15_xr4_q)=0 v(xdut.xcol15_xr4_qb)={vdd} v(xdut.xcol15_xr5_q)={vdd} v(xdut.xcol15_xr5_qb)=0
.nodeset v(xdut.xcol15_xr6_q)=0 v(xdut.xcol15_xr6_qb)={vdd} v(xdut.xcol15_xr7_q)={vdd} v(xdut.xcol15_xr7_qb)=0
.nodeset v(xdut.xcol15_xr8_q)=0 v(xdut.xcol15_xr8_qb)={vdd} v(xdut.xcol15_xr9_q)={vdd} v(xdut.xcol15_xr9_qb)=0
.nodeset v(xdut.xcol15_xr10_q)=0 v(xdut.xcol15_xr10_qb)={vdd} v(xdut.xcol15_xr11_q)={vdd} v(xdut.xcol15_xr11_qb)=0
.nodeset v(xdut.xcol15_xr12_q)=0 v(xdut.xcol15_xr12_qb)={vdd} v(xdut.xcol15_xr13_q)={vdd} v(xdut.xcol15_xr13_qb)=0
.nodeset v(xdut.xcol15_xr14_q)=0 v(xdut.xcol15_xr14_qb)={vdd} v(xdut.xcol15_xr15_q)={vdd} v(xdut.xcol15_xr15_qb)=0

* --- transient and figures ------------------------------------------------------------------------
.control
* A step limit of 10 ps gave the same figure within 0.01 fF in twice the time.
save v(ml0) i(vml)
tran 0.5n 12n

meas tran v_start  find v(ml0) at=1n
meas tran v_end    find v(ml0) at=11n
meas tran i_off    find i(vml) at=1n
meas tran i_mid    find i(vml) at=6n

* figures, in this order
let c_ml_ff = 1e15 * i_mid / ((v_start - v_end) / 10e-9)
let off_na  = -1e9 * i_off
print c_ml_ff
print off_na
.endc
.end
