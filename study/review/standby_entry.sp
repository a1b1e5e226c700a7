* ------------------------------------------------------------------------------------------------
* standby_entry.sp -- standby entry order on a 16-cell column
* ------------------------------------------------------------------------------------------------

* --- models ---------------------------------------------------------------------------------------
* fs_125 as written; run.sh writes the other corners, footers and modes.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice fs
.temp 125
.include bcam_cell.spice
.option gmin=1e-15 method=gear abstol=1e-14 chgtol=1e-17

* --- timing ---------------------------------------------------------------------------------------
* modes (.param mode):
*   0  order A: wake falls at 1.8 V, vgnd settles for ts, then vdd falls to 0.9 V
*   1  order B: vdd falls to 0.9 V with wake = 1, then wake falls tg later
*   2  settle: wake falls at 1.8 V and vdd stays there for tlong
* Orders A and B end with the same wake-up: vdd to 1.8 V, then wake rises tg later.
.param mode=0
* ts = 1 ms is 3x the slowest 99 % settle of vgnd at 1.8 V in mode 2 (330 us, std5 at ff_125).
.param tidle=1u te=10n tr=0.9u tg=0.1u ts=1m tsb=20m tlong=100m
.param twf={mode==1 ? tidle+tr+tg : tidle}
.param tvf={mode==0 ? tidle+te+ts : (mode==1 ? tidle : 10)}
.param tvu={mode==2 ? 20 : tidle+te+ts+tr+tsb}
.param twu={tvu+tr+tg}
.param tstop={mode==2 ? tidle+te+tlong : twu+te+tidle}
.param tmx={mode==2 ? tlong/2000 : 2u}
.tran 1n {tstop} 0 {tmx}

* --- footers --------------------------------------------------------------------------------------
.subckt footer_lvt60 vgnd wake vss
Xf vgnd wake vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 mult=1 m=1
.ends footer_lvt60
.subckt footer_std5 vgnd wake vss
Xf vgnd wake vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=10 ad=0.725 as=0.87 pd=7.9 ps=9.48 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
.ends footer_std5
* 10 fingers of wf um, for the sweep
.subckt footer_stdw vgnd wake vss wf=0.5
Xf vgnd wake vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={10*wf} nf=10 ad={5*wf*0.29} as={6*wf*0.29} pd={10*(wf+0.29)} ps={12*(wf+0.29)} nrd={0.029/wf} nrs={0.029/wf} sa=0 sb=0 sd=0 mult=1 m=1
.ends footer_stdw

* --- supply and wake ------------------------------------------------------------------------------
* wake is a vdd-domain signal of the controller, so it follows vdd while high.
Vdd vdd 0 PWL(0 1.8 {tvf} 1.8 {tvf+tr} 0.9 {tvu} 0.9 {tvu+tr} 1.8 {tvu+tr+1} 1.8)
Vwen wen 0 PWL(0 1 {twf} 1 {twf+te} 0 {twu} 0 {twu+te} 1 {twu+te+1} 1)
Bwake wake 0 V = v(vdd) * v(wen)
Xfoot vgnd wake 0 footer_lvt60
* times read back in .control
Vpm pmode 0 {mode}
Vptwf ptwf 0 {twf}
Vptvf ptvf 0 {tvf}
Vptvu ptvu 0 {tvu}

* --- column ---------------------------------------------------------------------------------------
X0 vdd vdd 0 0 0 0 vgnd vdd 0 bcam_cell
X1 vdd vdd 0 0 0 0 vgnd vdd 0 bcam_cell
X2 vdd vdd 0 0 0 0 vgnd vdd 0 bcam_cell
X3 vdd vdd 0 0 0 0 vgnd vdd 0 bcam_cell
X4 vdd vdd 0 0 0 0 vgnd vdd 0 bcam_cell
X5 vdd vdd 0 0 0 0 vgnd vdd 0 bcam_cell
X6 vdd vdd 0 0 0 0 vgnd vdd 0 bcam_cell
X7 vdd vdd 0 0 0 0 vgnd vdd 0 bcam_cell
X8 vdd vdd 0 0 0 0 vgnd vdd 0 bcam_cell
X9 vdd vdd 0 0 0 0 vgnd vdd 0 bcam_cell
X10 vdd vdd 0 0 0 0 vgnd vdd 0 bcam_cell
X11 vdd vdd 0 0 0 0 vgnd vdd 0 bcam_cell
X12 vdd vdd 0 0 0 0 vgnd vdd 0 bcam_cell
X13 vdd vdd 0 0 0 0 vgnd vdd 0 bcam_cell
X14 vdd vdd 0 0 0 0 vgnd vdd 0 bcam_cell
X15 vdd vdd 0 0 0 0 vgnd vdd 0 bcam_cell

