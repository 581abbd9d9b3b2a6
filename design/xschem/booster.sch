v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -960 -400 -880 -400 {lab=fire}
N -840 -460 -820 -460 {lab=vdd}
N -820 -460 -820 -490 {lab=vdd}
N -820 -490 -840 -490 {lab=vdd}
N -840 -490 -840 -540 {lab=vdd}
N -840 -340 -820 -340 {lab=vss}
N -820 -340 -820 -310 {lab=vss}
N -820 -310 -840 -310 {lab=vss}
N -840 -310 -840 -140 {lab=vss}
N -880 -460 -880 -400 {lab=fire}
N -880 -400 -880 -340 {lab=fire}
N -840 -430 -840 -400 {lab=fireb}
N -840 -400 -840 -370 {lab=fireb}
N -840 -400 -720 -400 {lab=fireb}
N -720 -400 -620 -400 {lab=fireb}
N -580 -460 -560 -460 {lab=vdd}
N -560 -460 -560 -490 {lab=vdd}
N -560 -490 -580 -490 {lab=vdd}
N -580 -490 -580 -540 {lab=vdd}
N -580 -340 -560 -340 {lab=vss}
N -560 -340 -560 -310 {lab=vss}
N -560 -310 -580 -310 {lab=vss}
N -580 -310 -580 -140 {lab=vss}
N -620 -460 -620 -400 {lab=fireb}
N -620 -400 -620 -340 {lab=fireb}
N -580 -430 -580 -400 {lab=firei}
N -580 -400 -580 -370 {lab=firei}
N -620 -340 -620 -280 {lab=fireb}
N -580 -400 -540 -400 {lab=firei}
N -540 -400 -540 -500 {lab=firei}
N -620 -280 -360 -280 {lab=fireb}
N -360 -280 -360 -340 {lab=fireb}
N -360 -340 -360 -460 {lab=fireb}
N -320 -460 -300 -460 {lab=rail}
N -300 -460 -300 -490 {lab=rail}
N -300 -490 -320 -490 {lab=rail}
N -320 -490 -320 -760 {lab=rail}
N -320 -340 -300 -340 {lab=vss}
N -300 -340 -300 -310 {lab=vss}
N -300 -310 -320 -310 {lab=vss}
N -320 -310 -320 -140 {lab=vss}
N -320 -430 -320 -400 {lab=gate}
N -320 -400 -320 -370 {lab=gate}
N -320 -400 -120 -400 {lab=gate}
N -120 -400 -120 -460 {lab=gate}
N -120 -460 -100 -460 {lab=gate}
N -60 -490 -60 -540 {lab=vdd}
N -60 -460 -40 -460 {lab=rail}
N -40 -460 -40 -430 {lab=rail}
N -60 -430 -40 -430 {lab=rail}
N -40 -430 0 -430 {lab=rail}
N 0 -430 0 -760 {lab=rail}
N 220 -460 240 -460 {lab=vdd}
N 240 -460 240 -490 {lab=vdd}
N 240 -490 220 -490 {lab=vdd}
N 220 -490 220 -540 {lab=vdd}
N 480 -460 500 -460 {lab=vdd}
N 500 -460 500 -490 {lab=vdd}
N 500 -490 480 -490 {lab=vdd}
N 480 -490 480 -540 {lab=vdd}
N 480 -340 500 -340 {lab=vss}
N 500 -340 500 -140 {lab=vss}
N 220 -240 240 -240 {lab=vss}
N 240 -240 240 -210 {lab=vss}
N 240 -210 220 -210 {lab=vss}
N 220 -210 220 -140 {lab=vss}
N 180 -460 180 -240 {lab=lvl0}
N 180 -240 180 -100 {lab=lvl0}
N -1000 -100 180 -100 {lab=lvl0}
N 440 -500 440 -460 {lab=firei}
N 440 -460 440 -340 {lab=firei}
N 220 -430 480 -430 {lab=sel0}
N 480 -430 480 -400 {lab=sel0}
N 480 -400 480 -370 {lab=sel0}
N 480 -310 480 -290 {lab=mid0}
N 480 -290 220 -290 {lab=mid0}
N 220 -290 220 -270 {lab=mid0}
N 480 -400 560 -400 {lab=sel0}
N 560 -400 700 -400 {lab=sel0}
N 740 -460 760 -460 {lab=vdd}
N 760 -460 760 -490 {lab=vdd}
N 760 -490 740 -490 {lab=vdd}
N 740 -490 740 -540 {lab=vdd}
N 740 -340 760 -340 {lab=vss}
N 760 -340 760 -310 {lab=vss}
N 760 -310 740 -310 {lab=vss}
N 740 -310 740 -140 {lab=vss}
N 700 -460 700 -400 {lab=sel0}
N 700 -400 700 -340 {lab=sel0}
N 740 -430 740 -400 {lab=bot0}
N 740 -400 740 -370 {lab=bot0}
N 740 -400 820 -400 {lab=bot0}
N 820 -400 820 -620 {lab=bot0}
N 220 -710 220 -760 {lab=rail}
N 220 -650 220 -620 {lab=bot0}
N 220 -620 820 -620 {lab=bot0}
N 1000 -460 1020 -460 {lab=vdd}
N 1020 -460 1020 -490 {lab=vdd}
N 1020 -490 1000 -490 {lab=vdd}
N 1000 -490 1000 -540 {lab=vdd}
N 1260 -460 1280 -460 {lab=vdd}
N 1280 -460 1280 -490 {lab=vdd}
N 1280 -490 1260 -490 {lab=vdd}
N 1260 -490 1260 -540 {lab=vdd}
N 1260 -340 1280 -340 {lab=vss}
N 1280 -340 1280 -140 {lab=vss}
N 1000 -240 1020 -240 {lab=vss}
N 1020 -240 1020 -210 {lab=vss}
N 1020 -210 1000 -210 {lab=vss}
N 1000 -210 1000 -140 {lab=vss}
N 960 -460 960 -240 {lab=lvl1}
N 960 -240 960 -80 {lab=lvl1}
N -1000 -80 960 -80 {lab=lvl1}
N 1220 -500 1220 -460 {lab=firei}
N 1220 -460 1220 -340 {lab=firei}
N 1000 -430 1260 -430 {lab=sel1}
N 1260 -430 1260 -400 {lab=sel1}
N 1260 -400 1260 -370 {lab=sel1}
N 1260 -310 1260 -290 {lab=mid1}
N 1260 -290 1000 -290 {lab=mid1}
N 1000 -290 1000 -270 {lab=mid1}
N 1260 -400 1340 -400 {lab=sel1}
N 1340 -400 1480 -400 {lab=sel1}
N 1520 -460 1540 -460 {lab=vdd}
N 1540 -460 1540 -490 {lab=vdd}
N 1540 -490 1520 -490 {lab=vdd}
N 1520 -490 1520 -540 {lab=vdd}
N 1520 -340 1540 -340 {lab=vss}
N 1540 -340 1540 -310 {lab=vss}
N 1540 -310 1520 -310 {lab=vss}
N 1520 -310 1520 -140 {lab=vss}
N 1480 -460 1480 -400 {lab=sel1}
N 1480 -400 1480 -340 {lab=sel1}
N 1520 -430 1520 -400 {lab=bot1}
N 1520 -400 1520 -370 {lab=bot1}
N 1520 -400 1600 -400 {lab=bot1}
N 1600 -400 1600 -620 {lab=bot1}
N 1000 -710 1000 -760 {lab=rail}
N 1000 -650 1000 -620 {lab=bot1}
N 1000 -620 1600 -620 {lab=bot1}
N 1780 -460 1800 -460 {lab=vdd}
N 1800 -460 1800 -490 {lab=vdd}
N 1800 -490 1780 -490 {lab=vdd}
N 1780 -490 1780 -540 {lab=vdd}
N 2040 -460 2060 -460 {lab=vdd}
N 2060 -460 2060 -490 {lab=vdd}
N 2060 -490 2040 -490 {lab=vdd}
N 2040 -490 2040 -540 {lab=vdd}
N 2040 -340 2060 -340 {lab=vss}
N 2060 -340 2060 -140 {lab=vss}
N 1780 -240 1800 -240 {lab=vss}
N 1800 -240 1800 -210 {lab=vss}
N 1800 -210 1780 -210 {lab=vss}
N 1780 -210 1780 -140 {lab=vss}
N 1740 -460 1740 -240 {lab=lvl2}
N 1740 -240 1740 -60 {lab=lvl2}
N -1000 -60 1740 -60 {lab=lvl2}
N 2000 -500 2000 -460 {lab=firei}
N 2000 -460 2000 -340 {lab=firei}
N 1780 -430 2040 -430 {lab=sel2}
N 2040 -430 2040 -400 {lab=sel2}
N 2040 -400 2040 -370 {lab=sel2}
N 2040 -310 2040 -290 {lab=mid2}
N 2040 -290 1780 -290 {lab=mid2}
N 1780 -290 1780 -270 {lab=mid2}
N 2040 -400 2120 -400 {lab=sel2}
N 2120 -400 2260 -400 {lab=sel2}
N 2300 -460 2320 -460 {lab=vdd}
N 2320 -460 2320 -490 {lab=vdd}
N 2320 -490 2300 -490 {lab=vdd}
N 2300 -490 2300 -540 {lab=vdd}
N 2300 -340 2320 -340 {lab=vss}
N 2320 -340 2320 -310 {lab=vss}
N 2320 -310 2300 -310 {lab=vss}
N 2300 -310 2300 -140 {lab=vss}
N 2260 -460 2260 -400 {lab=sel2}
N 2260 -400 2260 -340 {lab=sel2}
N 2300 -430 2300 -400 {lab=bot2}
N 2300 -400 2300 -370 {lab=bot2}
N 2300 -400 2380 -400 {lab=bot2}
N 2380 -400 2380 -620 {lab=bot2}
N 1780 -710 1780 -760 {lab=rail}
N 1780 -650 1780 -620 {lab=bot2}
N 1980 -710 1980 -760 {lab=rail}
N 1980 -650 1980 -620 {lab=bot2}
N 2180 -710 2180 -760 {lab=rail}
N 2180 -650 2180 -620 {lab=bot2}
N 2380 -710 2380 -760 {lab=rail}
N 2380 -650 2380 -620 {lab=bot2}
N 1780 -620 1980 -620 {lab=bot2}
N 1980 -620 2180 -620 {lab=bot2}
N 2180 -620 2380 -620 {lab=bot2}
N 2600 -460 2620 -460 {lab=vdd}
N 2620 -460 2620 -490 {lab=vdd}
N 2620 -490 2600 -490 {lab=vdd}
N 2600 -490 2600 -540 {lab=vdd}
N 2860 -460 2880 -460 {lab=vdd}
N 2880 -460 2880 -490 {lab=vdd}
N 2880 -490 2860 -490 {lab=vdd}
N 2860 -490 2860 -540 {lab=vdd}
N 2860 -340 2880 -340 {lab=vss}
N 2880 -340 2880 -140 {lab=vss}
N 2600 -240 2620 -240 {lab=vss}
N 2620 -240 2620 -210 {lab=vss}
N 2620 -210 2600 -210 {lab=vss}
N 2600 -210 2600 -140 {lab=vss}
N 2560 -460 2560 -240 {lab=lvl3}
N 2560 -240 2560 -40 {lab=lvl3}
N -1000 -40 2560 -40 {lab=lvl3}
N 2820 -500 2820 -460 {lab=firei}
N 2820 -460 2820 -340 {lab=firei}
N 2600 -430 2860 -430 {lab=sel3}
N 2860 -430 2860 -400 {lab=sel3}
N 2860 -400 2860 -370 {lab=sel3}
N 2860 -310 2860 -290 {lab=mid3}
N 2860 -290 2600 -290 {lab=mid3}
N 2600 -290 2600 -270 {lab=mid3}
N 2860 -400 2940 -400 {lab=sel3}
N 2940 -400 3080 -400 {lab=sel3}
N 3120 -460 3140 -460 {lab=vdd}
N 3140 -460 3140 -490 {lab=vdd}
N 3140 -490 3120 -490 {lab=vdd}
N 3120 -490 3120 -540 {lab=vdd}
N 3120 -340 3140 -340 {lab=vss}
N 3140 -340 3140 -310 {lab=vss}
N 3140 -310 3120 -310 {lab=vss}
N 3120 -310 3120 -140 {lab=vss}
N 3080 -460 3080 -400 {lab=sel3}
N 3080 -400 3080 -340 {lab=sel3}
N 3120 -430 3120 -400 {lab=bot3}
N 3120 -400 3120 -370 {lab=bot3}
N 3120 -400 3200 -400 {lab=bot3}
N 3200 -400 3200 -620 {lab=bot3}
N 2600 -710 2600 -760 {lab=rail}
N 2600 -650 2600 -620 {lab=bot3}
N 2800 -710 2800 -760 {lab=rail}
N 2800 -650 2800 -620 {lab=bot3}
N 3000 -710 3000 -760 {lab=rail}
N 3000 -650 3000 -620 {lab=bot3}
N 3200 -710 3200 -760 {lab=rail}
N 3200 -650 3200 -620 {lab=bot3}
N 3400 -710 3400 -760 {lab=rail}
N 3400 -650 3400 -620 {lab=bot3}
N 3600 -710 3600 -760 {lab=rail}
N 3600 -650 3600 -620 {lab=bot3}
N 2600 -620 2800 -620 {lab=bot3}
N 2800 -620 3000 -620 {lab=bot3}
N 3000 -620 3200 -620 {lab=bot3}
N 3200 -620 3400 -620 {lab=bot3}
N 3400 -620 3600 -620 {lab=bot3}
N 3800 -710 3800 -760 {lab=rail}
N 3800 -650 3800 -140 {lab=vss}
N 4000 -710 4000 -760 {lab=rail}
N 4000 -650 4000 -140 {lab=vss}
N 4200 -710 4200 -760 {lab=rail}
N 4200 -650 4200 -140 {lab=vss}
N 4400 -710 4400 -760 {lab=rail}
N 4400 -650 4400 -140 {lab=vss}
N -1000 -540 -840 -540 {lab=vdd}
N -840 -540 -580 -540 {lab=vdd}
N -580 -540 -60 -540 {lab=vdd}
N -60 -540 220 -540 {lab=vdd}
N 220 -540 480 -540 {lab=vdd}
N 480 -540 740 -540 {lab=vdd}
N 740 -540 1000 -540 {lab=vdd}
N 1000 -540 1260 -540 {lab=vdd}
N 1260 -540 1520 -540 {lab=vdd}
N 1520 -540 1780 -540 {lab=vdd}
N 1780 -540 2040 -540 {lab=vdd}
N 2040 -540 2300 -540 {lab=vdd}
N 2300 -540 2600 -540 {lab=vdd}
N 2600 -540 2860 -540 {lab=vdd}
N 2860 -540 3120 -540 {lab=vdd}
N -1000 -140 -840 -140 {lab=vss}
N -840 -140 -580 -140 {lab=vss}
N -580 -140 -320 -140 {lab=vss}
N -320 -140 220 -140 {lab=vss}
N 220 -140 500 -140 {lab=vss}
N 500 -140 740 -140 {lab=vss}
N 740 -140 1000 -140 {lab=vss}
N 1000 -140 1280 -140 {lab=vss}
N 1280 -140 1520 -140 {lab=vss}
N 1520 -140 1780 -140 {lab=vss}
N 1780 -140 2060 -140 {lab=vss}
N 2060 -140 2300 -140 {lab=vss}
N 2300 -140 2600 -140 {lab=vss}
N 2600 -140 2880 -140 {lab=vss}
N 2880 -140 3120 -140 {lab=vss}
N 3120 -140 3800 -140 {lab=vss}
N 3800 -140 4000 -140 {lab=vss}
N 4000 -140 4200 -140 {lab=vss}
N 4200 -140 4400 -140 {lab=vss}
N -320 -760 0 -760 {lab=rail}
N 0 -760 220 -760 {lab=rail}
N 220 -760 1000 -760 {lab=rail}
N 1000 -760 1780 -760 {lab=rail}
N 1780 -760 1980 -760 {lab=rail}
N 1980 -760 2180 -760 {lab=rail}
N 2180 -760 2380 -760 {lab=rail}
N 2380 -760 2600 -760 {lab=rail}
N 2600 -760 2800 -760 {lab=rail}
N 2800 -760 3000 -760 {lab=rail}
N 3000 -760 3200 -760 {lab=rail}
N 3200 -760 3400 -760 {lab=rail}
N 3400 -760 3600 -760 {lab=rail}
N 3600 -760 3800 -760 {lab=rail}
N 3800 -760 4000 -760 {lab=rail}
N 4000 -760 4200 -760 {lab=rail}
N 4200 -760 4400 -760 {lab=rail}
N 4400 -760 4600 -760 {lab=rail}
N -540 -500 -460 -500 {lab=firei}
N -460 -500 440 -500 {lab=firei}
N 440 -500 1220 -500 {lab=firei}
N 1220 -500 2000 -500 {lab=firei}
N 2000 -500 2820 -500 {lab=firei}
C {iopin.sym} -1000 -540 2 0 {name=p1 lab=vdd}
C {iopin.sym} -1000 -140 2 0 {name=p2 lab=vss}
C {ipin.sym} -960 -400 0 0 {name=p3 lab=fire}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 -460 0 0 {name=MPFB
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {small load on the clock} -755 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -340 0 0 {name=MNFB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {small load on the clock} -755 -326 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -460 0 0 {name=MPFI
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drives the group select gates} -495 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -340 0 0 {name=MNFI
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {drives the group select gates} -495 -326 0 0 0.15 0.15 {}
C {lab_pin.sym} -620 -280 0 0 {name=l4 sig_type=std_logic lab=fireb}
C {lab_pin.sym} -720 -400 2 0 {name=l5 sig_type=std_logic lab=fireb}
C {lab_pin.sym} -460 -500 2 0 {name=l6 sig_type=std_logic lab=firei}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -460 0 0 {name=MPG
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {ties the switch gate to the rail} -235 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -340 0 0 {name=MNG
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {turns the switch on in reset} -235 -326 0 0 0.15 0.15 {}
C {lab_pin.sym} -120 -400 2 0 {name=l7 sig_type=std_logic lab=gate}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -460 0 0 {name=MSW
l=0.13u
w=10.0u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {recharges the rail in one reset} 25 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -460 0 0 {name=MPB0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {select gate, 0.5u a unit} 305 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -460 0 0 {name=MPA0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {select gate, 0.5u a unit} 565 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -340 0 0 {name=MNA0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {select gate, 0.5u a unit} 565 -326 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=MNB0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {select gate, 0.5u a unit} 305 -226 0 0 0.15 0.15 {}
C {ipin.sym} -1000 -100 0 0 {name=p8 lab=lvl0}
C {lab_pin.sym} 560 -400 2 0 {name=l9 sig_type=std_logic lab=sel0}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -460 0 0 {name=MPD0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drive, 1.2u a unit} 825 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -340 0 0 {name=MND0
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {drive, 0.6u a unit} 825 -326 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -400 2 0 {name=l10 sig_type=std_logic lab=bot0}
C {sg13g2_pr/cap_cmim.sym} 220 -680 0 0 {name=CG0_0
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 245 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -460 0 0 {name=MPB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {select gate, 0.5u a unit} 1085 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -460 0 0 {name=MPA1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {select gate, 0.5u a unit} 1345 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -340 0 0 {name=MNA1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {select gate, 0.5u a unit} 1345 -326 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -240 0 0 {name=MNB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {select gate, 0.5u a unit} 1085 -226 0 0 0.15 0.15 {}
C {ipin.sym} -1000 -80 0 0 {name=p11 lab=lvl1}
C {lab_pin.sym} 1340 -400 2 0 {name=l12 sig_type=std_logic lab=sel1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -460 0 0 {name=MPD1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drive, 1.2u a unit} 1605 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -340 0 0 {name=MND1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {drive, 0.6u a unit} 1605 -326 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 -400 2 0 {name=l13 sig_type=std_logic lab=bot1}
C {sg13g2_pr/cap_cmim.sym} 1000 -680 0 0 {name=CG1_0
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 1025 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -460 0 0 {name=MPB2
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {select gate, 0.5u a unit} 1865 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -460 0 0 {name=MPA2
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {select gate, 0.5u a unit} 2125 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -340 0 0 {name=MNA2
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {select gate, 0.5u a unit} 2125 -326 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -240 0 0 {name=MNB2
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {select gate, 0.5u a unit} 1865 -226 0 0 0.15 0.15 {}
C {ipin.sym} -1000 -60 0 0 {name=p14 lab=lvl2}
C {lab_pin.sym} 2120 -400 2 0 {name=l15 sig_type=std_logic lab=sel2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -460 0 0 {name=MPD2
l=0.13u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drive, 1.2u a unit} 2385 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -340 0 0 {name=MND2
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {drive, 0.6u a unit} 2385 -326 0 0 0.15 0.15 {}
C {lab_pin.sym} 2380 -400 2 0 {name=l16 sig_type=std_logic lab=bot2}
C {sg13g2_pr/cap_cmim.sym} 1780 -680 0 0 {name=CG2_0
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 1805 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1980 -680 0 0 {name=CG2_1
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 2005 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2180 -680 0 0 {name=CG2_2
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 2205 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2380 -680 0 0 {name=CG2_3
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 2405 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -460 0 0 {name=MPB3
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {select gate, 0.5u a unit} 2685 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -460 0 0 {name=MPA3
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {select gate, 0.5u a unit} 2945 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -340 0 0 {name=MNA3
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {select gate, 0.5u a unit} 2945 -326 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -240 0 0 {name=MNB3
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {select gate, 0.5u a unit} 2685 -226 0 0 0.15 0.15 {}
C {ipin.sym} -1000 -40 0 0 {name=p17 lab=lvl3}
C {lab_pin.sym} 2940 -400 2 0 {name=l18 sig_type=std_logic lab=sel3}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -460 0 0 {name=MPD3
l=0.13u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drive, 1.2u a unit} 3205 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -340 0 0 {name=MND3
l=0.13u
w=3.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {drive, 0.6u a unit} 3205 -326 0 0 0.15 0.15 {}
C {lab_pin.sym} 3200 -400 2 0 {name=l19 sig_type=std_logic lab=bot3}
C {sg13g2_pr/cap_cmim.sym} 2600 -680 0 0 {name=CG3_0
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 2625 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -680 0 0 {name=CG3_1
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 2825 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -680 0 0 {name=CG3_2
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 3025 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3200 -680 0 0 {name=CG3_3
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 3225 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -680 0 0 {name=CG3_4
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 3425 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -680 0 0 {name=CG3_5
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 3625 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3800 -680 0 0 {name=CB0
model=cap_cmim
w=27.5e-6
l=27.5e-6
m=1
spiceprefix=X
}
T {reservoir, sets the 6.0% ratio} 3825 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4000 -680 0 0 {name=CB1
model=cap_cmim
w=27.5e-6
l=27.5e-6
m=1
spiceprefix=X
}
T {reservoir, sets the 6.0% ratio} 4025 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4200 -680 0 0 {name=CB2
model=cap_cmim
w=27.5e-6
l=27.5e-6
m=1
spiceprefix=X
}
T {reservoir, sets the 6.0% ratio} 4225 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4400 -680 0 0 {name=CB3
model=cap_cmim
w=27.5e-6
l=27.5e-6
m=1
spiceprefix=X
}
T {reservoir, sets the 6.0% ratio} 4425 -645 0 0 0.15 0.15 {}
C {iopin.sym} 4600 -760 0 0 {name=p20 lab=rail}
T {Booster bank} -1000 -1000 0 0 0.5 0.5 {}
T {While fire is high, MSW is off and the groups that lvl0 to lvl3 select lift their bottom plates from vss to vdd, which lifts the rail above vdd.} -1000 -930 0 0 0.25 0.25 {}
T {Groups 0 to 3 hold 1, 1, 4 and 6 units of 0.5% of the rail capacitance, so levels 1 to 5 lift the rail by 0, 0.5, 1, 3 and 6% of vdd.} -1000 -895 0 0 0.25 0.25 {}
T {The reservoir is sized for a DAC slice, whose rail also carries about 180 fF of driver gates. Capacitors in comparator_core give the comparator rails the same load.} -1000 -860 0 0 0.25 0.25 {}
T {Units and reservoir are all cap_cmim, so the ratio does not move with the capacitor corner.} -1000 -825 0 0 0.25 0.25 {}
