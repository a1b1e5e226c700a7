v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------------------------
* sl_driver.sch -- search line drivers, sizes from design/sizing.tcl
* ------------------------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 -180 0 0 {name=minv_p
model=tcleval($sizing::inv_p_flavour)
W="tcleval([format %.10g [expr \{$sizing::inv_p_w*$sizing::inv_p_nf\}]])"
L=tcleval($sizing::inv_p_l)
nf=tcleval($sizing::inv_p_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::inv_p_nf+1)/2)*$sizing::inv_p_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::inv_p_nf+2)/2)*$sizing::inv_p_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::inv_p_nf+1)/2)*($sizing::inv_p_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::inv_p_nf+2)/2)*($sizing::inv_p_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::inv_p_w*$sizing::inv_p_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::inv_p_w*$sizing::inv_p_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 140 -180 0 0 {name=l1 sig_type=std_logic lab=s}
C {lab_pin.sym} 180 -210 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -180 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -150 0 1 {name=l4 sig_type=std_logic lab=s_b}
C {sky130_fd_pr/nfet_01v8.sym} 420 -180 0 0 {name=minv_n
model=tcleval($sizing::inv_n_flavour)
W="tcleval([format %.10g [expr \{$sizing::inv_n_w*$sizing::inv_n_nf\}]])"
L=tcleval($sizing::inv_n_l)
nf=tcleval($sizing::inv_n_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::inv_n_nf+1)/2)*$sizing::inv_n_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::inv_n_nf+2)/2)*$sizing::inv_n_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::inv_n_nf+1)/2)*($sizing::inv_n_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::inv_n_nf+2)/2)*($sizing::inv_n_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::inv_n_w*$sizing::inv_n_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::inv_n_w*$sizing::inv_n_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 400 -180 0 0 {name=l5 sig_type=std_logic lab=s}
C {lab_pin.sym} 440 -210 0 1 {name=l6 sig_type=std_logic lab=s_b}
C {lab_pin.sym} 440 -180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 680 -180 0 0 {name=mnsl_pe
model=tcleval($sizing::nand_p_flavour)
W="tcleval([format %.10g [expr \{$sizing::nand_p_w*$sizing::nand_p_nf\}]])"
L=tcleval($sizing::nand_p_l)
nf=tcleval($sizing::nand_p_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::nand_p_nf+1)/2)*$sizing::nand_p_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::nand_p_nf+2)/2)*$sizing::nand_p_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::nand_p_nf+1)/2)*($sizing::nand_p_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::nand_p_nf+2)/2)*($sizing::nand_p_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::nand_p_w*$sizing::nand_p_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::nand_p_w*$sizing::nand_p_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 660 -180 0 0 {name=l9 sig_type=std_logic lab=se}
C {lab_pin.sym} 700 -210 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -180 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -150 0 1 {name=l12 sig_type=std_logic lab=sl_b}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 -180 0 0 {name=mnsl_ps
model=tcleval($sizing::nand_p_flavour)
W="tcleval([format %.10g [expr \{$sizing::nand_p_w*$sizing::nand_p_nf\}]])"
L=tcleval($sizing::nand_p_l)
nf=tcleval($sizing::nand_p_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::nand_p_nf+1)/2)*$sizing::nand_p_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::nand_p_nf+2)/2)*$sizing::nand_p_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::nand_p_nf+1)/2)*($sizing::nand_p_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::nand_p_nf+2)/2)*($sizing::nand_p_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::nand_p_w*$sizing::nand_p_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::nand_p_w*$sizing::nand_p_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 920 -180 0 0 {name=l13 sig_type=std_logic lab=s}
C {lab_pin.sym} 960 -210 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -180 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -150 0 1 {name=l16 sig_type=std_logic lab=sl_b}
C {sky130_fd_pr/nfet_01v8.sym} 160 -380 0 0 {name=mnsl_ne
model=tcleval($sizing::nand_n_flavour)
W="tcleval([format %.10g [expr \{$sizing::nand_n_w*$sizing::nand_n_nf\}]])"
L=tcleval($sizing::nand_n_l)
nf=tcleval($sizing::nand_n_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::nand_n_nf+1)/2)*$sizing::nand_n_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::nand_n_nf+2)/2)*$sizing::nand_n_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::nand_n_nf+1)/2)*($sizing::nand_n_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::nand_n_nf+2)/2)*($sizing::nand_n_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::nand_n_w*$sizing::nand_n_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::nand_n_w*$sizing::nand_n_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 140 -380 0 0 {name=l17 sig_type=std_logic lab=se}
C {lab_pin.sym} 180 -410 0 1 {name=l18 sig_type=std_logic lab=sl_b}
C {lab_pin.sym} 180 -380 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -350 0 1 {name=l20 sig_type=std_logic lab=sl_stack}
C {sky130_fd_pr/nfet_01v8.sym} 420 -380 0 0 {name=mnsl_ns
model=tcleval($sizing::nand_n_flavour)
W="tcleval([format %.10g [expr \{$sizing::nand_n_w*$sizing::nand_n_nf\}]])"
L=tcleval($sizing::nand_n_l)
nf=tcleval($sizing::nand_n_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::nand_n_nf+1)/2)*$sizing::nand_n_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::nand_n_nf+2)/2)*$sizing::nand_n_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::nand_n_nf+1)/2)*($sizing::nand_n_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::nand_n_nf+2)/2)*($sizing::nand_n_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::nand_n_w*$sizing::nand_n_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::nand_n_w*$sizing::nand_n_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 400 -380 0 0 {name=l21 sig_type=std_logic lab=s}
C {lab_pin.sym} 440 -410 0 1 {name=l22 sig_type=std_logic lab=sl_stack}
C {lab_pin.sym} 440 -380 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -350 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 680 -380 0 0 {name=mdsl_p
model=tcleval($sizing::drive_p_flavour)
W="tcleval([format %.10g [expr \{$sizing::drive_p_w*$sizing::drive_p_nf\}]])"
L=tcleval($sizing::drive_p_l)
nf=tcleval($sizing::drive_p_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::drive_p_nf+1)/2)*$sizing::drive_p_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::drive_p_nf+2)/2)*$sizing::drive_p_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::drive_p_nf+1)/2)*($sizing::drive_p_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::drive_p_nf+2)/2)*($sizing::drive_p_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::drive_p_w*$sizing::drive_p_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::drive_p_w*$sizing::drive_p_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 660 -380 0 0 {name=l25 sig_type=std_logic lab=sl_b}
C {lab_pin.sym} 700 -410 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -380 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -350 0 1 {name=l28 sig_type=std_logic lab=sl}
C {sky130_fd_pr/nfet_01v8.sym} 940 -380 0 0 {name=mdsl_n
model=tcleval($sizing::drive_n_flavour)
W="tcleval([format %.10g [expr \{$sizing::drive_n_w*$sizing::drive_n_nf\}]])"
L=tcleval($sizing::drive_n_l)
nf=tcleval($sizing::drive_n_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::drive_n_nf+1)/2)*$sizing::drive_n_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::drive_n_nf+2)/2)*$sizing::drive_n_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::drive_n_nf+1)/2)*($sizing::drive_n_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::drive_n_nf+2)/2)*($sizing::drive_n_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::drive_n_w*$sizing::drive_n_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::drive_n_w*$sizing::drive_n_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 920 -380 0 0 {name=l29 sig_type=std_logic lab=sl_b}
C {lab_pin.sym} 960 -410 0 1 {name=l30 sig_type=std_logic lab=sl}
C {lab_pin.sym} 960 -380 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -350 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 -580 0 0 {name=mnslb_pe
model=tcleval($sizing::nand_p_flavour)
W="tcleval([format %.10g [expr \{$sizing::nand_p_w*$sizing::nand_p_nf\}]])"
L=tcleval($sizing::nand_p_l)
nf=tcleval($sizing::nand_p_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::nand_p_nf+1)/2)*$sizing::nand_p_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::nand_p_nf+2)/2)*$sizing::nand_p_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::nand_p_nf+1)/2)*($sizing::nand_p_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::nand_p_nf+2)/2)*($sizing::nand_p_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::nand_p_w*$sizing::nand_p_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::nand_p_w*$sizing::nand_p_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 140 -580 0 0 {name=l33 sig_type=std_logic lab=se}
C {lab_pin.sym} 180 -610 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -580 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -550 0 1 {name=l36 sig_type=std_logic lab=slb_b}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -580 0 0 {name=mnslb_ps
model=tcleval($sizing::nand_p_flavour)
W="tcleval([format %.10g [expr \{$sizing::nand_p_w*$sizing::nand_p_nf\}]])"
L=tcleval($sizing::nand_p_l)
nf=tcleval($sizing::nand_p_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::nand_p_nf+1)/2)*$sizing::nand_p_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::nand_p_nf+2)/2)*$sizing::nand_p_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::nand_p_nf+1)/2)*($sizing::nand_p_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::nand_p_nf+2)/2)*($sizing::nand_p_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::nand_p_w*$sizing::nand_p_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::nand_p_w*$sizing::nand_p_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 400 -580 0 0 {name=l37 sig_type=std_logic lab=s_b}
C {lab_pin.sym} 440 -610 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -580 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -550 0 1 {name=l40 sig_type=std_logic lab=slb_b}
C {sky130_fd_pr/nfet_01v8.sym} 680 -580 0 0 {name=mnslb_ne
model=tcleval($sizing::nand_n_flavour)
W="tcleval([format %.10g [expr \{$sizing::nand_n_w*$sizing::nand_n_nf\}]])"
L=tcleval($sizing::nand_n_l)
nf=tcleval($sizing::nand_n_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::nand_n_nf+1)/2)*$sizing::nand_n_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::nand_n_nf+2)/2)*$sizing::nand_n_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::nand_n_nf+1)/2)*($sizing::nand_n_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::nand_n_nf+2)/2)*($sizing::nand_n_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::nand_n_w*$sizing::nand_n_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::nand_n_w*$sizing::nand_n_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 660 -580 0 0 {name=l41 sig_type=std_logic lab=se}
C {lab_pin.sym} 700 -610 0 1 {name=l42 sig_type=std_logic lab=slb_b}
C {lab_pin.sym} 700 -580 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -550 0 1 {name=l44 sig_type=std_logic lab=slb_stack}
C {sky130_fd_pr/nfet_01v8.sym} 940 -580 0 0 {name=mnslb_ns
model=tcleval($sizing::nand_n_flavour)
W="tcleval([format %.10g [expr \{$sizing::nand_n_w*$sizing::nand_n_nf\}]])"
L=tcleval($sizing::nand_n_l)
nf=tcleval($sizing::nand_n_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::nand_n_nf+1)/2)*$sizing::nand_n_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::nand_n_nf+2)/2)*$sizing::nand_n_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::nand_n_nf+1)/2)*($sizing::nand_n_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::nand_n_nf+2)/2)*($sizing::nand_n_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::nand_n_w*$sizing::nand_n_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::nand_n_w*$sizing::nand_n_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 920 -580 0 0 {name=l45 sig_type=std_logic lab=s_b}
C {lab_pin.sym} 960 -610 0 1 {name=l46 sig_type=std_logic lab=slb_stack}
C {lab_pin.sym} 960 -580 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -550 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 -780 0 0 {name=mdslb_p
model=tcleval($sizing::drive_p_flavour)
W="tcleval([format %.10g [expr \{$sizing::drive_p_w*$sizing::drive_p_nf\}]])"
L=tcleval($sizing::drive_p_l)
nf=tcleval($sizing::drive_p_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::drive_p_nf+1)/2)*$sizing::drive_p_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::drive_p_nf+2)/2)*$sizing::drive_p_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::drive_p_nf+1)/2)*($sizing::drive_p_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::drive_p_nf+2)/2)*($sizing::drive_p_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::drive_p_w*$sizing::drive_p_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::drive_p_w*$sizing::drive_p_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 140 -780 0 0 {name=l49 sig_type=std_logic lab=slb_b}
C {lab_pin.sym} 180 -810 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -780 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -750 0 1 {name=l52 sig_type=std_logic lab=slb}
C {sky130_fd_pr/nfet_01v8.sym} 420 -780 0 0 {name=mdslb_n
model=tcleval($sizing::drive_n_flavour)
W="tcleval([format %.10g [expr \{$sizing::drive_n_w*$sizing::drive_n_nf\}]])"
L=tcleval($sizing::drive_n_l)
nf=tcleval($sizing::drive_n_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::drive_n_nf+1)/2)*$sizing::drive_n_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::drive_n_nf+2)/2)*$sizing::drive_n_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::drive_n_nf+1)/2)*($sizing::drive_n_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::drive_n_nf+2)/2)*($sizing::drive_n_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::drive_n_w*$sizing::drive_n_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::drive_n_w*$sizing::drive_n_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 400 -780 0 0 {name=l53 sig_type=std_logic lab=slb_b}
C {lab_pin.sym} 440 -810 0 1 {name=l54 sig_type=std_logic lab=slb}
C {lab_pin.sym} 440 -780 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -750 0 1 {name=l56 sig_type=std_logic lab=vss}
C {opin.sym} -200 -1020 0 0 {name=p1 lab=sl}
C {opin.sym} -200 -980 0 0 {name=p2 lab=slb}
C {ipin.sym} -200 -940 0 0 {name=p3 lab=s}
C {ipin.sym} -200 -900 0 0 {name=p4 lab=se}
C {iopin.sym} -200 -860 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -820 0 0 {name=p6 lab=vss}
T {sl_driver: sl = se & s and slb = se & !s, each a nand gate and an inverter; both low while se is low.} -240 0 0 0 0.3 0.3 {}
T {The se device of each nand stack sits next to its output, because se arrives last.} -240 30 0 0 0.3 0.3 {}
T {Flavours and sizes from design/sizing.tcl (namespace sizing) through tcleval().} -240 60 0 0 0.3 0.3 {}