* --- checkerboard ---------------------------------------------------------------------------------
.ic v(x0.q)=1.8 v(x0.qb)=0
.ic v(x1.q)=0 v(x1.qb)=1.8
.ic v(x2.q)=1.8 v(x2.qb)=0
.ic v(x3.q)=0 v(x3.qb)=1.8
.ic v(x4.q)=1.8 v(x4.qb)=0
.ic v(x5.q)=0 v(x5.qb)=1.8
.ic v(x6.q)=1.8 v(x6.qb)=0
.ic v(x7.q)=0 v(x7.qb)=1.8
.ic v(x8.q)=1.8 v(x8.qb)=0
.ic v(x9.q)=0 v(x9.qb)=1.8
.ic v(x10.q)=1.8 v(x10.qb)=0
.ic v(x11.q)=0 v(x11.qb)=1.8
.ic v(x12.q)=1.8 v(x12.qb)=0
.ic v(x13.q)=0 v(x13.qb)=1.8
.ic v(x14.q)=1.8 v(x14.qb)=0
.ic v(x15.q)=0 v(x15.qb)=1.8

* --- measures -------------------------------------------------------------------------------------
.control
run
let mode = v(pmode)[0]
let twf = v(ptwf)[0]
let tvf = v(ptvf)[0]
let tvu = v(ptvu)[0]
let nlast = length(time) - 1
let tend = time[nlast]
meas tran vgnd_pk max v(vgnd)
let hr = v(vdd) - v(vgnd)
meas tran hr_min min hr
echo "entry.vgnd_peak_v = $&vgnd_pk"
echo "entry.headroom_min_v = $&hr_min"
* the same split by phase: idle, entry and standby (0 to the start of wake-up) / wake-up to the end
if mode < 2
  meas tran vgnd_pk_es max v(vgnd) from=0 to=$&tvu
  meas tran hr_min_es min hr from=0 to=$&tvu
  meas tran vgnd_pk_wu max v(vgnd) from=$&tvu to=$&tend
  meas tran hr_min_wu min hr from=$&tvu to=$&tend
  let tvfe = tvf + 0.9u
  meas tran vgnd_vf find v(vgnd) at=$&tvf
  meas tran vgnd_vfe find v(vgnd) at=$&tvfe
  echo "phase.entry_standby.vgnd_peak_v = $&vgnd_pk_es"
  echo "phase.entry_standby.headroom_min_v = $&hr_min_es"
  echo "phase.wakeup.vgnd_peak_v = $&vgnd_pk_wu"
  echo "phase.wakeup.headroom_min_v = $&hr_min_wu"
  echo "phase.vdd_fall.vgnd_start_v = $&vgnd_vf"
  echo "phase.vdd_fall.vgnd_end_v = $&vgnd_vfe"
