v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------------------------
* sl_driver.sym -- symbol of the search line drivers of one column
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
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=sl dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=slb dir=out}
B 5 -102.5 -62.5 -97.5 -57.5 {name=s dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=se dir=in}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
T {@symname} 0 -115 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 105 0 0 0.3 0.3 {hcenter=true}
T {s} -75 -66 0 0 0.2 0.2 {}
T {se} -75 -26 0 0 0.2 0.2 {}
T {sl} 75 -66 0 1 0.2 0.2 {}
T {slb} 75 -26 0 1 0.2 0.2 {}
T {vdd} 75 14 0 1 0.2 0.2 {}
T {vss} 75 54 0 1 0.2 0.2 {}
