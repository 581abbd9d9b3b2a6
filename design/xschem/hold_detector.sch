v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 500 -40 3 0 {name=p1 lab=sense}
C {ipin.sym} 80 0 0 0 {name=p2 lab=track}
C {opin.sym} 1060 0 0 0 {name=p3 lab=held}
C {iopin.sym} 80 -220 2 0 {name=p4 lab=vdd}
C {iopin.sym} 80 220 2 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MPULL model=sg13_lv_pmos w=0.15u l=0.3u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MCLEAR model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
N 80 0 240 0 {lab=track}
N 280 -120 240 -120 {lab=track}
N 240 -120 240 0 {lab=track}
N 240 0 240 120 {lab=track}
N 240 120 280 120 {lab=track}
N 320 -90 320 0 {lab=sense}
N 320 0 320 90 {lab=sense}
N 320 -150 320 -220 {lab=vdd}
N 320 150 320 220 {lab=vss}
N 320 -120 350 -120 {lab=vdd}
C {lab_pin.sym} 350 -120 2 0 {name=l1 sig_type=std_logic lab=vdd}
N 320 120 350 120 {lab=vss}
C {lab_pin.sym} 350 120 2 0 {name=l2 sig_type=std_logic lab=vss}
N 320 0 500 0 {lab=sense}
N 500 0 560 0 {lab=sense}
N 500 -40 500 0 {lab=sense}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -120 0 0 {name=MP1 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 120 0 0 {name=MN1 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
N 600 -120 560 -120 {lab=sense}
N 560 -120 560 0 {lab=sense}
N 560 0 560 120 {lab=sense}
N 560 120 600 120 {lab=sense}
N 640 -90 640 0 {lab=open_b}
N 640 0 640 90 {lab=open_b}
N 640 -150 640 -220 {lab=vdd}
N 640 150 640 220 {lab=vss}
N 640 -120 670 -120 {lab=vdd}
C {lab_pin.sym} 670 -120 2 0 {name=l3 sig_type=std_logic lab=vdd}
N 640 120 670 120 {lab=vss}
C {lab_pin.sym} 670 120 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=MP2 model=sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MN2 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
N 880 -120 840 -120 {lab=open_b}
N 840 -120 840 0 {lab=open_b}
N 840 0 840 120 {lab=open_b}
N 840 120 880 120 {lab=open_b}
N 920 -90 920 0 {lab=held}
N 920 0 920 90 {lab=held}
N 920 -150 920 -220 {lab=vdd}
N 920 150 920 220 {lab=vss}
N 920 -120 950 -120 {lab=vdd}
C {lab_pin.sym} 950 -120 2 0 {name=l5 sig_type=std_logic lab=vdd}
N 920 120 950 120 {lab=vss}
C {lab_pin.sym} 950 120 2 0 {name=l6 sig_type=std_logic lab=vss}
N 640 0 840 0 {lab=open_b}
N 920 0 1060 0 {lab=held}
C {lab_wire.sym} 840 0 0 0 {name=l7 sig_type=std_logic lab=open_b}
N 80 -220 320 -220 {lab=vdd}
N 320 -220 640 -220 {lab=vdd}
N 640 -220 920 -220 {lab=vdd}
N 80 220 320 220 {lab=vss}
N 320 220 640 220 {lab=vss}
N 640 220 920 220 {lab=vss}
T {MPULL is weak (L 0.3 um),
so sense stays low until the
sense devices in the switches
are nearly off, then rises
within a few hundred ps as
the gates run down} 240 -460 0 0 0.2 0.2 {}
T {MP1 and MN1 load
sense lightly} 560 -620 0 0 0.2 0.2 {}
T {MP2 and MN2 drive
held into the logic} 840 -460 0 0 0.2 0.2 {}
T {MCLEAR clears sense as
soon as tracking starts} 240 300 0 0 0.2 0.2 {}
T {Hold detector} 80 -860 0 0 0.3 0.3 {}
T {Each sampling switch holds the shared sense net low while its gate is up.} 80 -810 0 0 0.3 0.3 {}
T {held rises once both gates have run down, and falls as soon as track rises.} 80 -775 0 0 0.3 0.3 {}
