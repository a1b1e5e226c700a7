v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------------------------
* ml_sense.sch -- ml precharge, standby clamp and sense, sizes from design/sizing.tcl
* ------------------------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 -180 0 0 {name=mpre
model=tcleval($sizing::pre_flavour)
W="tcleval([format %.10g [expr \{$sizing::pre_w*$sizing::pre_nf\}]])"
L=tcleval($sizing::pre_l)
nf=tcleval($sizing::pre_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::pre_nf+1)/2)*$sizing::pre_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::pre_nf+2)/2)*$sizing::pre_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::pre_nf+1)/2)*($sizing::pre_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::pre_nf+2)/2)*($sizing::pre_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::pre_w*$sizing::pre_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::pre_w*$sizing::pre_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 140 -180 0 0 {name=l1 sig_type=std_logic lab=mlpre_b}
C {lab_pin.sym} 180 -210 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -180 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -150 0 1 {name=l4 sig_type=std_logic lab=ml}
C {sky130_fd_pr/nfet_01v8.sym} 420 -180 0 0 {name=mclamp
model=tcleval($sizing::clamp_flavour)
W="tcleval([format %.10g [expr \{$sizing::clamp_w*$sizing::clamp_nf\}]])"
L=tcleval($sizing::clamp_l)
nf=tcleval($sizing::clamp_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::clamp_nf+1)/2)*$sizing::clamp_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::clamp_nf+2)/2)*$sizing::clamp_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::clamp_nf+1)/2)*($sizing::clamp_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::clamp_nf+2)/2)*($sizing::clamp_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::clamp_w*$sizing::clamp_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::clamp_w*$sizing::clamp_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 400 -180 0 0 {name=l5 sig_type=std_logic lab=wake_b}
C {lab_pin.sym} 440 -210 0 1 {name=l6 sig_type=std_logic lab=ml}
C {lab_pin.sym} 440 -180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 680 -180 0 0 {name=mwake_p
model=tcleval($sizing::wake_p_flavour)
W="tcleval([format %.10g [expr \{$sizing::wake_p_w*$sizing::wake_p_nf\}]])"
L=tcleval($sizing::wake_p_l)
nf=tcleval($sizing::wake_p_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::wake_p_nf+1)/2)*$sizing::wake_p_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::wake_p_nf+2)/2)*$sizing::wake_p_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::wake_p_nf+1)/2)*($sizing::wake_p_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::wake_p_nf+2)/2)*($sizing::wake_p_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::wake_p_w*$sizing::wake_p_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::wake_p_w*$sizing::wake_p_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 660 -180 0 0 {name=l9 sig_type=std_logic lab=wake}
C {lab_pin.sym} 700 -210 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -180 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -150 0 1 {name=l12 sig_type=std_logic lab=wake_b}
C {sky130_fd_pr/nfet_01v8.sym} 940 -180 0 0 {name=mwake_n
model=tcleval($sizing::wake_n_flavour)
W="tcleval([format %.10g [expr \{$sizing::wake_n_w*$sizing::wake_n_nf\}]])"
L=tcleval($sizing::wake_n_l)
nf=tcleval($sizing::wake_n_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::wake_n_nf+1)/2)*$sizing::wake_n_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::wake_n_nf+2)/2)*$sizing::wake_n_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::wake_n_nf+1)/2)*($sizing::wake_n_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::wake_n_nf+2)/2)*($sizing::wake_n_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::wake_n_w*$sizing::wake_n_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::wake_n_w*$sizing::wake_n_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 920 -180 0 0 {name=l13 sig_type=std_logic lab=wake}
C {lab_pin.sym} 960 -210 0 1 {name=l14 sig_type=std_logic lab=wake_b}
C {lab_pin.sym} 960 -180 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -150 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 -380 0 0 {name=msense_p
model=tcleval($sizing::sense_p_flavour)
W="tcleval([format %.10g [expr \{$sizing::sense_p_w*$sizing::sense_p_nf\}]])"
L=tcleval($sizing::sense_p_l)
nf=tcleval($sizing::sense_p_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::sense_p_nf+1)/2)*$sizing::sense_p_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::sense_p_nf+2)/2)*$sizing::sense_p_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::sense_p_nf+1)/2)*($sizing::sense_p_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::sense_p_nf+2)/2)*($sizing::sense_p_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::sense_p_w*$sizing::sense_p_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::sense_p_w*$sizing::sense_p_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 140 -380 0 0 {name=l17 sig_type=std_logic lab=ml}
C {lab_pin.sym} 180 -410 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -380 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -350 0 1 {name=l20 sig_type=std_logic lab=ml_b}
C {sky130_fd_pr/nfet_01v8.sym} 420 -380 0 0 {name=msense_n
model=tcleval($sizing::sense_n_flavour)
W="tcleval([format %.10g [expr \{$sizing::sense_n_w*$sizing::sense_n_nf\}]])"
L=tcleval($sizing::sense_n_l)
nf=tcleval($sizing::sense_n_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::sense_n_nf+1)/2)*$sizing::sense_n_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::sense_n_nf+2)/2)*$sizing::sense_n_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::sense_n_nf+1)/2)*($sizing::sense_n_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::sense_n_nf+2)/2)*($sizing::sense_n_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::sense_n_w*$sizing::sense_n_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::sense_n_w*$sizing::sense_n_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 400 -380 0 0 {name=l21 sig_type=std_logic lab=ml}
C {lab_pin.sym} 440 -410 0 1 {name=l22 sig_type=std_logic lab=ml_b}
C {lab_pin.sym} 440 -380 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -350 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 680 -380 0 0 {name=mmatch_p
model=tcleval($sizing::match_p_flavour)
W="tcleval([format %.10g [expr \{$sizing::match_p_w*$sizing::match_p_nf\}]])"
L=tcleval($sizing::match_p_l)
nf=tcleval($sizing::match_p_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::match_p_nf+1)/2)*$sizing::match_p_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::match_p_nf+2)/2)*$sizing::match_p_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::match_p_nf+1)/2)*($sizing::match_p_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::match_p_nf+2)/2)*($sizing::match_p_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::match_p_w*$sizing::match_p_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::match_p_w*$sizing::match_p_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 660 -380 0 0 {name=l25 sig_type=std_logic lab=ml_b}
C {lab_pin.sym} 700 -410 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -380 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -350 0 1 {name=l28 sig_type=std_logic lab=match}
C {sky130_fd_pr/nfet_01v8.sym} 940 -380 0 0 {name=mmatch_n
model=tcleval($sizing::match_n_flavour)
W="tcleval([format %.10g [expr \{$sizing::match_n_w*$sizing::match_n_nf\}]])"
L=tcleval($sizing::match_n_l)
nf=tcleval($sizing::match_n_nf)
ad="tcleval([format %.10g [expr \{int(($sizing::match_n_nf+1)/2)*$sizing::match_n_w*0.29\}]])"
as="tcleval([format %.10g [expr \{int(($sizing::match_n_nf+2)/2)*$sizing::match_n_w*0.29\}]])"
pd="tcleval([format %.10g [expr \{2*int(($sizing::match_n_nf+1)/2)*($sizing::match_n_w+0.29)\}]])"
ps="tcleval([format %.10g [expr \{2*int(($sizing::match_n_nf+2)/2)*($sizing::match_n_w+0.29)\}]])"
nrd="tcleval([format %.10g [expr \{0.29/($sizing::match_n_w*$sizing::match_n_nf)\}]])"
nrs="tcleval([format %.10g [expr \{0.29/($sizing::match_n_w*$sizing::match_n_nf)\}]])"
sa=0 sb=0 sd=0
mult=1
spiceprefix=X
}
C {lab_pin.sym} 920 -380 0 0 {name=l29 sig_type=std_logic lab=ml_b}
C {lab_pin.sym} 960 -410 0 1 {name=l30 sig_type=std_logic lab=match}
C {lab_pin.sym} 960 -380 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -350 0 1 {name=l32 sig_type=std_logic lab=vss}
C {iopin.sym} -200 -620 0 0 {name=p1 lab=ml}
C {ipin.sym} -200 -580 0 0 {name=p2 lab=mlpre_b}
C {ipin.sym} -200 -540 0 0 {name=p3 lab=wake}
C {opin.sym} -200 -500 0 0 {name=p4 lab=match}
C {iopin.sym} -200 -460 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -420 0 0 {name=p6 lab=vss}
T {ml_sense: mpre precharges ml while mlpre_b is low; mclamp holds ml at vss while wake is low.} -240 0 0 0 0.3 0.3 {}
T {msense and mmatch are two inverters from ml to match, so match is high on a full match.} -240 30 0 0 0.3 0.3 {}
T {Flavours and sizes from design/sizing.tcl (namespace sizing) through tcleval().} -240 60 0 0 0.3 0.3 {}