end
let d0 = abs(v(x0.q) - v(x0.qb))
meas tran dm0 min d0
let d1 = abs(v(x1.q) - v(x1.qb))
meas tran dm1 min d1
let d2 = abs(v(x2.q) - v(x2.qb))
meas tran dm2 min d2
let d3 = abs(v(x3.q) - v(x3.qb))
meas tran dm3 min d3
let d4 = abs(v(x4.q) - v(x4.qb))
meas tran dm4 min d4
let d5 = abs(v(x5.q) - v(x5.qb))
meas tran dm5 min d5
let d6 = abs(v(x6.q) - v(x6.qb))
meas tran dm6 min d6
let d7 = abs(v(x7.q) - v(x7.qb))
meas tran dm7 min d7
let d8 = abs(v(x8.q) - v(x8.qb))
meas tran dm8 min d8
let d9 = abs(v(x9.q) - v(x9.qb))
meas tran dm9 min d9
let d10 = abs(v(x10.q) - v(x10.qb))
meas tran dm10 min d10
let d11 = abs(v(x11.q) - v(x11.qb))
meas tran dm11 min d11
let d12 = abs(v(x12.q) - v(x12.qb))
meas tran dm12 min d12
let d13 = abs(v(x13.q) - v(x13.qb))
meas tran dm13 min d13
let d14 = abs(v(x14.q) - v(x14.qb))
meas tran dm14 min d14
let d15 = abs(v(x15.q) - v(x15.qb))
meas tran dm15 min d15
compose dall values $&dm0 $&dm1 $&dm2 $&dm3 $&dm4 $&dm5 $&dm6 $&dm7 $&dm8 $&dm9 $&dm10 $&dm11 $&dm12 $&dm13 $&dm14 $&dm15
let dq_min = vecmin(dall)
echo "entry.dq_min_v = $&dq_min"
if mode < 2
  let tsbe = tvu - 1n
  meas tran vgnd_sbe find v(vgnd) at=$&tsbe
  meas tran hr_sbe find hr at=$&tsbe
  meas tran ds0 find d0 at=$&tsbe
  meas tran ds1 find d1 at=$&tsbe
  meas tran ds2 find d2 at=$&tsbe
  meas tran ds3 find d3 at=$&tsbe
  meas tran ds4 find d4 at=$&tsbe
  meas tran ds5 find d5 at=$&tsbe
  meas tran ds6 find d6 at=$&tsbe
  meas tran ds7 find d7 at=$&tsbe
  meas tran ds8 find d8 at=$&tsbe
  meas tran ds9 find d9 at=$&tsbe
  meas tran ds10 find d10 at=$&tsbe
  meas tran ds11 find d11 at=$&tsbe
  meas tran ds12 find d12 at=$&tsbe
  meas tran ds13 find d13 at=$&tsbe
  meas tran ds14 find d14 at=$&tsbe
  meas tran ds15 find d15 at=$&tsbe
  compose dsall values $&ds0 $&ds1 $&ds2 $&ds3 $&ds4 $&ds5 $&ds6 $&ds7 $&ds8 $&ds9 $&ds10 $&ds11 $&ds12 $&ds13 $&ds14 $&ds15
  let dq_sbe = vecmin(dsall)
  let tsbm = tvu - 10m
  meas tran vgnd_sbm find v(vgnd) at=$&tsbm
  echo "entry.vgnd_standby_end_minus_10ms_v = $&vgnd_sbm"
  echo "entry.vgnd_standby_end_v = $&vgnd_sbe"
  echo "entry.headroom_standby_end_v = $&hr_sbe"
  echo "entry.dq_standby_end_v = $&dq_sbe"
  if mode = 0
    let tsete = tvf - 1n
    meas tran vgnd_set find v(vgnd) at=$&tsete
    echo "entry.vgnd_settle_end_v = $&vgnd_set"
    meas tran dt0 find d0 at=$&tsete
    meas tran dt1 find d1 at=$&tsete
    meas tran dt2 find d2 at=$&tsete
    meas tran dt3 find d3 at=$&tsete
    meas tran dt4 find d4 at=$&tsete
    meas tran dt5 find d5 at=$&tsete
    meas tran dt6 find d6 at=$&tsete
    meas tran dt7 find d7 at=$&tsete
    meas tran dt8 find d8 at=$&tsete
    meas tran dt9 find d9 at=$&tsete
    meas tran dt10 find d10 at=$&tsete
    meas tran dt11 find d11 at=$&tsete
    meas tran dt12 find d12 at=$&tsete
    meas tran dt13 find d13 at=$&tsete
    meas tran dt14 find d14 at=$&tsete
    meas tran dt15 find d15 at=$&tsete
    compose dtall values $&dt0 $&dt1 $&dt2 $&dt3 $&dt4 $&dt5 $&dt6 $&dt7 $&dt8 $&dt9 $&dt10 $&dt11 $&dt12 $&dt13 $&dt14 $&dt15
    let dq_set = vecmin(dtall)
    echo "entry.dq_settle_end_v = $&dq_set"
  end
  let flips = 0
  let s0 = v(x0.q)[0] - v(x0.qb)[0]
  let s1 = v(x0.q)[nlast] - v(x0.qb)[nlast]
  if s0 * s1 < 0
    let flips = flips + 1
  end
  let s0 = v(x1.q)[0] - v(x1.qb)[0]
  let s1 = v(x1.q)[nlast] - v(x1.qb)[nlast]
  if s0 * s1 < 0
    let flips = flips + 1
  end
  let s0 = v(x2.q)[0] - v(x2.qb)[0]
  let s1 = v(x2.q)[nlast] - v(x2.qb)[nlast]
  if s0 * s1 < 0
    let flips = flips + 1
  end
  let s0 = v(x3.q)[0] - v(x3.qb)[0]
  let s1 = v(x3.q)[nlast] - v(x3.qb)[nlast]
  if s0 * s1 < 0
    let flips = flips + 1
  end
  let s0 = v(x4.q)[0] - v(x4.qb)[0]
  let s1 = v(x4.q)[nlast] - v(x4.qb)[nlast]
  if s0 * s1 < 0
    let flips = flips + 1
  end
  let s0 = v(x5.q)[0] - v(x5.qb)[0]
  let s1 = v(x5.q)[nlast] - v(x5.qb)[nlast]
  if s0 * s1 < 0
    let flips = flips + 1
  end
  let s0 = v(x6.q)[0] - v(x6.qb)[0]
  let s1 = v(x6.q)[nlast] - v(x6.qb)[nlast]
  if s0 * s1 < 0
    let flips = flips + 1
  end
  let s0 = v(x7.q)[0] - v(x7.qb)[0]
  let s1 = v(x7.q)[nlast] - v(x7.qb)[nlast]
  if s0 * s1 < 0
    let flips = flips + 1
  end
  let s0 = v(x8.q)[0] - v(x8.qb)[0]
  let s1 = v(x8.q)[nlast] - v(x8.qb)[nlast]
  if s0 * s1 < 0
    let flips = flips + 1
  end
  let s0 = v(x9.q)[0] - v(x9.qb)[0]
  let s1 = v(x9.q)[nlast] - v(x9.qb)[nlast]
  if s0 * s1 < 0
    let flips = flips + 1
  end
  let s0 = v(x10.q)[0] - v(x10.qb)[0]
  let s1 = v(x10.q)[nlast] - v(x10.qb)[nlast]
  if s0 * s1 < 0
    let flips = flips + 1
  end
  let s0 = v(x11.q)[0] - v(x11.qb)[0]
  let s1 = v(x11.q)[nlast] - v(x11.qb)[nlast]
  if s0 * s1 < 0
    let flips = flips + 1
  end
  let s0 = v(x12.q)[0] - v(x12.qb)[0]
  let s1 = v(x12.q)[nlast] - v(x12.qb)[nlast]
  if s0 * s1 < 0
    let flips = flips + 1
  end
  let s0 = v(x13.q)[0] - v(x13.qb)[0]
  let s1 = v(x13.q)[nlast] - v(x13.qb)[nlast]
  if s0 * s1 < 0
    let flips = flips + 1
  end
  let s0 = v(x14.q)[0] - v(x14.qb)[0]
  let s1 = v(x14.q)[nlast] - v(x14.qb)[nlast]
  if s0 * s1 < 0
    let flips = flips + 1
  end
  let s0 = v(x15.q)[0] - v(x15.qb)[0]
  let s1 = v(x15.q)[nlast] - v(x15.qb)[nlast]
  if s0 * s1 < 0
    let flips = flips + 1
  end
  echo "entry.flips = $&flips"
  meas tran dq_after find d0 at=$&tend
  echo "entry.dq_after_wakeup_v = $&dq_after"
