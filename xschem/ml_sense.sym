v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------------------------
* ml_sense.sym -- symbol of the match-line precharge, clamp and sense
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
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ml dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=mlpre_b dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=wake dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=match dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
T {@symname} 0 -95 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 85 0 0 0.3 0.3 {hcenter=true}
T {ml} -75 -46 0 0 0.2 0.2 {}
T {mlpre_b} -75 -6 0 0 0.2 0.2 {}
T {wake} -75 34 0 0 0.2 0.2 {}
T {match} 75 -46 0 1 0.2 0.2 {}
T {vdd} 75 -6 0 1 0.2 0.2 {}
T {vss} 75 34 0 1 0.2 0.2 {}
