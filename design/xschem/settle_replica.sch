v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -240 0 0 0 {name=p1 lab=in}
C {opin.sym} 1120 0 0 0 {name=p2 lab=out}
C {iopin.sym} -240 -260 2 0 {name=p3 lab=vddb}
C {iopin.sym} -240 260 2 0 {name=p4 lab=vssb}
C {iopin.sym} -240 -320 2 0 {name=p5 lab=vref}
C {iopin.sym} -240 -380 2 0 {name=p6 lab=vdd}
C {iopin.sym} -240 320 2 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
N -20 -100 -60 -100 {lab=in}
N -60 -100 -60 0 {lab=in}
N -60 0 -60 100 {lab=in}
N -60 100 -20 100 {lab=in}
N 20 -70 20 0 {lab=drive}
N 20 0 20 70 {lab=drive}
N 20 -130 20 -260 {lab=vddb}
N 20 130 20 260 {lab=vssb}
N 20 -100 50 -100 {lab=vddb}
C {lab_pin.sym} 50 -100 2 0 {name=l1 sig_type=std_logic lab=vddb}
N 20 100 50 100 {lab=vss}
C {lab_pin.sym} 50 100 2 0 {name=l2 sig_type=std_logic lab=vss}
N -240 0 -60 0 {lab=in}
N 20 0 260 0 {lab=drive}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -190 0 0 {name=MPA model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -90 0 0 {name=MPB model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 90 0 0 {name=MNA model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 190 0 0 {name=MNB model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
N 300 -190 260 -190 {lab=drive}
N 260 -190 260 -90 {lab=drive}
N 260 -90 260 0 {lab=drive}
N 300 -90 260 -90 {lab=drive}
N 260 0 260 90 {lab=drive}
N 260 90 260 190 {lab=drive}
N 260 190 300 190 {lab=drive}
N 300 90 260 90 {lab=drive}
N 340 -220 340 -320 {lab=vref}
N 340 -160 340 -120 {lab=stack_p}
N 340 -60 340 0 {lab=ramp}
N 340 0 340 60 {lab=ramp}
N 340 120 340 160 {lab=stack_n}
N 340 220 340 320 {lab=vss}
N 340 -190 370 -190 {lab=vref}
C {lab_pin.sym} 370 -190 2 0 {name=l3 sig_type=std_logic lab=vref}
N 340 -90 370 -90 {lab=vref}
C {lab_pin.sym} 370 -90 2 0 {name=l4 sig_type=std_logic lab=vref}
N 340 90 370 90 {lab=vss}
C {lab_pin.sym} 370 90 2 0 {name=l5 sig_type=std_logic lab=vss}
N 340 190 370 190 {lab=vss}
C {lab_pin.sym} 370 190 2 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 100 2 0 {name=Cload[2:0] model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 340 0 480 0 {lab=ramp}
N 480 0 600 0 {lab=ramp}
N 480 0 480 70 {lab=ramp}
N 480 130 480 320 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -100 0 0 {name=MP3 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 100 0 0 {name=MN3 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 spiceprefix=X}
N 640 -100 600 -100 {lab=ramp}
N 600 -100 600 0 {lab=ramp}
N 600 0 600 100 {lab=ramp}
N 600 100 640 100 {lab=ramp}
N 680 -70 680 0 {lab=done_b}
N 680 0 680 70 {lab=done_b}
N 680 -130 680 -380 {lab=vdd}
N 680 130 680 320 {lab=vss}
N 680 -100 710 -100 {lab=vdd}
C {lab_pin.sym} 710 -100 2 0 {name=l7 sig_type=std_logic lab=vdd}
N 680 100 710 100 {lab=vss}
C {lab_pin.sym} 710 100 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -100 0 0 {name=MP4 model=sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=MN4 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 spiceprefix=X}
N 920 -100 880 -100 {lab=done_b}
N 880 -100 880 0 {lab=done_b}
N 880 0 880 100 {lab=done_b}
N 880 100 920 100 {lab=done_b}
N 960 -70 960 0 {lab=out}
N 960 0 960 70 {lab=out}
N 960 -130 960 -380 {lab=vdd}
N 960 130 960 320 {lab=vss}
N 960 -100 990 -100 {lab=vdd}
C {lab_pin.sym} 990 -100 2 0 {name=l9 sig_type=std_logic lab=vdd}
N 960 100 990 100 {lab=vss}
C {lab_pin.sym} 990 100 2 0 {name=l10 sig_type=std_logic lab=vss}
N 680 0 880 0 {lab=done_b}
N 960 0 1120 0 {lab=out}
C {lab_wire.sym} 260 0 0 0 {name=l11 sig_type=std_logic lab=drive}
C {lab_wire.sym} 480 0 0 0 {name=l12 sig_type=std_logic lab=ramp}
C {lab_wire.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=done_b}
C {lab_wire.sym} 340 -160 0 0 {name=l14 sig_type=std_logic lab=stack_p}
C {lab_wire.sym} 340 160 0 0 {name=l15 sig_type=std_logic lab=stack_n}
N -240 -260 20 -260 {lab=vddb}
N -240 260 20 260 {lab=vssb}
N -240 -320 340 -320 {lab=vref}
N -240 -380 680 -380 {lab=vdd}
N 680 -380 960 -380 {lab=vdd}
N -240 320 340 320 {lab=vss}
N 340 320 480 320 {lab=vss}
N 480 320 680 320 {lab=vss}
N 680 320 960 320 {lab=vss}
T {MP1 and MN1, the S-inverter
on the bank rails as in the
DAC driver, swing drive
from vssb to vddb} -40 -560 0 0 0.2 0.2 {}
T {MPA and MPB pull up from vref
as the L-inverter of the rising
half does, at its minimum
length, two in series so that
a few units give the wait} 280 -720 0 0 0.2 0.2 {}
T {MP3 and MN3 load ramp
lightly and switch near
vdd/2} 620 -560 0 0 0.2 0.2 {}
T {MP4 and MN4 drive
settle_done into the logic} 900 -720 0 0 0.2 0.2 {}
T {NMOS bulks on vss, as in
the DAC driver} -40 400 0 0 0.2 0.2 {}
T {Cload, 3 c0 units (2.2 um
square, as the C-DAC), sets
the wait and follows the
MIM corner} 460 400 0 0 0.2 0.2 {}
T {MNA and MNB pull down to vss
as the falling half does, two
in series} 280 560 0 0 0.2 0.2 {}
T {Replica settle stage} -240 -1000 0 0 0.3 0.3 {}
T {A slow copy of the bit 9 driver. The S-inverter on the DAC bank rails drives an L-inverter} -240 -950 0 0 0.3 0.3 {}
T {between vref and vss into c0 units, so the wait follows the level, the corner and the} -240 -915 0 0 0.3 0.3 {}
T {temperature as the DAC settling does. out follows in after the wait on both edges.} -240 -880 0 0 0.3 0.3 {}
