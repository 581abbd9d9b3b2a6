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
L 4 -60 380 60 380 {}
L 4 -60 -20 -60 380 {}
L 4 60 -20 60 380 {}
B 5 77.5 -2.5 82.5 2.5 {name=top dir=inout}
L 7 80 0 60 0 {}
T {top} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=hi9 dir=inout}
L 7 80 20 60 20 {}
T {hi9} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=hi8 dir=inout}
L 7 80 40 60 40 {}
T {hi8} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=hi7 dir=inout}
L 7 80 60 60 60 {}
T {hi7} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=hi6 dir=inout}
L 7 80 80 60 80 {}
T {hi6} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=hi5 dir=inout}
L 7 80 100 60 100 {}
T {hi5} 55 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=hi4 dir=inout}
L 7 80 120 60 120 {}
T {hi4} 55 114 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=hi3 dir=inout}
L 7 80 140 60 140 {}
T {hi3} 55 134 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=hi2 dir=inout}
L 7 80 160 60 160 {}
T {hi2} 55 154 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=hi1 dir=inout}
L 7 80 180 60 180 {}
T {hi1} 55 174 0 1 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=lo9 dir=inout}
L 7 80 200 60 200 {}
T {lo9} 55 194 0 1 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=lo8 dir=inout}
L 7 80 220 60 220 {}
T {lo8} 55 214 0 1 0.15 0.15 {}
B 5 77.5 237.5 82.5 242.5 {name=lo7 dir=inout}
L 7 80 240 60 240 {}
T {lo7} 55 234 0 1 0.15 0.15 {}
B 5 77.5 257.5 82.5 262.5 {name=lo6 dir=inout}
L 7 80 260 60 260 {}
T {lo6} 55 254 0 1 0.15 0.15 {}
B 5 77.5 277.5 82.5 282.5 {name=lo5 dir=inout}
L 7 80 280 60 280 {}
T {lo5} 55 274 0 1 0.15 0.15 {}
B 5 77.5 297.5 82.5 302.5 {name=lo4 dir=inout}
L 7 80 300 60 300 {}
T {lo4} 55 294 0 1 0.15 0.15 {}
B 5 77.5 317.5 82.5 322.5 {name=lo3 dir=inout}
L 7 80 320 60 320 {}
T {lo3} 55 314 0 1 0.15 0.15 {}
B 5 77.5 337.5 82.5 342.5 {name=lo2 dir=inout}
L 7 80 340 60 340 {}
T {lo2} 55 334 0 1 0.15 0.15 {}
B 5 77.5 357.5 82.5 362.5 {name=lo1 dir=inout}
L 7 80 360 60 360 {}
T {lo1} 55 354 0 1 0.15 0.15 {}
T {@symname} -50 385 0 0 0.2 0.2 {}
T {@name} -50 -35 0 0 0.2 0.2 {}
