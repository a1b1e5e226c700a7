* ml[0] of bcam16x16 in the form of Magic's extraction: its 16 m3, the sense's precharge, clamp and
* inverter, and one coupling capacitor (test case of the extracted array's check)
.subckt bcam16x16 mlpre_b wake vdd vss
X0 vss xcol0_xr0_g ml[0] vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X1 vss xcol1_xr0_g ml[0] vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X2 vss xcol2_xr0_g ml[0] vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X3 vss xcol3_xr0_g ml[0] vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X4 vss xcol4_xr0_g ml[0] vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X5 vss xcol5_xr0_g ml[0] vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X6 vss xcol6_xr0_g ml[0] vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X7 vss xcol7_xr0_g ml[0] vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X8 vss xcol8_xr0_g ml[0] vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X9 vss xcol9_xr0_g ml[0] vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X10 vss xcol10_xr0_g ml[0] vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X11 vss xcol11_xr0_g ml[0] vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X12 vss xcol12_xr0_g ml[0] vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X13 vss xcol13_xr0_g ml[0] vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X14 vss xcol14_xr0_g ml[0] vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X15 vss xcol15_xr0_g ml[0] vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X16 ml[0] mlpre_b vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.35
X17 ml[0] xsense0_wake_b vss vss sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X18 xsense0_ml_b ml[0] vss vss sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
Cw1 bl[0] ml[0] 6.546e-17
.ends
