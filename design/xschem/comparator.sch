v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {opin.sym} -400 120 0 0 {name=p4 lab=outp}
C {opin.sym} -400 160 0 0 {name=p5 lab=outn}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim4}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=trim2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=trim1}
C {ipin.sym} -400 360 0 0 {name=p10 lab=trim0}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vddc}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vssc}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTAIL
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vssc}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {tail sets the integration current so the pair stays in weak inversion} 110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MINP
l=0.18u
w=16.0u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=intp}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {area for offset sigma, W/L for weak inversion} 530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MINN
l=0.18u
w=16.0u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=intn}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {matched to MINP} 950 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MPREP
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=intp}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {precharges intp before the outputs fall} 1370 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MPREN
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1700 30 0 0 {name=l19 sig_type=std_logic lab=intn}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {matched to MPREP} 1790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPCLKB
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2120 30 0 0 {name=l23 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {drives the latch tail gate} 2210 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNCLKB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 250 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {drives the latch tail gate} 110 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=MTAIL2
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 190 0 0 {name=l29 sig_type=std_logic lab=vddc}
C {lab_pin.sym} 400 220 0 0 {name=l30 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 440 250 0 0 {name=l31 sig_type=std_logic lab=ltail}
C {lab_pin.sym} 440 220 0 0 {name=l32 sig_type=std_logic lab=vddc}
T {latch tail, fast regeneration} 530 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MLP
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 190 0 0 {name=l33 sig_type=std_logic lab=ltail}
C {lab_pin.sym} 820 220 0 0 {name=l34 sig_type=std_logic lab=latn}
C {lab_pin.sym} 860 250 0 0 {name=l35 sig_type=std_logic lab=latp}
C {lab_pin.sym} 860 220 0 0 {name=l36 sig_type=std_logic lab=vddc}
T {latch gain against output load} 950 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 220 0 0 {name=MLN
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 190 0 0 {name=l37 sig_type=std_logic lab=ltail}
C {lab_pin.sym} 1240 220 0 0 {name=l38 sig_type=std_logic lab=latp}
C {lab_pin.sym} 1280 250 0 0 {name=l39 sig_type=std_logic lab=latn}
C {lab_pin.sym} 1280 220 0 0 {name=l40 sig_type=std_logic lab=vddc}
T {matched to MLP} 1370 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 220 0 0 {name=MLNP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 190 0 0 {name=l41 sig_type=std_logic lab=latp}
C {lab_pin.sym} 1660 220 0 0 {name=l42 sig_type=std_logic lab=latn}
C {lab_pin.sym} 1700 250 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 220 0 0 {name=l44 sig_type=std_logic lab=vss}
T {latch pull-down} 1790 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=MLNN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 190 0 0 {name=l45 sig_type=std_logic lab=latn}
C {lab_pin.sym} 2080 220 0 0 {name=l46 sig_type=std_logic lab=latp}
C {lab_pin.sym} 2120 250 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 220 0 0 {name=l48 sig_type=std_logic lab=vss}
T {matched to MLNP} 2210 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MRP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 410 0 0 {name=l49 sig_type=std_logic lab=latp}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=intp}
C {lab_pin.sym} 20 470 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l52 sig_type=std_logic lab=vss}
T {passes the integrator difference to the latch} 110 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 440 0 0 {name=MRN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 410 0 0 {name=l53 sig_type=std_logic lab=latn}
C {lab_pin.sym} 400 440 0 0 {name=l54 sig_type=std_logic lab=intn}
C {lab_pin.sym} 440 470 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 440 0 0 {name=l56 sig_type=std_logic lab=vss}
T {matched to MRP} 530 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 440 0 0 {name=MPBP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 410 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 440 0 0 {name=l58 sig_type=std_logic lab=latp}
C {lab_pin.sym} 860 470 0 0 {name=l59 sig_type=std_logic lab=bufp}
C {lab_pin.sym} 860 440 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {small load on the latch} 950 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=MNBP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 410 0 0 {name=l61 sig_type=std_logic lab=bufp}
C {lab_pin.sym} 1240 440 0 0 {name=l62 sig_type=std_logic lab=latp}
C {lab_pin.sym} 1280 470 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 440 0 0 {name=l64 sig_type=std_logic lab=vss}
T {small load on the latch} 1370 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 440 0 0 {name=MPBP2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 410 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 440 0 0 {name=l66 sig_type=std_logic lab=bufp}
C {lab_pin.sym} 1700 470 0 0 {name=l67 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 440 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {drives one logic input and wiring} 1790 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=MNBP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 410 0 0 {name=l69 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2080 440 0 0 {name=l70 sig_type=std_logic lab=bufp}
C {lab_pin.sym} 2120 470 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 440 0 0 {name=l72 sig_type=std_logic lab=vss}
T {drives one logic input and wiring} 2210 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPBN1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l74 sig_type=std_logic lab=latn}
C {lab_pin.sym} 20 690 0 0 {name=l75 sig_type=std_logic lab=bufn}
C {lab_pin.sym} 20 660 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {matched to BP1} 110 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=MNBN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 630 0 0 {name=l77 sig_type=std_logic lab=bufn}
C {lab_pin.sym} 400 660 0 0 {name=l78 sig_type=std_logic lab=latn}
C {lab_pin.sym} 440 690 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 660 0 0 {name=l80 sig_type=std_logic lab=vss}
T {matched to BP1} 530 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 660 0 0 {name=MPBN2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 630 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 660 0 0 {name=l82 sig_type=std_logic lab=bufn}
C {lab_pin.sym} 860 690 0 0 {name=l83 sig_type=std_logic lab=outn}
C {lab_pin.sym} 860 660 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {matched to BP2} 950 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 660 0 0 {name=MNBN2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 630 0 0 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1240 660 0 0 {name=l86 sig_type=std_logic lab=bufn}
C {lab_pin.sym} 1280 690 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 660 0 0 {name=l88 sig_type=std_logic lab=vss}
T {matched to BP2} 1370 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 660 0 0 {name=MPTB0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 630 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 660 0 0 {name=l90 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1700 690 0 0 {name=l91 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 1700 660 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {static select, minimum size} 1790 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 660 0 0 {name=MNTB0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 630 0 0 {name=l93 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 2080 660 0 0 {name=l94 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 2120 690 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 660 0 0 {name=l96 sig_type=std_logic lab=vss}
T {static select, minimum size} 2210 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MPTB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 850 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l98 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 20 910 0 0 {name=l99 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 20 880 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {static select, minimum size} 110 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 880 0 0 {name=MNTB1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 850 0 0 {name=l101 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 400 880 0 0 {name=l102 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 440 910 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 880 0 0 {name=l104 sig_type=std_logic lab=vss}
T {static select, minimum size} 530 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 880 0 0 {name=MPTB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 850 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 880 0 0 {name=l106 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 860 910 0 0 {name=l107 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 860 880 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {static select, minimum size} 950 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 880 0 0 {name=MNTB2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 850 0 0 {name=l109 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1240 880 0 0 {name=l110 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1280 910 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 880 0 0 {name=l112 sig_type=std_logic lab=vss}
T {static select, minimum size} 1370 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 880 0 0 {name=MPTB3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 850 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 880 0 0 {name=l114 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1700 910 0 0 {name=l115 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 1700 880 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {static select, minimum size} 1790 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 880 0 0 {name=MNTB3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 850 0 0 {name=l117 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 2080 880 0 0 {name=l118 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2120 910 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 880 0 0 {name=l120 sig_type=std_logic lab=vss}
T {static select, minimum size} 2210 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPTB4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l122 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 20 1130 0 0 {name=l123 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 20 1100 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {static select, minimum size} 110 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1100 0 0 {name=MNTB4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1070 0 0 {name=l125 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 400 1100 0 0 {name=l126 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 440 1130 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1100 0 0 {name=l128 sig_type=std_logic lab=vss}
T {static select, minimum size} 530 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1100 0 0 {name=MSP0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 1070 0 0 {name=l129 sig_type=std_logic lab=intp}
C {lab_pin.sym} 820 1100 0 0 {name=l130 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 860 1130 0 0 {name=l131 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 860 1100 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {series switch, one finger per unit} 950 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1100 0 0 {name=MTP0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1070 0 0 {name=l133 sig_type=std_logic lab=sp0}
C {lab_pin.sym} 1240 1100 0 0 {name=l134 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 1280 1130 0 0 {name=l135 sig_type=std_logic lab=tp0}
C {lab_pin.sym} 1280 1100 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {series switch, one finger per unit} 1370 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1100 0 0 {name=CP0_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 1070 0 0 {name=l137 sig_type=std_logic lab=tp0}
C {lab_pin.sym} 1680 1130 0 0 {name=l138 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 1790 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=MTN0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1070 0 0 {name=l139 sig_type=std_logic lab=intn}
C {lab_pin.sym} 2080 1100 0 0 {name=l140 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 2120 1130 0 0 {name=l141 sig_type=std_logic lab=sn0}
C {lab_pin.sym} 2120 1100 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {series switch, one finger per unit} 2210 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MSN0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1290 0 0 {name=l143 sig_type=std_logic lab=sn0}
C {lab_pin.sym} -20 1320 0 0 {name=l144 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 20 1350 0 0 {name=l145 sig_type=std_logic lab=tn0}
C {lab_pin.sym} 20 1320 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {series switch, one finger per unit} 110 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1320 0 0 {name=CN0_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 1290 0 0 {name=l147 sig_type=std_logic lab=tn0}
C {lab_pin.sym} 420 1350 0 0 {name=l148 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 530 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1320 0 0 {name=MSP1
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 1290 0 0 {name=l149 sig_type=std_logic lab=intp}
C {lab_pin.sym} 820 1320 0 0 {name=l150 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 860 1350 0 0 {name=l151 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 860 1320 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {series switch, one finger per unit} 950 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1320 0 0 {name=MTP1
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1290 0 0 {name=l153 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 1240 1320 0 0 {name=l154 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 1280 1350 0 0 {name=l155 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 1280 1320 0 0 {name=l156 sig_type=std_logic lab=vdd}
T {series switch, one finger per unit} 1370 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1320 0 0 {name=CP1_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 1290 0 0 {name=l157 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 1680 1350 0 0 {name=l158 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 1790 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1320 0 0 {name=CP1_1
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 1290 0 0 {name=l159 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 2100 1350 0 0 {name=l160 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 2210 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MTN1
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1510 0 0 {name=l161 sig_type=std_logic lab=intn}
C {lab_pin.sym} -20 1540 0 0 {name=l162 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 20 1570 0 0 {name=l163 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 20 1540 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {series switch, one finger per unit} 110 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1540 0 0 {name=MSN1
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 1510 0 0 {name=l165 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 400 1540 0 0 {name=l166 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 440 1570 0 0 {name=l167 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 440 1540 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {series switch, one finger per unit} 530 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1540 0 0 {name=CN1_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 1510 0 0 {name=l169 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 840 1570 0 0 {name=l170 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 950 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1540 0 0 {name=CN1_1
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1260 1510 0 0 {name=l171 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 1260 1570 0 0 {name=l172 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 1370 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1540 0 0 {name=MSP2
l=0.13u
w=1.2u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 1510 0 0 {name=l173 sig_type=std_logic lab=intp}
C {lab_pin.sym} 1660 1540 0 0 {name=l174 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 1700 1570 0 0 {name=l175 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 1700 1540 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {series switch, one finger per unit} 1790 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1540 0 0 {name=MTP2
l=0.13u
w=1.2u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1510 0 0 {name=l177 sig_type=std_logic lab=sp2}
C {lab_pin.sym} 2080 1540 0 0 {name=l178 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 2120 1570 0 0 {name=l179 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 2120 1540 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {series switch, one finger per unit} 2210 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1760 0 0 {name=CP2_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 1730 0 0 {name=l181 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 0 1790 0 0 {name=l182 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 110 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1760 0 0 {name=CP2_1
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 1730 0 0 {name=l183 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 420 1790 0 0 {name=l184 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 530 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1760 0 0 {name=CP2_2
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 1730 0 0 {name=l185 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 840 1790 0 0 {name=l186 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 950 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1760 0 0 {name=CP2_3
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1260 1730 0 0 {name=l187 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 1260 1790 0 0 {name=l188 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 1370 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1760 0 0 {name=MTN2
l=0.13u
w=1.2u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 1730 0 0 {name=l189 sig_type=std_logic lab=intn}
C {lab_pin.sym} 1660 1760 0 0 {name=l190 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1700 1790 0 0 {name=l191 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 1700 1760 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {series switch, one finger per unit} 1790 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1760 0 0 {name=MSN2
l=0.13u
w=1.2u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1730 0 0 {name=l193 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 2080 1760 0 0 {name=l194 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2120 1790 0 0 {name=l195 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 2120 1760 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {series switch, one finger per unit} 2210 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1980 0 0 {name=CN2_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 1950 0 0 {name=l197 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 0 2010 0 0 {name=l198 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 110 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1980 0 0 {name=CN2_1
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 1950 0 0 {name=l199 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 420 2010 0 0 {name=l200 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 530 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1980 0 0 {name=CN2_2
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 1950 0 0 {name=l201 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 840 2010 0 0 {name=l202 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 950 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1980 0 0 {name=CN2_3
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1260 1950 0 0 {name=l203 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 1260 2010 0 0 {name=l204 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 1370 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1980 0 0 {name=MSP3
l=0.13u
w=2.4u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 1950 0 0 {name=l205 sig_type=std_logic lab=intp}
C {lab_pin.sym} 1660 1980 0 0 {name=l206 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 1700 2010 0 0 {name=l207 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 1700 1980 0 0 {name=l208 sig_type=std_logic lab=vdd}
T {series switch, one finger per unit} 1790 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1980 0 0 {name=MTP3
l=0.13u
w=2.4u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1950 0 0 {name=l209 sig_type=std_logic lab=sp3}
C {lab_pin.sym} 2080 1980 0 0 {name=l210 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 2120 2010 0 0 {name=l211 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 2120 1980 0 0 {name=l212 sig_type=std_logic lab=vdd}
T {series switch, one finger per unit} 2210 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CP3_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 2170 0 0 {name=l213 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 0 2230 0 0 {name=l214 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 110 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2200 0 0 {name=CP3_1
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 2170 0 0 {name=l215 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 420 2230 0 0 {name=l216 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 530 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2200 0 0 {name=CP3_2
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 2170 0 0 {name=l217 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 840 2230 0 0 {name=l218 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 950 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2200 0 0 {name=CP3_3
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1260 2170 0 0 {name=l219 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 1260 2230 0 0 {name=l220 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 1370 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2200 0 0 {name=CP3_4
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 2170 0 0 {name=l221 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 1680 2230 0 0 {name=l222 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 1790 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2200 0 0 {name=CP3_5
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 2170 0 0 {name=l223 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 2100 2230 0 0 {name=l224 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 2210 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2420 0 0 {name=CP3_6
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 2390 0 0 {name=l225 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 0 2450 0 0 {name=l226 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 110 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2420 0 0 {name=CP3_7
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 2390 0 0 {name=l227 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 420 2450 0 0 {name=l228 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 530 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2420 0 0 {name=MTN3
l=0.13u
w=2.4u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 2390 0 0 {name=l229 sig_type=std_logic lab=intn}
C {lab_pin.sym} 820 2420 0 0 {name=l230 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 860 2450 0 0 {name=l231 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 860 2420 0 0 {name=l232 sig_type=std_logic lab=vdd}
T {series switch, one finger per unit} 950 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2420 0 0 {name=MSN3
l=0.13u
w=2.4u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 2390 0 0 {name=l233 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 1240 2420 0 0 {name=l234 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1280 2450 0 0 {name=l235 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 1280 2420 0 0 {name=l236 sig_type=std_logic lab=vdd}
T {series switch, one finger per unit} 1370 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2420 0 0 {name=CN3_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 2390 0 0 {name=l237 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 1680 2450 0 0 {name=l238 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 1790 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2420 0 0 {name=CN3_1
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 2390 0 0 {name=l239 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 2100 2450 0 0 {name=l240 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 2210 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2640 0 0 {name=CN3_2
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 2610 0 0 {name=l241 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 0 2670 0 0 {name=l242 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 110 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2640 0 0 {name=CN3_3
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 2610 0 0 {name=l243 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 420 2670 0 0 {name=l244 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 530 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2640 0 0 {name=CN3_4
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 840 2610 0 0 {name=l245 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 840 2670 0 0 {name=l246 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 950 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2640 0 0 {name=CN3_5
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1260 2610 0 0 {name=l247 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 1260 2670 0 0 {name=l248 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 1370 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2640 0 0 {name=CN3_6
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 2610 0 0 {name=l249 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 1680 2670 0 0 {name=l250 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 1790 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2640 0 0 {name=CN3_7
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 2610 0 0 {name=l251 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 2100 2670 0 0 {name=l252 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 2210 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=MSN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2830 0 0 {name=l253 sig_type=std_logic lab=intn}
C {lab_pin.sym} -20 2860 0 0 {name=l254 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 20 2890 0 0 {name=l255 sig_type=std_logic lab=tn4}
C {lab_pin.sym} 20 2860 0 0 {name=l256 sig_type=std_logic lab=vdd}
T {one unit, makes code 15 one step below 16} 110 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2860 0 0 {name=CN4_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 2830 0 0 {name=l257 sig_type=std_logic lab=tn4}
C {lab_pin.sym} 420 2890 0 0 {name=l258 sig_type=std_logic lab=vss}
T {trim unit, sized for 30 mV range at ss_cold} 530 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2860 0 0 {name=MSP4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 2830 0 0 {name=l259 sig_type=std_logic lab=intp}
C {lab_pin.sym} 820 2860 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 2890 0 0 {name=l261 sig_type=std_logic lab=tp4}
C {lab_pin.sym} 860 2860 0 0 {name=l262 sig_type=std_logic lab=vdd}
T {always off, balances MSN4} 950 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2860 0 0 {name=CP4_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1260 2830 0 0 {name=l263 sig_type=std_logic lab=tp4}
C {lab_pin.sym} 1260 2890 0 0 {name=l264 sig_type=std_logic lab=vss}
T {trim unit, balances CN4_0} 1370 2900 0 0 0.2 0.2 {}
