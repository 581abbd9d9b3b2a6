v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=rail}
C {ipin.sym} -400 40 0 0 {name=p2 lab=fire}
C {ipin.sym} -400 80 0 0 {name=p3 lab=lvl3}
C {ipin.sym} -400 120 0 0 {name=p4 lab=lvl2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=lvl1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=lvl0}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {Bank capacitors are 6% of the 5 pF on the rail, so the selected groups move it by 0.5, 1.5, 3.5 and 6% of vdd.} 0 -280 0 0 0.3 0.3 {}
T {The design load is 100 fF of rail capacitance, the ballast makes up the rest.} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPFB
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=fire}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=fireb}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {small load on the clock} 110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNFB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=fireb}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=fire}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {small load on the clock} 530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPFI
l=0.13u
w=6.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=fireb}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=firei}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives the group select gates} 950 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNFI
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=firei}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=fireb}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {drives the group select gates} 1370 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MPGD
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=firei}
C {lab_pin.sym} 1700 30 0 0 {name=l19 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {pulls the switch gate to the rail while fired} 1790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNGD
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=firei}
C {lab_pin.sym} 2120 30 0 0 {name=l23 sig_type=std_logic lab=rail}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {pulls the switch gate to the rail while fired} 2210 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MSW
l=0.13u
w=5.0u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=rail}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 250 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {restores the charge the load drew within a reset phase} 110 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=MPA0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 190 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 220 0 0 {name=l30 sig_type=std_logic lab=firei}
C {lab_pin.sym} 440 250 0 0 {name=l31 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 440 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {drive scaled with the group capacitance} 530 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MPB0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 190 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 220 0 0 {name=l34 sig_type=std_logic lab=lvl0}
C {lab_pin.sym} 860 250 0 0 {name=l35 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 860 220 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {drive scaled with the group capacitance} 950 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MNA0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 190 0 0 {name=l37 sig_type=std_logic lab=bot0}
C {lab_pin.sym} 1240 220 0 0 {name=l38 sig_type=std_logic lab=firei}
C {lab_pin.sym} 1280 250 0 0 {name=l39 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 1280 220 0 0 {name=l40 sig_type=std_logic lab=vss}
T {series pair, twice the inverter width} 1370 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 220 0 0 {name=MNB0
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 190 0 0 {name=l41 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 1660 220 0 0 {name=l42 sig_type=std_logic lab=lvl0}
C {lab_pin.sym} 1700 250 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 220 0 0 {name=l44 sig_type=std_logic lab=vss}
T {series pair, twice the inverter width} 1790 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 220 0 0 {name=CG0_0
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 190 0 0 {name=l45 sig_type=std_logic lab=rail}
C {lab_pin.sym} 2100 250 0 0 {name=l46 sig_type=std_logic lab=bot0}
T {bank unit, 25 fF} 2210 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPA1
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l48 sig_type=std_logic lab=firei}
C {lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 20 440 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {drive scaled with the group capacitance} 110 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=MPB1
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 410 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 440 0 0 {name=l52 sig_type=std_logic lab=lvl1}
C {lab_pin.sym} 440 470 0 0 {name=l53 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 440 440 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {drive scaled with the group capacitance} 530 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=MNA1
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 410 0 0 {name=l55 sig_type=std_logic lab=bot1}
C {lab_pin.sym} 820 440 0 0 {name=l56 sig_type=std_logic lab=firei}
C {lab_pin.sym} 860 470 0 0 {name=l57 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 860 440 0 0 {name=l58 sig_type=std_logic lab=vss}
T {series pair, twice the inverter width} 950 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=MNB1
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 410 0 0 {name=l59 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 1240 440 0 0 {name=l60 sig_type=std_logic lab=lvl1}
C {lab_pin.sym} 1280 470 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 440 0 0 {name=l62 sig_type=std_logic lab=vss}
T {series pair, twice the inverter width} 1370 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 440 0 0 {name=CG1_0
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 410 0 0 {name=l63 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1680 470 0 0 {name=l64 sig_type=std_logic lab=bot1}
T {bank unit, 25 fF} 1790 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 440 0 0 {name=CG1_1
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 410 0 0 {name=l65 sig_type=std_logic lab=rail}
C {lab_pin.sym} 2100 470 0 0 {name=l66 sig_type=std_logic lab=bot1}
T {bank unit, 25 fF} 2210 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPA2
l=0.13u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l68 sig_type=std_logic lab=firei}
C {lab_pin.sym} 20 690 0 0 {name=l69 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 20 660 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {drive scaled with the group capacitance} 110 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 660 0 0 {name=MPB2
l=0.13u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 630 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 660 0 0 {name=l72 sig_type=std_logic lab=lvl2}
C {lab_pin.sym} 440 690 0 0 {name=l73 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 440 660 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {drive scaled with the group capacitance} 530 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=MNA2
l=0.13u
w=4.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 630 0 0 {name=l75 sig_type=std_logic lab=bot2}
C {lab_pin.sym} 820 660 0 0 {name=l76 sig_type=std_logic lab=firei}
C {lab_pin.sym} 860 690 0 0 {name=l77 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 860 660 0 0 {name=l78 sig_type=std_logic lab=vss}
T {series pair, twice the inverter width} 950 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 660 0 0 {name=MNB2
l=0.13u
w=4.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 630 0 0 {name=l79 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 1240 660 0 0 {name=l80 sig_type=std_logic lab=lvl2}
C {lab_pin.sym} 1280 690 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 660 0 0 {name=l82 sig_type=std_logic lab=vss}
T {series pair, twice the inverter width} 1370 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 660 0 0 {name=CG2_0
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 630 0 0 {name=l83 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1680 690 0 0 {name=l84 sig_type=std_logic lab=bot2}
T {bank unit, 25 fF} 1790 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 660 0 0 {name=CG2_1
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 630 0 0 {name=l85 sig_type=std_logic lab=rail}
C {lab_pin.sym} 2100 690 0 0 {name=l86 sig_type=std_logic lab=bot2}
T {bank unit, 25 fF} 2210 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=CG2_2
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 850 0 0 {name=l87 sig_type=std_logic lab=rail}
C {lab_pin.sym} 0 910 0 0 {name=l88 sig_type=std_logic lab=bot2}
T {bank unit, 25 fF} 110 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 880 0 0 {name=CG2_3
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 850 0 0 {name=l89 sig_type=std_logic lab=rail}
C {lab_pin.sym} 420 910 0 0 {name=l90 sig_type=std_logic lab=bot2}
T {bank unit, 25 fF} 530 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 880 0 0 {name=MPA3
l=0.13u
w=6.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 850 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 880 0 0 {name=l92 sig_type=std_logic lab=firei}
C {lab_pin.sym} 860 910 0 0 {name=l93 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 860 880 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {drive scaled with the group capacitance} 950 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 880 0 0 {name=MPB3
l=0.13u
w=6.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 850 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 880 0 0 {name=l96 sig_type=std_logic lab=lvl3}
C {lab_pin.sym} 1280 910 0 0 {name=l97 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 1280 880 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {drive scaled with the group capacitance} 1370 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 880 0 0 {name=MNA3
l=0.13u
w=6.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 850 0 0 {name=l99 sig_type=std_logic lab=bot3}
C {lab_pin.sym} 1660 880 0 0 {name=l100 sig_type=std_logic lab=firei}
C {lab_pin.sym} 1700 910 0 0 {name=l101 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 1700 880 0 0 {name=l102 sig_type=std_logic lab=vss}
T {series pair, twice the inverter width} 1790 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 880 0 0 {name=MNB3
l=0.13u
w=6.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 850 0 0 {name=l103 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 2080 880 0 0 {name=l104 sig_type=std_logic lab=lvl3}
C {lab_pin.sym} 2120 910 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 880 0 0 {name=l106 sig_type=std_logic lab=vss}
T {series pair, twice the inverter width} 2210 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=CG3_0
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 1070 0 0 {name=l107 sig_type=std_logic lab=rail}
C {lab_pin.sym} 0 1130 0 0 {name=l108 sig_type=std_logic lab=bot3}
T {bank unit, 25 fF} 110 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1100 0 0 {name=CG3_1
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 1070 0 0 {name=l109 sig_type=std_logic lab=rail}
C {lab_pin.sym} 420 1130 0 0 {name=l110 sig_type=std_logic lab=bot3}
T {bank unit, 25 fF} 530 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1100 0 0 {name=CG3_2
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 1070 0 0 {name=l111 sig_type=std_logic lab=rail}
C {lab_pin.sym} 840 1130 0 0 {name=l112 sig_type=std_logic lab=bot3}
T {bank unit, 25 fF} 950 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1100 0 0 {name=CG3_3
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1260 1070 0 0 {name=l113 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1260 1130 0 0 {name=l114 sig_type=std_logic lab=bot3}
T {bank unit, 25 fF} 1370 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1100 0 0 {name=CG3_4
model=cap_cmim
w=4.1e-6
l=4.1e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 1070 0 0 {name=l115 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1680 1130 0 0 {name=l116 sig_type=std_logic lab=bot3}
T {bank unit, 25 fF} 1790 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1100 0 0 {name=CB0
model=cap_cmim
w=27.5e-6
l=27.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 1070 0 0 {name=l117 sig_type=std_logic lab=rail}
C {lab_pin.sym} 2100 1130 0 0 {name=l118 sig_type=std_logic lab=vss}
T {ballast, sets the boost ratio} 2210 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1320 0 0 {name=CB1
model=cap_cmim
w=27.5e-6
l=27.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 1290 0 0 {name=l119 sig_type=std_logic lab=rail}
C {lab_pin.sym} 0 1350 0 0 {name=l120 sig_type=std_logic lab=vss}
T {ballast, sets the boost ratio} 110 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1320 0 0 {name=CB2
model=cap_cmim
w=27.5e-6
l=27.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 1290 0 0 {name=l121 sig_type=std_logic lab=rail}
C {lab_pin.sym} 420 1350 0 0 {name=l122 sig_type=std_logic lab=vss}
T {ballast, sets the boost ratio} 530 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1320 0 0 {name=CB3
model=cap_cmim
w=27.5e-6
l=27.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 1290 0 0 {name=l123 sig_type=std_logic lab=rail}
C {lab_pin.sym} 840 1350 0 0 {name=l124 sig_type=std_logic lab=vss}
T {ballast, sets the boost ratio} 950 1360 0 0 0.2 0.2 {}
