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
N -580 -400 -540 -400 {lab=firei}
N -540 -400 -540 -500 {lab=firei}
N -360 -500 -360 -460 {lab=firei}
N -360 -460 -360 -340 {lab=firei}
N -320 -460 -300 -460 {lab=vdd}
N -300 -460 -300 -490 {lab=vdd}
N -300 -490 -320 -490 {lab=vdd}
N -320 -490 -320 -540 {lab=vdd}
N -320 -340 -300 -340 {lab=vss}
N -300 -340 -300 -140 {lab=vss}
N -320 -310 -320 -260 {lab=rail}
N -320 -260 -260 -260 {lab=rail}
N -260 -260 -260 -760 {lab=rail}
N -320 -430 -320 -400 {lab=gate}
N -320 -400 -320 -370 {lab=gate}
N -320 -400 -120 -400 {lab=gate}
N -120 -400 -120 -340 {lab=gate}
N -120 -340 -100 -340 {lab=gate}
N -60 -340 -40 -340 {lab=vss}
N -40 -340 -40 -310 {lab=vss}
N -40 -310 -60 -310 {lab=vss}
N -60 -310 -60 -140 {lab=vss}
N -60 -370 -60 -760 {lab=rail}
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
N 220 -430 480 -430 {lab=bot0}
N 480 -430 480 -400 {lab=bot0}
N 480 -400 480 -370 {lab=bot0}
N 480 -310 480 -290 {lab=mid0}
N 480 -290 220 -290 {lab=mid0}
N 220 -290 220 -270 {lab=mid0}
N 480 -400 560 -400 {lab=bot0}
N 560 -400 560 -620 {lab=bot0}
N 220 -710 220 -760 {lab=rail}
N 220 -650 220 -620 {lab=bot0}
N 220 -620 560 -620 {lab=bot0}
N 740 -460 760 -460 {lab=vdd}
N 760 -460 760 -490 {lab=vdd}
N 760 -490 740 -490 {lab=vdd}
N 740 -490 740 -540 {lab=vdd}
N 1000 -460 1020 -460 {lab=vdd}
N 1020 -460 1020 -490 {lab=vdd}
N 1020 -490 1000 -490 {lab=vdd}
N 1000 -490 1000 -540 {lab=vdd}
N 1000 -340 1020 -340 {lab=vss}
N 1020 -340 1020 -140 {lab=vss}
N 740 -240 760 -240 {lab=vss}
N 760 -240 760 -210 {lab=vss}
N 760 -210 740 -210 {lab=vss}
N 740 -210 740 -140 {lab=vss}
N 700 -460 700 -240 {lab=lvl1}
N 700 -240 700 -80 {lab=lvl1}
N -1000 -80 700 -80 {lab=lvl1}
N 960 -500 960 -460 {lab=firei}
N 960 -460 960 -340 {lab=firei}
N 740 -430 1000 -430 {lab=bot1}
N 1000 -430 1000 -400 {lab=bot1}
N 1000 -400 1000 -370 {lab=bot1}
N 1000 -310 1000 -290 {lab=mid1}
N 1000 -290 740 -290 {lab=mid1}
N 740 -290 740 -270 {lab=mid1}
N 1000 -400 1080 -400 {lab=bot1}
N 1080 -400 1080 -620 {lab=bot1}
N 740 -710 740 -760 {lab=rail}
N 740 -650 740 -620 {lab=bot1}
N 740 -620 1080 -620 {lab=bot1}
N 1260 -460 1280 -460 {lab=vdd}
N 1280 -460 1280 -490 {lab=vdd}
N 1280 -490 1260 -490 {lab=vdd}
N 1260 -490 1260 -540 {lab=vdd}
N 1520 -460 1540 -460 {lab=vdd}
N 1540 -460 1540 -490 {lab=vdd}
N 1540 -490 1520 -490 {lab=vdd}
N 1520 -490 1520 -540 {lab=vdd}
N 1520 -340 1540 -340 {lab=vss}
N 1540 -340 1540 -140 {lab=vss}
N 1260 -240 1280 -240 {lab=vss}
N 1280 -240 1280 -210 {lab=vss}
N 1280 -210 1260 -210 {lab=vss}
N 1260 -210 1260 -140 {lab=vss}
N 1220 -460 1220 -240 {lab=lvl2}
N 1220 -240 1220 -60 {lab=lvl2}
N -1000 -60 1220 -60 {lab=lvl2}
N 1480 -500 1480 -460 {lab=firei}
N 1480 -460 1480 -340 {lab=firei}
N 1260 -430 1520 -430 {lab=bot2}
N 1520 -430 1520 -400 {lab=bot2}
N 1520 -400 1520 -370 {lab=bot2}
N 1520 -310 1520 -290 {lab=mid2}
N 1520 -290 1260 -290 {lab=mid2}
N 1260 -290 1260 -270 {lab=mid2}
N 1520 -400 1600 -400 {lab=bot2}
N 1600 -400 1600 -620 {lab=bot2}
N 1260 -710 1260 -760 {lab=rail}
N 1260 -650 1260 -620 {lab=bot2}
N 1460 -710 1460 -760 {lab=rail}
N 1460 -650 1460 -620 {lab=bot2}
N 1660 -710 1660 -760 {lab=rail}
N 1660 -650 1660 -620 {lab=bot2}
N 1860 -710 1860 -760 {lab=rail}
N 1860 -650 1860 -620 {lab=bot2}
N 1260 -620 1460 -620 {lab=bot2}
N 1460 -620 1600 -620 {lab=bot2}
N 1600 -620 1660 -620 {lab=bot2}
N 1660 -620 1860 -620 {lab=bot2}
N 2080 -460 2100 -460 {lab=vdd}
N 2100 -460 2100 -490 {lab=vdd}
N 2100 -490 2080 -490 {lab=vdd}
N 2080 -490 2080 -540 {lab=vdd}
N 2340 -460 2360 -460 {lab=vdd}
N 2360 -460 2360 -490 {lab=vdd}
N 2360 -490 2340 -490 {lab=vdd}
N 2340 -490 2340 -540 {lab=vdd}
N 2340 -340 2360 -340 {lab=vss}
N 2360 -340 2360 -140 {lab=vss}
N 2080 -240 2100 -240 {lab=vss}
N 2100 -240 2100 -210 {lab=vss}
N 2100 -210 2080 -210 {lab=vss}
N 2080 -210 2080 -140 {lab=vss}
N 2040 -460 2040 -240 {lab=lvl3}
N 2040 -240 2040 -40 {lab=lvl3}
N -1000 -40 2040 -40 {lab=lvl3}
N 2300 -500 2300 -460 {lab=firei}
N 2300 -460 2300 -340 {lab=firei}
N 2080 -430 2340 -430 {lab=bot3}
N 2340 -430 2340 -400 {lab=bot3}
N 2340 -400 2340 -370 {lab=bot3}
N 2340 -310 2340 -290 {lab=mid3}
N 2340 -290 2080 -290 {lab=mid3}
N 2080 -290 2080 -270 {lab=mid3}
N 2340 -400 2420 -400 {lab=bot3}
N 2420 -400 2420 -620 {lab=bot3}
N 2080 -710 2080 -760 {lab=rail}
N 2080 -650 2080 -620 {lab=bot3}
N 2280 -710 2280 -760 {lab=rail}
N 2280 -650 2280 -620 {lab=bot3}
N 2480 -710 2480 -760 {lab=rail}
N 2480 -650 2480 -620 {lab=bot3}
N 2680 -710 2680 -760 {lab=rail}
N 2680 -650 2680 -620 {lab=bot3}
N 2880 -710 2880 -760 {lab=rail}
N 2880 -650 2880 -620 {lab=bot3}
N 3080 -710 3080 -760 {lab=rail}
N 3080 -650 3080 -620 {lab=bot3}
N 2080 -620 2280 -620 {lab=bot3}
N 2280 -620 2420 -620 {lab=bot3}
N 2420 -620 2480 -620 {lab=bot3}
N 2480 -620 2680 -620 {lab=bot3}
N 2680 -620 2880 -620 {lab=bot3}
N 2880 -620 3080 -620 {lab=bot3}
N 3280 -710 3280 -760 {lab=rail}
N 3280 -650 3280 -140 {lab=vss}
N 3480 -710 3480 -760 {lab=rail}
N 3480 -650 3480 -140 {lab=vss}
N 3680 -710 3680 -760 {lab=rail}
N 3680 -650 3680 -140 {lab=vss}
N 3880 -710 3880 -760 {lab=rail}
N 3880 -650 3880 -140 {lab=vss}
N -1000 -540 -840 -540 {lab=vdd}
N -840 -540 -580 -540 {lab=vdd}
N -580 -540 -320 -540 {lab=vdd}
N -320 -540 220 -540 {lab=vdd}
N 220 -540 480 -540 {lab=vdd}
N 480 -540 740 -540 {lab=vdd}
N 740 -540 1000 -540 {lab=vdd}
N 1000 -540 1260 -540 {lab=vdd}
N 1260 -540 1520 -540 {lab=vdd}
N 1520 -540 2080 -540 {lab=vdd}
N 2080 -540 2340 -540 {lab=vdd}
N -1000 -140 -840 -140 {lab=vss}
N -840 -140 -580 -140 {lab=vss}
N -580 -140 -300 -140 {lab=vss}
N -300 -140 -60 -140 {lab=vss}
N -60 -140 220 -140 {lab=vss}
N 220 -140 500 -140 {lab=vss}
N 500 -140 740 -140 {lab=vss}
N 740 -140 1020 -140 {lab=vss}
N 1020 -140 1260 -140 {lab=vss}
N 1260 -140 1540 -140 {lab=vss}
N 1540 -140 2080 -140 {lab=vss}
N 2080 -140 2360 -140 {lab=vss}
N 2360 -140 3280 -140 {lab=vss}
N 3280 -140 3480 -140 {lab=vss}
N 3480 -140 3680 -140 {lab=vss}
N 3680 -140 3880 -140 {lab=vss}
N -260 -760 -60 -760 {lab=rail}
N -60 -760 220 -760 {lab=rail}
N 220 -760 740 -760 {lab=rail}
N 740 -760 1260 -760 {lab=rail}
N 1260 -760 1460 -760 {lab=rail}
N 1460 -760 1660 -760 {lab=rail}
N 1660 -760 1860 -760 {lab=rail}
N 1860 -760 2080 -760 {lab=rail}
N 2080 -760 2280 -760 {lab=rail}
N 2280 -760 2480 -760 {lab=rail}
N 2480 -760 2680 -760 {lab=rail}
N 2680 -760 2880 -760 {lab=rail}
N 2880 -760 3080 -760 {lab=rail}
N 3080 -760 3280 -760 {lab=rail}
N 3280 -760 3480 -760 {lab=rail}
N 3480 -760 3680 -760 {lab=rail}
N 3680 -760 3880 -760 {lab=rail}
N 3880 -760 4080 -760 {lab=rail}
N -540 -500 -460 -500 {lab=firei}
N -460 -500 -360 -500 {lab=firei}
N -360 -500 440 -500 {lab=firei}
N 440 -500 960 -500 {lab=firei}
N 960 -500 1480 -500 {lab=firei}
N 1480 -500 2300 -500 {lab=firei}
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
w=6.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drives the group gates} -495 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -340 0 0 {name=MNFI
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {drives the group gates} -495 -326 0 0 0.15 0.15 {}
C {lab_pin.sym} -720 -400 2 0 {name=l4 sig_type=std_logic lab=fireb}
C {lab_pin.sym} -460 -500 2 0 {name=l5 sig_type=std_logic lab=firei}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -460 0 0 {name=MPGD
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {turns the switch on in reset} -235 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -340 0 0 {name=MNGD
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {ties the switch gate to the rail} -235 -326 0 0 0.15 0.15 {}
C {lab_pin.sym} -120 -400 2 0 {name=l6 sig_type=std_logic lab=gate}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -340 0 0 {name=MSW
l=0.13u
w=5.0u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {recharges the rail in one reset} 25 -326 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -460 0 0 {name=MPB0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drive, 1.2u a unit} 305 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -460 0 0 {name=MPA0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drive, 1.2u a unit} 565 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -340 0 0 {name=MNA0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {series pair, 1.2u a unit each} 565 -326 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -240 0 0 {name=MNB0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {series pair, 1.2u a unit each} 305 -226 0 0 0.15 0.15 {}
C {ipin.sym} -1000 -100 0 0 {name=p7 lab=lvl0}
C {lab_pin.sym} 560 -400 2 0 {name=l8 sig_type=std_logic lab=bot0}
C {sg13g2_pr/cap_cmim.sym} 220 -680 0 0 {name=CG0_0
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 245 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -460 0 0 {name=MPB1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drive, 1.2u a unit} 825 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -460 0 0 {name=MPA1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drive, 1.2u a unit} 1085 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -340 0 0 {name=MNA1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {series pair, 1.2u a unit each} 1085 -326 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -240 0 0 {name=MNB1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {series pair, 1.2u a unit each} 825 -226 0 0 0.15 0.15 {}
C {ipin.sym} -1000 -80 0 0 {name=p9 lab=lvl1}
C {lab_pin.sym} 1080 -400 2 0 {name=l10 sig_type=std_logic lab=bot1}
C {sg13g2_pr/cap_cmim.sym} 740 -680 0 0 {name=CG1_0
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 765 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -460 0 0 {name=MPB2
l=0.13u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drive, 1.2u a unit} 1345 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -460 0 0 {name=MPA2
l=0.13u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drive, 1.2u a unit} 1605 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -340 0 0 {name=MNA2
l=0.13u
w=4.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {series pair, 1.2u a unit each} 1605 -326 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -240 0 0 {name=MNB2
l=0.13u
w=4.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {series pair, 1.2u a unit each} 1345 -226 0 0 0.15 0.15 {}
C {ipin.sym} -1000 -60 0 0 {name=p11 lab=lvl2}
C {lab_pin.sym} 1600 -400 2 0 {name=l12 sig_type=std_logic lab=bot2}
C {sg13g2_pr/cap_cmim.sym} 1260 -680 0 0 {name=CG2_0
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 1285 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1460 -680 0 0 {name=CG2_1
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 1485 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1660 -680 0 0 {name=CG2_2
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 1685 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1860 -680 0 0 {name=CG2_3
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 1885 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -460 0 0 {name=MPB3
l=0.13u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drive, 1.2u a unit} 2165 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -460 0 0 {name=MPA3
l=0.13u
w=7.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {drive, 1.2u a unit} 2425 -446 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -340 0 0 {name=MNA3
l=0.13u
w=7.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {series pair, 1.2u a unit each} 2425 -326 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -240 0 0 {name=MNB3
l=0.13u
w=7.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {series pair, 1.2u a unit each} 2165 -226 0 0 0.15 0.15 {}
C {ipin.sym} -1000 -40 0 0 {name=p13 lab=lvl3}
C {lab_pin.sym} 2420 -400 2 0 {name=l14 sig_type=std_logic lab=bot3}
C {sg13g2_pr/cap_cmim.sym} 2080 -680 0 0 {name=CG3_0
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 2105 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2280 -680 0 0 {name=CG3_1
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 2305 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2480 -680 0 0 {name=CG3_2
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 2505 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2680 -680 0 0 {name=CG3_3
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 2705 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2880 -680 0 0 {name=CG3_4
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 2905 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3080 -680 0 0 {name=CG3_5
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
T {bank unit, 25.9 fF} 3105 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3280 -680 0 0 {name=CB0
model=cap_cmim
w=27.5e-6
l=27.5e-6
m=1
spiceprefix=X
}
T {reservoir, sets the 6.0% ratio} 3305 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3480 -680 0 0 {name=CB1
model=cap_cmim
w=27.5e-6
l=27.5e-6
m=1
spiceprefix=X
}
T {reservoir, sets the 6.0% ratio} 3505 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3680 -680 0 0 {name=CB2
model=cap_cmim
w=27.5e-6
l=27.5e-6
m=1
spiceprefix=X
}
T {reservoir, sets the 6.0% ratio} 3705 -645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3880 -680 0 0 {name=CB3
model=cap_cmim
w=27.5e-6
l=27.5e-6
m=1
spiceprefix=X
}
T {reservoir, sets the 6.0% ratio} 3905 -645 0 0 0.15 0.15 {}
C {iopin.sym} 4080 -760 0 0 {name=p15 lab=rail}
T {Sinker bank} -1000 -1000 0 0 0.5 0.5 {}
T {While fire is high, MSW is off and the groups that lvl0 to lvl3 select pull their bottom plates from vdd to vss, which pulls the rail below vss.} -1000 -930 0 0 0.25 0.25 {}
T {Groups 0 to 3 hold 1, 1, 4 and 6 units of 0.5% of the rail capacitance, so levels 1 to 5 pull the rail by 0, 0.5, 1, 3 and 6% of vdd.} -1000 -895 0 0 0.25 0.25 {}
T {The reservoir is sized for a DAC slice, whose rail also carries about 180 fF of driver gates. Capacitors in comparator_core give the comparator rails the same load.} -1000 -860 0 0 0.25 0.25 {}
T {Units and reservoir are all cap_cmim, so the ratio does not move with the capacitor corner.} -1000 -825 0 0 0.25 0.25 {}
