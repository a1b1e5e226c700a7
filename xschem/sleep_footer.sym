v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------------------------
* sleep_footer.sym -- symbol of the column sleep footer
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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vgnd dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=wake dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} 70 -75 0 0 0.3 0.3 {}
T {@name} 70 60 0 0 0.3 0.3 {}
T {vgnd} 5 -55 0 0 0.2 0.2 {}
T {wake} -55 -4 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
