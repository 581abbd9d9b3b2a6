v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -240 0 0 0 {name=p1 lab=in}
C {opin.sym} 1700 0 0 0 {name=p2 lab=out}
C {iopin.sym} -240 -320 2 0 {name=p3 lab=vddb}
C {iopin.sym} -240 320 2 0 {name=p4 lab=vssb}
C {iopin.sym} -240 -380 2 0 {name=p5 lab=vref}
C {iopin.sym} -240 -440 2 0 {name=p6 lab=vdd}
C {iopin.sym} -240 380 2 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MSP model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {2 wsp of the smallest DAC driver,
with MCP about one wsp} 110 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MCP model=sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 spiceprefix=X}
T {cascode, own well, 3 wsp
as in the DAC driver} 110 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MCN model=sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 spiceprefix=X}
T {cascode, 3 wsn for its
1.0 V gate} 110 110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MSN model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {2 wsn, with MCN about one wsn} 110 210 0 0 0.15 0.15 {}
N -240 0 -100 0 {lab=in}
N -100 -240 -100 0 {lab=in}
N -100 0 -100 240 {lab=in}
N -100 -240 -20 -240 {lab=in}
N -100 240 -20 240 {lab=in}
N -240 -320 20 -320 {lab=vddb}
N 20 -320 20 -270 {lab=vddb}
N 20 -210 20 -170 {lab=sp}
N 20 -110 20 0 {lab=drive}
N 20 0 20 110 {lab=drive}
N 20 170 20 210 {lab=sm}
N 20 270 20 320 {lab=vssb}
N -240 320 20 320 {lab=vssb}
N -20 -140 -50 -140 {lab=vss}
C {lab_pin.sym} -50 -140 0 0 {name=l1 sig_type=std_logic lab=vss}
N -20 140 -50 140 {lab=vref}
C {lab_pin.sym} -50 140 0 0 {name=l2 sig_type=std_logic lab=vref}
N 20 -240 50 -240 {lab=vddb}
C {lab_pin.sym} 50 -240 2 0 {name=l3 sig_type=std_logic lab=vddb}
N 20 -140 50 -140 {lab=sp}
C {lab_pin.sym} 50 -140 2 0 {name=l4 sig_type=std_logic lab=sp}
N 20 140 50 140 {lab=vss}
C {lab_pin.sym} 50 140 2 0 {name=l5 sig_type=std_logic lab=vss}
N 20 240 50 240 {lab=vss}
C {lab_pin.sym} 50 240 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 20 -170 0 0 {name=l7 sig_type=std_logic lab=sp}
C {lab_wire.sym} 20 170 0 0 {name=l8 sig_type=std_logic lab=sm}
N 20 0 540 0 {lab=drive}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MPA model=sg13_lv_pmos w=0.33u l=0.13u ng=1 m=1 spiceprefix=X}
T {two-high pull-up of the rising
half's L-inverter, 0.33 um so that
three units give the wait; one long
device instead waited 0.3 ns less
at ss -40 C and 0.04 ns more at 105 C} 690 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -130 0 0 {name=MPB model=sg13_lv_pmos w=0.33u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 130 0 0 {name=MNA model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
T {two-high pull-down, minimum
width, for the falling half's wait} 690 160 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MNB model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
N 580 -250 540 -250 {lab=drive}
N 580 -130 540 -130 {lab=drive}
N 540 -250 540 -130 {lab=drive}
N 540 -130 540 0 {lab=drive}
N 540 0 540 130 {lab=drive}
N 540 130 540 250 {lab=drive}
N 580 130 540 130 {lab=drive}
N 580 250 540 250 {lab=drive}
N 620 -280 620 -380 {lab=vref}
N -240 -380 620 -380 {lab=vref}
N 620 -220 620 -160 {lab=stack_p}
N 620 -100 620 0 {lab=ramp}
N 620 0 620 100 {lab=ramp}
N 620 160 620 220 {lab=stack_n}
N 620 280 620 380 {lab=vss}
N -240 380 620 380 {lab=vss}
N 620 -250 650 -250 {lab=vref}
C {lab_pin.sym} 650 -250 2 0 {name=l9 sig_type=std_logic lab=vref}
N 620 -130 650 -130 {lab=vref}
C {lab_pin.sym} 650 -130 2 0 {name=l10 sig_type=std_logic lab=vref}
N 620 130 650 130 {lab=vss}
C {lab_pin.sym} 650 130 2 0 {name=l11 sig_type=std_logic lab=vss}
N 620 250 650 250 {lab=vss}
C {lab_pin.sym} 650 250 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 540 0 0 0 {name=l13 sig_type=std_logic lab=drive}
C {lab_wire.sym} 620 -190 0 0 {name=l14 sig_type=std_logic lab=stack_p}
C {lab_wire.sym} 620 190 0 0 {name=l15 sig_type=std_logic lab=stack_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -250 0 0 {name=MKP model=sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 spiceprefix=X}
T {keeper: holds stack_p at vref
while ramp is low, so the node
between two off devices cannot
float past vref; weak and short
enough to load ramp lightly} 990 -330 0 0 0.15 0.15 {}
N 920 -280 920 -310 {lab=vref}
C {lab_pin.sym} 920 -310 0 0 {name=l30 sig_type=std_logic lab=vref}
N 920 -220 920 -190 {lab=stack_p}
C {lab_pin.sym} 920 -190 0 0 {name=l31 sig_type=std_logic lab=stack_p}
N 880 -250 850 -250 {lab=ramp}
C {lab_pin.sym} 850 -250 0 0 {name=l32 sig_type=std_logic lab=ramp}
N 920 -250 950 -250 {lab=vref}
C {lab_pin.sym} 950 -250 2 0 {name=l33 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MKN model=sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 spiceprefix=X}
T {keeper: holds stack_n at vss
while ramp is high, as MKP} 990 220 0 0 0.15 0.15 {}
N 920 220 920 190 {lab=stack_n}
C {lab_pin.sym} 920 190 0 0 {name=l34 sig_type=std_logic lab=stack_n}
N 920 280 920 310 {lab=vss}
C {lab_pin.sym} 920 310 0 0 {name=l35 sig_type=std_logic lab=vss}
N 880 250 850 250 {lab=ramp}
C {lab_pin.sym} 850 250 0 0 {name=l36 sig_type=std_logic lab=ramp}
N 920 250 950 250 {lab=vss}
C {lab_pin.sym} 950 250 2 0 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 100 2 0 {name=Cload[2:0] model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
T {three c0 units, 2.2 um square
as in the C-DAC, set the wait
and follow the MIM corner} 790 280 0 0 0.15 0.15 {}
N 620 0 760 0 {lab=ramp}
N 760 0 1040 0 {lab=ramp}
N 760 0 760 70 {lab=ramp}
N 760 130 760 380 {lab=vss}
N 620 380 760 380 {lab=vss}
C {lab_wire.sym} 760 0 0 0 {name=l16 sig_type=std_logic lab=ramp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MP3 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {minimum, loads ramp lightly,
trips near vdd/2} 1170 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MN3 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
T {minimum, as MP3} 1170 86 0 0 0.15 0.15 {}
N 1080 -100 1040 -100 {lab=ramp}
N 1040 -100 1040 0 {lab=ramp}
N 1040 0 1040 100 {lab=ramp}
N 1040 100 1080 100 {lab=ramp}
N 1120 -70 1120 0 {lab=done_b}
N 1120 0 1120 70 {lab=done_b}
N 1120 -130 1120 -440 {lab=vdd}
N 1120 130 1120 380 {lab=vss}
N 1120 -100 1150 -100 {lab=vdd}
C {lab_pin.sym} 1150 -100 2 0 {name=l17 sig_type=std_logic lab=vdd}
N 1120 100 1150 100 {lab=vss}
C {lab_pin.sym} 1150 100 2 0 {name=l18 sig_type=std_logic lab=vss}
N 1120 0 1440 0 {lab=done_b}
C {lab_wire.sym} 1440 0 0 0 {name=l19 sig_type=std_logic lab=done_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MP4 model=sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
T {twice minimum, drives
settle_done into the logic} 1570 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MN4 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
T {twice minimum, as MP4} 1570 86 0 0 0.15 0.15 {}
N 1480 -100 1440 -100 {lab=done_b}
N 1440 -100 1440 0 {lab=done_b}
N 1440 0 1440 100 {lab=done_b}
N 1440 100 1480 100 {lab=done_b}
N 1520 -70 1520 0 {lab=out}
N 1520 0 1520 70 {lab=out}
N 1520 -130 1520 -440 {lab=vdd}
N 1520 130 1520 380 {lab=vss}
N 1520 -100 1550 -100 {lab=vdd}
C {lab_pin.sym} 1550 -100 2 0 {name=l20 sig_type=std_logic lab=vdd}
N 1520 100 1550 100 {lab=vss}
C {lab_pin.sym} 1550 100 2 0 {name=l21 sig_type=std_logic lab=vss}
N 1520 0 1700 0 {lab=out}
N -240 -440 1120 -440 {lab=vdd}
N 1120 -440 1520 -440 {lab=vdd}
N 760 380 1120 380 {lab=vss}
N 1120 380 1520 380 {lab=vss}
T {Replica settle stage} -240 -700 0 0 0.4 0.4 {}
T {A slow copy of the bit 9 driver. Its S-inverter on the DAC bank rails drives an L-inverter between vref and vss into c0 units,} -240 -640 0 0 0.2 0.2 {}
T {so the wait follows the level, the corner and the temperature as the DAC settling does. out follows in after the wait on both edges.} -240 -610 0 0 0.2 0.2 {}
T {The S-inverter is cascoded as in the DAC driver, MCP gated by vss and MCN by vref, so that no device sits across both bank rails.} -240 -580 0 0 0.2 0.2 {}
T {The L-inverter is two high on each side, and keepers tie each stack node to its rail while that side is off.} -240 -550 0 0 0.2 0.2 {}
