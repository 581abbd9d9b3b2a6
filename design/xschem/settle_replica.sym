v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
L 7 -80 0 -60 0 {}
T {in} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 7 80 0 60 0 {}
T {out} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vddb dir=inout}
L 7 80 20 60 20 {}
T {vddb} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vssb dir=inout}
L 7 80 40 60 40 {}
T {vssb} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vref dir=inout}
L 7 80 60 60 60 {}
T {vref} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=vdd dir=inout}
L 7 80 80 60 80 {}
T {vdd} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=vss dir=inout}
L 7 80 100 60 100 {}
T {vss} 55 94 0 1 0.15 0.15 {}
T {@symname} -50 125 0 0 0.2 0.2 {}
T {@name} -50 -35 0 0 0.2 0.2 {}
