* ------------------------------------------------------------------------------------------------
* column_leakage.sp -- supply and bitline leakage of bcam_column
* ------------------------------------------------------------------------------------------------

* --- options --------------------------------------------------------------------------------------
* The runner (signoff or drovel/lib/ngspice.tcl) adds the models, .temp, bcam_column and the
* parameters vdd and vret. The column draws 0.4 pA at tt_27, so gmin and abstol sit far below it.
* ngspice resolves the current of a source shared by 16 cells to about 4 fA, 1% of that figure.
.option gmin=1e-18 abstol=1e-18

* Each operating point is a copy of the column on sources of its own, and one .op solves all three.

* --- footer on: standby at vret, wake low, vgnd0 floats -------------------------------------------
Vvdd_on  vdd_on  0 {vret}
Vvss_on  vss_on  0 0
Vbl_on   bl_on   0 {vret}
Vblb_on  blb_on  0 {vret}
Vsl_on   sl_on   0 0
Vslb_on  slb_on  0 0
Vwl_on   wl_on   0 0
Vml_on   ml_on   0 0
Vwake_on wake_on 0 0
xon bl_on blb_on sl_on slb_on
+ wl_on wl_on wl_on wl_on wl_on wl_on wl_on wl_on wl_on wl_on wl_on wl_on wl_on wl_on wl_on wl_on
+ ml_on ml_on ml_on ml_on ml_on ml_on ml_on ml_on ml_on ml_on ml_on ml_on ml_on ml_on ml_on ml_on
+ wake_on vdd_on vss_on bcam_column

* --- footer off: the same at vret with wake high, vgnd0 at vss ------------------------------------
Vvdd_off  vdd_off  0 {vret}
Vvss_off  vss_off  0 0
Vbl_off   bl_off   0 {vret}
Vblb_off  blb_off  0 {vret}
Vsl_off   sl_off   0 0
Vslb_off  slb_off  0 0
Vwl_off   wl_off   0 0
Vml_off   ml_off   0 0
Vwake_off wake_off 0 {vret}
xoff bl_off blb_off sl_off slb_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off
+ ml_off ml_off ml_off ml_off ml_off ml_off ml_off ml_off ml_off ml_off ml_off ml_off ml_off ml_off
+ ml_off ml_off
+ wake_off vdd_off vss_off bcam_column

* --- idle: vdd, wake and ml at vdd ----------------------------------------------------------------
Vvdd_idle  vdd_idle  0 {vdd}
Vvss_idle  vss_idle  0 0
Vbl_idle   bl_idle   0 {vdd}
Vblb_idle  blb_idle  0 {vdd}
Vsl_idle   sl_idle   0 0
Vslb_idle  slb_idle  0 0
Vwl_idle   wl_idle   0 0
Vml_idle   ml_idle   0 {vdd}
Vwake_idle wake_idle 0 {vdd}
xidle bl_idle blb_idle sl_idle slb_idle
+ wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ wl_idle wl_idle wl_idle wl_idle
+ ml_idle ml_idle ml_idle ml_idle ml_idle ml_idle ml_idle ml_idle ml_idle ml_idle ml_idle ml_idle
+ ml_idle ml_idle ml_idle ml_idle
+ wake_idle vdd_idle vss_idle bcam_column

* --- checkerboard: q = 1 in even rows, q = 0 in odd rows ------------------------------------------
* .op ignores .ic, so the data is set by .nodeset; the control block checks that it held.
.nodeset v(xon.xr0.q)={vret}  v(xon.xr0.qb)=0   v(xon.xr1.q)=0   v(xon.xr1.qb)={vret}
.nodeset v(xon.xr2.q)={vret}  v(xon.xr2.qb)=0   v(xon.xr3.q)=0   v(xon.xr3.qb)={vret}
.nodeset v(xon.xr4.q)={vret}  v(xon.xr4.qb)=0   v(xon.xr5.q)=0   v(xon.xr5.qb)={vret}
.nodeset v(xon.xr6.q)={vret}  v(xon.xr6.qb)=0   v(xon.xr7.q)=0   v(xon.xr7.qb)={vret}
.nodeset v(xon.xr8.q)={vret}  v(xon.xr8.qb)=0   v(xon.xr9.q)=0   v(xon.xr9.qb)={vret}
.nodeset v(xon.xr10.q)={vret} v(xon.xr10.qb)=0  v(xon.xr11.q)=0  v(xon.xr11.qb)={vret}
.nodeset v(xon.xr12.q)={vret} v(xon.xr12.qb)=0  v(xon.xr13.q)=0  v(xon.xr13.qb)={vret}
.nodeset v(xon.xr14.q)={vret} v(xon.xr14.qb)=0  v(xon.xr15.q)=0  v(xon.xr15.qb)={vret}

