v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {The rising edge of in passes two slow transitions (weak NMOS, then weak PMOS), the falling edge only fast ones.} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {fast reset of n1} 110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MN1
l=0.2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {length and load set Td, 0.2 um keeps it flat over temperature} 530 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP2
l=0.2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {length and load set Td, 0.2 um keeps it flat over temperature} 950 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {fast reset of n2} 1370 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=C1_0
model=cap_cmim
w=9.3e-6
l=9.3e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1680 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {load that sets Td with MN1} 1790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C2_0
model=cap_cmim
w=9.3e-6
l=9.3e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 -30 0 0 {name=l19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2100 30 0 0 {name=l20 sig_type=std_logic lab=vss}
T {load that sets Td with MP2} 2210 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MP3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l22 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 250 0 0 {name=l23 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 220 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {squares the slow edge} 110 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 190 0 0 {name=l25 sig_type=std_logic lab=n3}
C {lab_pin.sym} 400 220 0 0 {name=l26 sig_type=std_logic lab=n2}
C {lab_pin.sym} 440 250 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {squares the slow edge} 530 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MP4
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 190 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 220 0 0 {name=l30 sig_type=std_logic lab=n3}
C {lab_pin.sym} 860 250 0 0 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 860 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {drives the phase detector input} 950 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=MN4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 190 0 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 220 0 0 {name=l34 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1280 250 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 220 0 0 {name=l36 sig_type=std_logic lab=vss}
T {drives the phase detector input} 1370 260 0 0 0.2 0.2 {}
