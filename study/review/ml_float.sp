* ------------------------------------------------------------------------------------------------
* ml_float.sp -- hold time of a floating full-match ml
* ------------------------------------------------------------------------------------------------

* --- models ---------------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include bcam_cell.spice
.option gmin=1e-15 method=gear

Vdd vdd 0 1.8
* mlpre_b: precharge on until 2 ns, then off (100 ps edge)
Vpre mlpre_b 0 PWL(0 0 2n 0 2.1n 1.8)
* search lines: s1 rises at se (2.2 ns, 100 ps edge); s0 stays low
Vs1 s1 0 PWL(0 0 2.2n 0 2.3n 1.8)
Vs0 s0 0 0

* precharge pfets
Xprew mlw mlpre_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
Xpre0 ml0 mlpre_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
* ml wiring estimate of row mlw: 16 cells x about 4 um x about 0.15 fF/um, with a sense gate
Cw mlw 0 10f
Xw0 vdd vdd 0 s1 s0 mlw 0 vdd 0 bcam_cell
Xw1 vdd vdd 0 s0 s1 mlw 0 vdd 0 bcam_cell
Xw2 vdd vdd 0 s1 s0 mlw 0 vdd 0 bcam_cell
Xw3 vdd vdd 0 s0 s1 mlw 0 vdd 0 bcam_cell
Xw4 vdd vdd 0 s1 s0 mlw 0 vdd 0 bcam_cell
Xw5 vdd vdd 0 s0 s1 mlw 0 vdd 0 bcam_cell
Xw6 vdd vdd 0 s1 s0 mlw 0 vdd 0 bcam_cell
Xw7 vdd vdd 0 s0 s1 mlw 0 vdd 0 bcam_cell
Xw8 vdd vdd 0 s1 s0 mlw 0 vdd 0 bcam_cell
Xw9 vdd vdd 0 s0 s1 mlw 0 vdd 0 bcam_cell
Xw10 vdd vdd 0 s1 s0 mlw 0 vdd 0 bcam_cell
Xw11 vdd vdd 0 s0 s1 mlw 0 vdd 0 bcam_cell
Xw12 vdd vdd 0 s1 s0 mlw 0 vdd 0 bcam_cell
Xw13 vdd vdd 0 s0 s1 mlw 0 vdd 0 bcam_cell
Xw14 vdd vdd 0 s1 s0 mlw 0 vdd 0 bcam_cell
Xw15 vdd vdd 0 s0 s1 mlw 0 vdd 0 bcam_cell
* row ml0, no wiring
X00 vdd vdd 0 s1 s0 ml0 0 vdd 0 bcam_cell
X01 vdd vdd 0 s0 s1 ml0 0 vdd 0 bcam_cell
X02 vdd vdd 0 s1 s0 ml0 0 vdd 0 bcam_cell
X03 vdd vdd 0 s0 s1 ml0 0 vdd 0 bcam_cell
X04 vdd vdd 0 s1 s0 ml0 0 vdd 0 bcam_cell
X05 vdd vdd 0 s0 s1 ml0 0 vdd 0 bcam_cell
X06 vdd vdd 0 s1 s0 ml0 0 vdd 0 bcam_cell
X07 vdd vdd 0 s0 s1 ml0 0 vdd 0 bcam_cell
X08 vdd vdd 0 s1 s0 ml0 0 vdd 0 bcam_cell
X09 vdd vdd 0 s0 s1 ml0 0 vdd 0 bcam_cell
X010 vdd vdd 0 s1 s0 ml0 0 vdd 0 bcam_cell
X011 vdd vdd 0 s0 s1 ml0 0 vdd 0 bcam_cell
X012 vdd vdd 0 s1 s0 ml0 0 vdd 0 bcam_cell
X013 vdd vdd 0 s0 s1 ml0 0 vdd 0 bcam_cell
X014 vdd vdd 0 s1 s0 ml0 0 vdd 0 bcam_cell
X015 vdd vdd 0 s0 s1 ml0 0 vdd 0 bcam_cell