.nodeset v(xoff.xr0.q)={vret}  v(xoff.xr0.qb)=0  v(xoff.xr1.q)=0  v(xoff.xr1.qb)={vret}
.nodeset v(xoff.xr2.q)={vret}  v(xoff.xr2.qb)=0  v(xoff.xr3.q)=0  v(xoff.xr3.qb)={vret}
.nodeset v(xoff.xr4.q)={vret}  v(xoff.xr4.qb)=0  v(xoff.xr5.q)=0  v(xoff.xr5.qb)={vret}
.nodeset v(xoff.xr6.q)={vret}  v(xoff.xr6.qb)=0  v(xoff.xr7.q)=0  v(xoff.xr7.qb)={vret}
.nodeset v(xoff.xr8.q)={vret}  v(xoff.xr8.qb)=0  v(xoff.xr9.q)=0  v(xoff.xr9.qb)={vret}
.nodeset v(xoff.xr10.q)={vret} v(xoff.xr10.qb)=0 v(xoff.xr11.q)=0 v(xoff.xr11.qb)={vret}
.nodeset v(xoff.xr12.q)={vret} v(xoff.xr12.qb)=0 v(xoff.xr13.q)=0 v(xoff.xr13.qb)={vret}
.nodeset v(xoff.xr14.q)={vret} v(xoff.xr14.qb)=0 v(xoff.xr15.q)=0 v(xoff.xr15.qb)={vret}

.nodeset v(xidle.xr0.q)={vdd}  v(xidle.xr0.qb)=0  v(xidle.xr1.q)=0  v(xidle.xr1.qb)={vdd}
.nodeset v(xidle.xr2.q)={vdd}  v(xidle.xr2.qb)=0  v(xidle.xr3.q)=0  v(xidle.xr3.qb)={vdd}
.nodeset v(xidle.xr4.q)={vdd}  v(xidle.xr4.qb)=0  v(xidle.xr5.q)=0  v(xidle.xr5.qb)={vdd}
.nodeset v(xidle.xr6.q)={vdd}  v(xidle.xr6.qb)=0  v(xidle.xr7.q)=0  v(xidle.xr7.qb)={vdd}
.nodeset v(xidle.xr8.q)={vdd}  v(xidle.xr8.qb)=0  v(xidle.xr9.q)=0  v(xidle.xr9.qb)={vdd}
.nodeset v(xidle.xr10.q)={vdd} v(xidle.xr10.qb)=0 v(xidle.xr11.q)=0 v(xidle.xr11.qb)={vdd}
.nodeset v(xidle.xr12.q)={vdd} v(xidle.xr12.qb)=0 v(xidle.xr13.q)=0 v(xidle.xr13.qb)={vdd}
.nodeset v(xidle.xr14.q)={vdd} v(xidle.xr14.qb)=0 v(xidle.xr15.q)=0 v(xidle.xr15.qb)={vdd}

* --- operating point, hold check and figures ------------------------------------------------------
.control
op

* held swing, q - qb of each row signed by the checkerboard
* Keep these names written out: signoff maps them to the extracted nets, and cannot map a name
* built in a loop.
let held_on          = vector(16)
let held_on[0]       = v(xon.xr0.q)        - v(xon.xr0.qb)
let held_on[1]       = v(xon.xr1.qb)       - v(xon.xr1.q)
let held_on[2]       = v(xon.xr2.q)        - v(xon.xr2.qb)
let held_on[3]       = v(xon.xr3.qb)       - v(xon.xr3.q)
let held_on[4]       = v(xon.xr4.q)        - v(xon.xr4.qb)
let held_on[5]       = v(xon.xr5.qb)       - v(xon.xr5.q)
let held_on[6]       = v(xon.xr6.q)        - v(xon.xr6.qb)
let held_on[7]       = v(xon.xr7.qb)       - v(xon.xr7.q)
let held_on[8]       = v(xon.xr8.q)        - v(xon.xr8.qb)
let held_on[9]       = v(xon.xr9.qb)       - v(xon.xr9.q)
let held_on[10]      = v(xon.xr10.q)       - v(xon.xr10.qb)
let held_on[11]      = v(xon.xr11.qb)      - v(xon.xr11.q)
let held_on[12]      = v(xon.xr12.q)       - v(xon.xr12.qb)
let held_on[13]      = v(xon.xr13.qb)      - v(xon.xr13.q)
let held_on[14]      = v(xon.xr14.q)       - v(xon.xr14.qb)
let held_on[15]      = v(xon.xr15.qb)      - v(xon.xr15.q)

