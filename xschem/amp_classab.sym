v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -70 -60 70 {}
L 4 -60 -70 80 0 {}
L 4 -60 70 80 0 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 80 0 100 0 {}
L 4 0 -40 0 -70 {}
L 4 0 40 0 70 {}
L 4 -50 -30 -40 -30 {}
L 4 -45 -35 -45 -25 {}
L 4 -50 30 -40 30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -30 -8 0 0 0.25 0.25 {}
T {@name} 20 -50 0 0 0.25 0.25 {}
T {inp} -78 -45 0 0 0.2 0.2 {layer=7}
T {inn} -78 15 0 0 0.2 0.2 {layer=7}
T {out} 82 -15 0 0 0.2 0.2 {layer=7}
T {vdd} 5 -68 0 0 0.2 0.2 {layer=7}
T {vss} 5 55 0 0 0.2 0.2 {layer=7}
