v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------------------------
* bcam_column.sym -- symbol of the 16-cell column with its sleep footers
* ------------------------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 7 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 7 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=bl dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=blb dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=sl dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=slb dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=wl[15:0] dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=ml[15:0] dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=wake dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=vdd dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=vss dir=inout}
T {@symname} 0 -135 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 165 0 0 0.3 0.3 {hcenter=true}
T {bl} -75 -106 0 0 0.2 0.2 {}
T {blb} -75 -66 0 0 0.2 0.2 {}
T {sl} -75 -26 0 0 0.2 0.2 {}
T {slb} -75 14 0 0 0.2 0.2 {}
T {wl[15:0]} -75 54 0 0 0.2 0.2 {}
T {wake} -75 94 0 0 0.2 0.2 {}
T {ml[15:0]} 75 -106 0 1 0.2 0.2 {}
T {vdd} 75 -66 0 1 0.2 0.2 {}
T {vss} 75 -26 0 1 0.2 0.2 {}
