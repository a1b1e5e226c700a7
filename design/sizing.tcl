# ==================================================================================================
# sizing.tcl -- device sizes of bcam_cell
# ==================================================================================================
# This is the first sizing, from the hand calculation below, until `drovel size` writes the file.
# <dev>_w is the width of one finger and <dev>_nf the number of fingers, so the kit's W is
# <dev>_w * <dev>_nf.

# --- scaling --------------------------------------------------------------------------------------
# W = S * W0 and L = S * 0.15 um, snapped to the 5 nm grid, as in section IV of "Ultra Low Leakage
# 90nm Content Addressable Memory Design for Wireless Sensor Network Applications".
#   S_inv = 1.1 (pu, pd): L = 0.165 um     pu: W0pu = 0.40 -> W = 0.440 um
#   S_acc = 1.2 (ax):     L = 0.180 um     ax: W0ax = 0.35 -> W = 0.420 um, two fingers
#   m1, m2, m3: nfet_01v8_lvt at the minimum, W = 0.42 um, L = 0.15 um
#   footer: nfet_01v8_lvt, 30 fingers of 2.0 um (60 um), L = 0.15 um, until the footer stage picks

# --- hand calculation: cell ratio -----------------------------------------------------------------
# Long-channel square law, vdd = 1.8 V, Vtn = 0.45 V (tt), body effect of ax ignored. Reading q = 0
# (wl = bl = vdd), ax1 is saturated and pd1 linear, and q rises to Vread:
#   (b_ax / 2) (vdd - Vread - Vtn)^2 = b_pd [ (vdd - Vtn) Vread - Vread^2 / 2 ]
#   CR = b_pd / b_ax = (vdd - Vread - Vtn)^2 / 2 / [ (vdd - Vtn) Vread - Vread^2 / 2 ]
# Vread <= 0.30 V (150 mV under Vtn, kept for corners and mismatch) needs
#   CR >= (1.05^2 / 2) / (1.35 * 0.30 - 0.045) = 0.551 / 0.360 = 1.53
#   b_ax = 2 fingers * 0.42 / 0.18 = 4.667  ->  (W/L)pd >= 1.53 * 4.667 = 7.15
#   W_pd >= 7.15 * 0.165 = 1.18 um; W0pd = 1.10 gives W_pd = 1.21 um, CR = 1.57, Vread = 0.295 V

# --- hand calculation: pull-up ratio --------------------------------------------------------------
# The same model, hvt |Vtp| = 0.65 V, mu_p / mu_n = 1/3. With bl = 0 the access holds q at Vq:
#   b_ax [ (vdd - Vtn) Vq - Vq^2 / 2 ] = (b_pu / 2) (vdd - |Vtp|)^2
#   b_pu = (1/3) * 0.44 / 0.165 = 0.889:  4.667 (1.35 Vq - Vq^2 / 2) = 0.588  ->  Vq = 0.095 V
# Vq is far under the other inverter's trip point (about vdd / 2), so the cell writes with bl well
# above 0. With one access finger (b_ax = 2.333) Vq = 0.19 V: the cell still writes, so a half-width
# access device need not fail the write margin.

namespace eval sizing {
    # scale factors and base widths
    variable S_inv        1.1
    variable S_acc        1.2
    variable W0pu         0.40
    variable W0pd         1.10
    variable W0ax         0.35

    # pull-ups
    variable pu1_flavour  pfet_01v8_hvt
    variable pu1_w        0.44
    variable pu1_l        0.165
    variable pu1_nf       1
    variable pu2_flavour  pfet_01v8_hvt
    variable pu2_w        0.44
    variable pu2_l        0.165
    variable pu2_nf       1

    # pull-downs, sources on vgnd
    variable pd1_flavour  nfet_01v8
    variable pd1_w        1.21
    variable pd1_l        0.165
    variable pd1_nf       1
    variable pd2_flavour  nfet_01v8
    variable pd2_w        1.21
    variable pd2_l        0.165
    variable pd2_nf       1

    # access, two equal fingers each
    variable ax1_flavour  nfet_01v8
    variable ax1_w        0.42
    variable ax1_l        0.18
    variable ax1_nf       2
    variable ax2_flavour  nfet_01v8
    variable ax2_w        0.42
    variable ax2_l        0.18
    variable ax2_nf       2

    # search stack: m1 sl-g (gate qb), m2 slb-g (gate q), m3 ml-vss (gate g)
    variable m1_flavour   nfet_01v8_lvt
    variable m1_w         0.42
    variable m1_l         0.15
    variable m1_nf        1
    variable m2_flavour   nfet_01v8_lvt
    variable m2_w         0.42
    variable m2_l         0.15
    variable m2_nf        1
    variable m3_flavour   nfet_01v8_lvt
    variable m3_w         0.42
    variable m3_l         0.15
    variable m3_nf        1

    variable devices      {pu1 pu2 pd1 pd2 ax1 ax2 m1 m2 m3}

    # sleep footer of one column group, gate wake, from vgnd to vss
    variable footer_flavour nfet_01v8_lvt
    variable footer_w       2.0
    variable footer_l       0.15
    variable footer_nf      30
}