else
  let vfin = v(vgnd)[nlast]
  echo "settle.vgnd_final_v = $&vfin"
  let tt = twf + 10n + 1u
  meas tran vs1us find v(vgnd) at=$&tt
  echo "settle.vgnd_1us_v = $&vs1us"
  let tt = twf + 10n + 10u
  meas tran vs10us find v(vgnd) at=$&tt
  echo "settle.vgnd_10us_v = $&vs10us"
  let tt = twf + 10n + 100u
  meas tran vs100us find v(vgnd) at=$&tt
  echo "settle.vgnd_100us_v = $&vs100us"
  let tt = twf + 10n + 1m
  meas tran vs1ms find v(vgnd) at=$&tt
  echo "settle.vgnd_1ms_v = $&vs1ms"
  let tt = twf + 10n + 10m
  meas tran vs10ms find v(vgnd) at=$&tt
  echo "settle.vgnd_10ms_v = $&vs10ms"
  let tt = twf + 10n + 50m
  meas tran vs50ms find v(vgnd) at=$&tt
  echo "settle.vgnd_50ms_v = $&vs50ms"
  let v90 = 0.9 * vfin
  let v99 = 0.99 * vfin
  meas tran t90 when v(vgnd)=$&v90 rise=1
  meas tran t99 when v(vgnd)=$&v99 rise=1
  let t90us = (t90 - twf) * 1e6
  let t99us = (t99 - twf) * 1e6
  echo "settle.t90_us = $&t90us"
  echo "settle.t99_us = $&t99us"
end
quit
.endc
.end