* --- checkerboard ---------------------------------------------------------------------------------
* The search data equal the data stored, so every g stays low and ml floats with no keeper once its
* precharge turns off.
.ic v(xw0.q)=1.8 v(xw0.qb)=0
.ic v(xw1.q)=0 v(xw1.qb)=1.8
.ic v(xw2.q)=1.8 v(xw2.qb)=0
.ic v(xw3.q)=0 v(xw3.qb)=1.8
.ic v(xw4.q)=1.8 v(xw4.qb)=0
.ic v(xw5.q)=0 v(xw5.qb)=1.8
.ic v(xw6.q)=1.8 v(xw6.qb)=0
.ic v(xw7.q)=0 v(xw7.qb)=1.8
.ic v(xw8.q)=1.8 v(xw8.qb)=0
.ic v(xw9.q)=0 v(xw9.qb)=1.8
.ic v(xw10.q)=1.8 v(xw10.qb)=0
.ic v(xw11.q)=0 v(xw11.qb)=1.8
.ic v(xw12.q)=1.8 v(xw12.qb)=0
.ic v(xw13.q)=0 v(xw13.qb)=1.8
.ic v(xw14.q)=1.8 v(xw14.qb)=0
.ic v(xw15.q)=0 v(xw15.qb)=1.8
.ic v(x00.q)=1.8 v(x00.qb)=0
.ic v(x01.q)=0 v(x01.qb)=1.8
.ic v(x02.q)=1.8 v(x02.qb)=0
.ic v(x03.q)=0 v(x03.qb)=1.8
.ic v(x04.q)=1.8 v(x04.qb)=0
.ic v(x05.q)=0 v(x05.qb)=1.8
.ic v(x06.q)=1.8 v(x06.qb)=0
.ic v(x07.q)=0 v(x07.qb)=1.8
.ic v(x08.q)=1.8 v(x08.qb)=0
.ic v(x09.q)=0 v(x09.qb)=1.8
.ic v(x010.q)=1.8 v(x010.qb)=0
.ic v(x011.q)=0 v(x011.qb)=1.8
.ic v(x012.q)=1.8 v(x012.qb)=0
.ic v(x013.q)=0 v(x013.qb)=1.8
.ic v(x014.q)=1.8 v(x014.qb)=0
.ic v(x015.q)=0 v(x015.qb)=1.8

* --- measures -------------------------------------------------------------------------------------
.control
tran 10p 1m 0 1u
* times in ns from se (s1 at 0.9 V, rising) until ml crosses: 1.65 V (150 mV droop), 1.05 V (a
* vdd/2 trip plus the 150 mV match margin), 0.9 V (vdd/2); -1 = not reached within 1 ms
let t150w = -1
let t105w = -1
let thalfw = -1
let t150o = -1
let t105o = -1
let thalfo = -1
meas tran t150w trig v(s1) val=0.9 rise=1 targ v(mlw) val=1.65 fall=1
meas tran t105w trig v(s1) val=0.9 rise=1 targ v(mlw) val=1.05 fall=1
meas tran thalfw trig v(s1) val=0.9 rise=1 targ v(mlw) val=0.9 fall=1
meas tran t150o trig v(s1) val=0.9 rise=1 targ v(ml0) val=1.65 fall=1
meas tran t105o trig v(s1) val=0.9 rise=1 targ v(ml0) val=1.05 fall=1
meas tran thalfo trig v(s1) val=0.9 rise=1 targ v(ml0) val=0.9 fall=1
meas tran mlmax find v(mlw) at=2.3n
meas tran v10n find v(mlw) at=12.25n
meas tran v100n find v(mlw) at=102.25n
meas tran v1u find v(mlw) at=1.00225u
meas tran v1m find v(mlw) at=1m
meas tran v1m0 find v(ml0) at=1m
let ns = 1e9
foreach n t150w t105w thalfw t150o t105o thalfo
  if $n > 0
    let $n = $n * 1e9
  end
end
echo "ml_float.mlw.t150_ns = $&t150w"
echo "ml_float.mlw.t1v05_ns = $&t105w"
echo "ml_float.mlw.thalf_ns = $&thalfw"
echo "ml_float.ml0.t150_ns = $&t150o"
echo "ml_float.ml0.t1v05_ns = $&t105o"
echo "ml_float.ml0.thalf_ns = $&thalfo"
echo "ml_float.mlw.v_se_v = $&mlmax"
echo "ml_float.mlw.v_10ns_v = $&v10n"
echo "ml_float.mlw.v_100ns_v = $&v100n"
echo "ml_float.mlw.v_1us_v = $&v1u"
echo "ml_float.mlw.v_1ms_v = $&v1m"
echo "ml_float.ml0.v_1ms_v = $&v1m0"
quit
.endc
.end
