v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------------------------
* bcam16x16.sym -- symbol of the 16x16 BCAM array with its search periphery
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
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 7 -100 -80 -80 -80 {}
L 7 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 7 80 -80 100 -80 {}
L 7 80 -40 100 -40 {}
L 7 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=wl[15:0] dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=s[15:0] dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=match[15:0] dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=bl[15:0] dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=blb[15:0] dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=se dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=mlpre_b dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=wake dir=in}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=vss dir=inout}
T {@symname} 0 -135 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 125 0 0 0.3 0.3 {hcenter=true}
T {wl[15:0]} -75 -86 0 0 0.2 0.2 {}
T {s[15:0]} -75 -46 0 0 0.2 0.2 {}
T {se} -75 -6 0 0 0.2 0.2 {}
T {mlpre_b} -75 34 0 0 0.2 0.2 {}
T {wake} -75 74 0 0 0.2 0.2 {}
T {match[15:0]} 75 -86 0 1 0.2 0.2 {}
T {bl[15:0]} 75 -46 0 1 0.2 0.2 {}
T {blb[15:0]} 75 -6 0 1 0.2 0.2 {}
T {vdd} 75 34 0 1 0.2 0.2 {}
T {vss} 75 74 0 1 0.2 0.2 {}