let held_off         = vector(16)
let held_off[0]      = v(xoff.xr0.q)       - v(xoff.xr0.qb)
let held_off[1]      = v(xoff.xr1.qb)      - v(xoff.xr1.q)
let held_off[2]      = v(xoff.xr2.q)       - v(xoff.xr2.qb)
let held_off[3]      = v(xoff.xr3.qb)      - v(xoff.xr3.q)
let held_off[4]      = v(xoff.xr4.q)       - v(xoff.xr4.qb)
let held_off[5]      = v(xoff.xr5.qb)      - v(xoff.xr5.q)
let held_off[6]      = v(xoff.xr6.q)       - v(xoff.xr6.qb)
let held_off[7]      = v(xoff.xr7.qb)      - v(xoff.xr7.q)
let held_off[8]      = v(xoff.xr8.q)       - v(xoff.xr8.qb)
let held_off[9]      = v(xoff.xr9.qb)      - v(xoff.xr9.q)
let held_off[10]     = v(xoff.xr10.q)      - v(xoff.xr10.qb)
let held_off[11]     = v(xoff.xr11.qb)     - v(xoff.xr11.q)
let held_off[12]     = v(xoff.xr12.q)      - v(xoff.xr12.qb)
let held_off[13]     = v(xoff.xr13.qb)     - v(xoff.xr13.q)
let held_off[14]     = v(xoff.xr14.q)      - v(xoff.xr14.qb)
let held_off[15]     = v(xoff.xr15.qb)     - v(xoff.xr15.q)

let held_idle        = vector(16)
let held_idle[0]     = v(xidle.xr0.q)      - v(xidle.xr0.qb)
let held_idle[1]     = v(xidle.xr1.qb)     - v(xidle.xr1.q)
let held_idle[2]     = v(xidle.xr2.q)      - v(xidle.xr2.qb)
let held_idle[3]     = v(xidle.xr3.qb)     - v(xidle.xr3.q)
let held_idle[4]     = v(xidle.xr4.q)      - v(xidle.xr4.qb)
let held_idle[5]     = v(xidle.xr5.qb)     - v(xidle.xr5.q)
let held_idle[6]     = v(xidle.xr6.q)      - v(xidle.xr6.qb)
let held_idle[7]     = v(xidle.xr7.qb)     - v(xidle.xr7.q)
let held_idle[8]     = v(xidle.xr8.q)      - v(xidle.xr8.qb)
let held_idle[9]     = v(xidle.xr9.qb)     - v(xidle.xr9.q)
let held_idle[10]    = v(xidle.xr10.q)     - v(xidle.xr10.qb)
let held_idle[11]    = v(xidle.xr11.qb)    - v(xidle.xr11.q)
let held_idle[12]    = v(xidle.xr12.q)     - v(xidle.xr12.qb)
let held_idle[13]    = v(xidle.xr13.qb)    - v(xidle.xr13.q)
let held_idle[14]    = v(xidle.xr14.q)     - v(xidle.xr14.qb)
let held_idle[15]    = v(xidle.xr15.qb)    - v(xidle.xr15.q)

* hold check
* Every cell must hold its sign with 90% of vdd less vgnd0. A cell that does not voids the run: the
* deck prints an error line and ngspice exits with code 2, so no figure of a lost checkerboard is
* read.
let swing_on         = v(vdd_on)   - v(xon.vgnd0)
let swing_off        = v(vdd_off)  - v(xoff.vgnd0)
let swing_idle       = v(vdd_idle) - v(xidle.vgnd0)
let lost = 0
foreach point on off idle
  let swing = swing_{$point}
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let held = held_{$point}[$i]
    if held lt 0.9 * swing
      echo "Error: hold check: x{$point}.xr{$i} holds $&held V of a $&swing V swing, under 90%"
      let lost = lost + 1
    end
  end
end
if lost gt 0
  quit 2
end

* figures, in nA
* Printed in this order: footer on, footer off, idle. Each point prints supply_na (into vdd),
* bitline_na (out of the bl and blb sources), ml_na (out of the ml sources, the precharge in idle)
* and total_na (what every source of the point delivers). vgnd_mv, of the footer-on point, comes
* last.
define delivered(x) (abs(x) - x) / 2
foreach point on off idle
  let supply_na  = -1e9 * i(vvdd_$point)
  let bitline_na = -1e9 * (i(vbl_$point) + i(vblb_$point))
  let ml_na      = -1e9 * i(vml_$point)
  let total_na   = delivered(i(vvdd_$point)) + delivered(i(vvss_$point))
  let total_na   = total_na + delivered(i(vbl_$point)) + delivered(i(vblb_$point))
  let total_na   = total_na + delivered(i(vsl_$point)) + delivered(i(vslb_$point))
  let total_na   = total_na + delivered(i(vwl_$point)) + delivered(i(vml_$point))
  let total_na   = 1e9 * (total_na + delivered(i(vwake_$point)))
  print supply_na
  print bitline_na
  print ml_na
  print total_na
end
let vgnd_mv = 1000 * v(xon.vgnd0)
print vgnd_mv
.endc
.end
