* ------------------------------------------------------------------------------------------------
* sense_trip.sp -- DC trip point of ml_sense at two supplies
* ------------------------------------------------------------------------------------------------

* --- options --------------------------------------------------------------------------------------
* The runner (drovel/lib/ngspice.tcl) adds the models, .temp, ml_sense and the parameter vdd.

* --- supplies and inputs --------------------------------------------------------------------------
* Each sense has a supply of its own, with mlpre_b and wake at that supply, so the precharge and
* the clamp are off and ml is set by its source alone. One sweep of frac from 0 to 1 takes each
* ml from 0 to its own supply, in steps of 0.9 mV at vdd = 1.8 V.
Vtnom  tnom   0 {vdd}
Vtlow  tlow   0 {vdd-0.1}
Vvss   vss    0 0
Vfrac  frac   0 0
Emlnom mlnom  0 frac 0 {vdd}
Emllow mllow  0 frac 0 {vdd-0.1}

* --- senses ---------------------------------------------------------------------------------------
xnom   mlnom tnom tnom mnom tnom vss ml_sense
xlow   mllow tlow tlow mlow tlow vss ml_sense

* --- sweep and figures ----------------------------------------------------------------------------
* match follows ml through two inverters, so it rises once as ml rises. A sense whose match never
* crosses half its supply fails its measure, which voids the run.
.control
save v(tnom) v(tlow) v(mnom) v(mlow)
dc Vfrac 0 1 0.5m

let nom_v    = v(tnom)[0]
let low_v    = v(tlow)[0]
let half_nom = 0.5 * nom_v
let half_low = 0.5 * low_v
meas dc frac_nom when v(mnom)=$&half_nom rise=1
meas dc frac_low when v(mlow)=$&half_low rise=1

* figures, in this order
let trip_mv     = 1000 * frac_nom * nom_v
let trip_low_mv = 1000 * frac_low * low_v
print trip_mv
print trip_low_mv
.endc
.end
