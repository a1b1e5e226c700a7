* bcam_cell without pd2 (a test input: the extracted fixture, X5 removed)
.subckt bcam_cell bl blb wl sl slb ml vgnd vdd vss
X0 qb wl blb vss sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.18
X1 q wl bl vss sky130_fd_pr__nfet_01v8 ad=0.17713 pd=1.555 as=0.0588 ps=0.7 w=0.42 l=0.18
X2 bl wl q vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.18
X3 qb q vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.1254 pd=1.45 as=0.088 ps=0.84 w=0.44 l=0.165
X4 vdd qb q vdd sky130_fd_pr__pfet_01v8_hvt ad=0.088 pd=0.84 as=0.1254 ps=1.45 w=0.44 l=0.165
X6 vgnd qb q vss sky130_fd_pr__nfet_01v8 ad=0.242 pd=1.61 as=0.17713 ps=1.555 w=1.21 l=0.165
X7 blb wl qb vss sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.17713 ps=1.555 w=0.42 l=0.18
X8 g qb sl vss sky130_fd_pr__nfet_01v8_lvt ad=0.08715 pd=0.835 as=0.1197 ps=1.41 w=0.42 l=0.15
X9 slb q g vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.08715 ps=0.835 w=0.42 l=0.15
X10 vss g ml vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
Cw0 bl blb 7.87e-18
Cw1 bl ml 6.546e-17
Cw2 bl q 6.96e-17
Cw3 bl qb 3.53e-18
Cw4 bl sl 4.761e-16
Cw5 bl vdd 5.627e-17
Cw6 bl vgnd 5.01e-18
Cw7 bl vss 2.8568e-16
Cw8 bl wl 9.322e-17
Cw9 blb g 1.001e-17
Cw10 blb ml 9.092e-17
Cw11 blb q 3.27e-18
Cw12 blb qb 7.341e-17
Cw13 blb slb 4.6028e-16
Cw14 blb vdd 5.582e-17
Cw15 blb vgnd 5.01e-18
Cw16 blb vss 2.758e-16
Cw17 blb wl 8.761e-17
Cw18 g ml 4.009e-17
Cw19 g q 1.677e-17
Cw20 g qb 1.411e-17
Cw21 g sl 2.725e-17
Cw22 g slb 4.863e-17
Cw23 g vgnd 1.668e-17
Cw24 g vss 3.0342e-16
Cw25 g wl 1.106e-17
Cw26 ml q 3.002e-17
Cw27 ml qb 3.156e-17
Cw28 ml sl 6.205e-17
Cw29 ml slb 1.0695e-16
Cw30 ml vgnd 5.914e-17
Cw31 ml vss 2.5245e-16
Cw32 ml wl 8.13e-17
Cw33 q qb 2.9251e-16
Cw34 q sl 3.429e-17
Cw35 q slb 1.327e-17
Cw36 q vdd 1.7441e-16
Cw37 q vgnd 9.181e-17
Cw38 q vss 3.3392e-16
Cw39 q wl 2.8047e-16
Cw40 qb sl 1.3e-17
Cw41 qb slb 3.436e-17
Cw42 qb vdd 1.2253e-16
Cw43 qb vgnd 1.1046e-16
Cw44 qb vss 3.3923e-16
Cw45 qb wl 2.4769e-16
Cw46 sl slb 1.484e-17
Cw47 sl vdd 4.371e-17
Cw48 sl vgnd 4.9396e-16
Cw49 sl vss 1.1933e-16
Cw50 sl wl 4.908e-17
Cw51 slb vdd 4.384e-17
Cw52 slb vgnd 5.082e-16
Cw53 slb vss 8.551e-17
Cw54 slb wl 4.928e-17
Cw55 vdd vgnd 4.609e-17
Cw56 vdd vss 8.7544e-16
Cw57 vdd wl 1.9827e-16
Cw58 vgnd vss 8.404e-17
Cw59 vgnd wl 6.225e-17
Cw60 vss wl 7.3559e-16
.ends bcam_cell
