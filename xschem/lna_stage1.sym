v {xschem version=3.4.7 file_version=1.2
* written by aalna views from templates/cell.sym.j2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 20 60 20 {}
L 4 -60 -120 -60 20 {}
L 4 60 -120 60 20 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=in dir=inout}
L 4 -80 -100 -60 -100 {}
T {in} -55 -106 0 0 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=out1 dir=inout}
L 4 -80 -80 -60 -80 {}
T {out1} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vcas dir=inout}
L 4 -80 -60 -60 -60 {}
T {vcas} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vbias dir=inout}
L 4 -80 -40 -60 -40 {}
T {vbias} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=gnd dir=inout}
L 4 -80 -20 -60 -20 {}
T {gnd} -55 -26 0 0 0.2 0.2 {}
T {@symname} -50 -115 0 0 0.3 0.3 {}
