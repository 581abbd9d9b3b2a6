v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=top}
C {iopin.sym} -400 40 0 0 {name=p1 lab=hi9}
C {iopin.sym} -400 80 0 0 {name=p2 lab=hi8}
C {iopin.sym} -400 120 0 0 {name=p3 lab=hi7}
C {iopin.sym} -400 160 0 0 {name=p4 lab=hi6}
C {iopin.sym} -400 200 0 0 {name=p5 lab=hi5}
C {iopin.sym} -400 240 0 0 {name=p6 lab=hi4}
C {iopin.sym} -400 280 0 0 {name=p7 lab=hi3}
C {iopin.sym} -400 320 0 0 {name=p8 lab=hi2}
C {iopin.sym} -400 360 0 0 {name=p9 lab=hi1}
C {iopin.sym} -400 400 0 0 {name=p10 lab=lo9}
C {iopin.sym} -400 440 0 0 {name=p11 lab=lo8}
C {iopin.sym} -400 480 0 0 {name=p12 lab=lo7}
C {iopin.sym} -400 520 0 0 {name=p13 lab=lo6}
C {iopin.sym} -400 560 0 0 {name=p14 lab=lo5}
C {iopin.sym} -400 600 0 0 {name=p15 lab=lo4}
C {iopin.sym} -400 640 0 0 {name=p16 lab=lo3}
C {iopin.sym} -400 680 0 0 {name=p17 lab=lo2}
C {iopin.sym} -400 720 0 0 {name=p18 lab=lo1}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C9H[255:0] model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 200 -30 200 -50 {lab=top}
C {lab_pin.sym} 200 -50 0 0 {name=l0c0 sig_type=std_logic lab=top}
N 200 30 200 50 {lab=hi9}
C {lab_pin.sym} 200 50 0 0 {name=l0c1 sig_type=std_logic lab=hi9}
T {256 c0 units, bit 9 hi half} 140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C8H[127:0] model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 520 -30 520 -50 {lab=top}
C {lab_pin.sym} 520 -50 0 0 {name=l1c0 sig_type=std_logic lab=top}
N 520 30 520 50 {lab=hi8}
C {lab_pin.sym} 520 50 0 0 {name=l1c1 sig_type=std_logic lab=hi8}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C7H[63:0] model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 840 -30 840 -50 {lab=top}
C {lab_pin.sym} 840 -50 0 0 {name=l2c0 sig_type=std_logic lab=top}
N 840 30 840 50 {lab=hi7}
C {lab_pin.sym} 840 50 0 0 {name=l2c1 sig_type=std_logic lab=hi7}
C {sg13g2_pr/cap_cmim.sym} 1160 0 0 0 {name=C6H[31:0] model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 1160 -30 1160 -50 {lab=top}
C {lab_pin.sym} 1160 -50 0 0 {name=l3c0 sig_type=std_logic lab=top}
N 1160 30 1160 50 {lab=hi6}
C {lab_pin.sym} 1160 50 0 0 {name=l3c1 sig_type=std_logic lab=hi6}
C {sg13g2_pr/cap_cmim.sym} 1480 0 0 0 {name=C5H[15:0] model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 1480 -30 1480 -50 {lab=top}
C {lab_pin.sym} 1480 -50 0 0 {name=l4c0 sig_type=std_logic lab=top}
N 1480 30 1480 50 {lab=hi5}
C {lab_pin.sym} 1480 50 0 0 {name=l4c1 sig_type=std_logic lab=hi5}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C4H[7:0] model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 1800 -30 1800 -50 {lab=top}
C {lab_pin.sym} 1800 -50 0 0 {name=l5c0 sig_type=std_logic lab=top}
N 1800 30 1800 50 {lab=hi4}
C {lab_pin.sym} 1800 50 0 0 {name=l5c1 sig_type=std_logic lab=hi4}
C {sg13g2_pr/cap_cmim.sym} 2120 0 0 0 {name=C3H[3:0] model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 2120 -30 2120 -50 {lab=top}
C {lab_pin.sym} 2120 -50 0 0 {name=l6c0 sig_type=std_logic lab=top}
N 2120 30 2120 50 {lab=hi3}
C {lab_pin.sym} 2120 50 0 0 {name=l6c1 sig_type=std_logic lab=hi3}
C {sg13g2_pr/cap_cmim.sym} 2440 0 0 0 {name=C2H[1:0] model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 2440 -30 2440 -50 {lab=top}
C {lab_pin.sym} 2440 -50 0 0 {name=l7c0 sig_type=std_logic lab=top}
N 2440 30 2440 50 {lab=hi2}
C {lab_pin.sym} 2440 50 0 0 {name=l7c1 sig_type=std_logic lab=hi2}
C {sg13g2_pr/cap_cmim.sym} 200 260 0 0 {name=C1H model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 200 230 200 210 {lab=top}
C {lab_pin.sym} 200 210 0 0 {name=l8c0 sig_type=std_logic lab=top}
N 200 290 200 310 {lab=hi1}
C {lab_pin.sym} 200 310 0 0 {name=l8c1 sig_type=std_logic lab=hi1}
T {1 c0 units, bit 1 hi half} 140 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=C9L[255:0] model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 520 230 520 210 {lab=top}
C {lab_pin.sym} 520 210 0 0 {name=l9c0 sig_type=std_logic lab=top}
N 520 290 520 310 {lab=lo9}
C {lab_pin.sym} 520 310 0 0 {name=l9c1 sig_type=std_logic lab=lo9}
T {256 c0 units, bit 9 lo half} 460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 260 0 0 {name=C8L[127:0] model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 840 230 840 210 {lab=top}
C {lab_pin.sym} 840 210 0 0 {name=l10c0 sig_type=std_logic lab=top}
N 840 290 840 310 {lab=lo8}
C {lab_pin.sym} 840 310 0 0 {name=l10c1 sig_type=std_logic lab=lo8}
C {sg13g2_pr/cap_cmim.sym} 1160 260 0 0 {name=C7L[63:0] model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 1160 230 1160 210 {lab=top}
C {lab_pin.sym} 1160 210 0 0 {name=l11c0 sig_type=std_logic lab=top}
N 1160 290 1160 310 {lab=lo7}
C {lab_pin.sym} 1160 310 0 0 {name=l11c1 sig_type=std_logic lab=lo7}
C {sg13g2_pr/cap_cmim.sym} 1480 260 0 0 {name=C6L[31:0] model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 1480 230 1480 210 {lab=top}
C {lab_pin.sym} 1480 210 0 0 {name=l12c0 sig_type=std_logic lab=top}
N 1480 290 1480 310 {lab=lo6}
C {lab_pin.sym} 1480 310 0 0 {name=l12c1 sig_type=std_logic lab=lo6}
C {sg13g2_pr/cap_cmim.sym} 1800 260 0 0 {name=C5L[15:0] model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 1800 230 1800 210 {lab=top}
C {lab_pin.sym} 1800 210 0 0 {name=l13c0 sig_type=std_logic lab=top}
N 1800 290 1800 310 {lab=lo5}
C {lab_pin.sym} 1800 310 0 0 {name=l13c1 sig_type=std_logic lab=lo5}
C {sg13g2_pr/cap_cmim.sym} 2120 260 0 0 {name=C4L[7:0] model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 2120 230 2120 210 {lab=top}
C {lab_pin.sym} 2120 210 0 0 {name=l14c0 sig_type=std_logic lab=top}
N 2120 290 2120 310 {lab=lo4}
C {lab_pin.sym} 2120 310 0 0 {name=l14c1 sig_type=std_logic lab=lo4}
C {sg13g2_pr/cap_cmim.sym} 2440 260 0 0 {name=C3L[3:0] model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 2440 230 2440 210 {lab=top}
C {lab_pin.sym} 2440 210 0 0 {name=l15c0 sig_type=std_logic lab=top}
N 2440 290 2440 310 {lab=lo3}
C {lab_pin.sym} 2440 310 0 0 {name=l15c1 sig_type=std_logic lab=lo3}
C {sg13g2_pr/cap_cmim.sym} 200 520 0 0 {name=C2L[1:0] model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 200 490 200 470 {lab=top}
C {lab_pin.sym} 200 470 0 0 {name=l16c0 sig_type=std_logic lab=top}
N 200 550 200 570 {lab=lo2}
C {lab_pin.sym} 200 570 0 0 {name=l16c1 sig_type=std_logic lab=lo2}
C {sg13g2_pr/cap_cmim.sym} 520 520 0 0 {name=C1L model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
N 520 490 520 470 {lab=top}
C {lab_pin.sym} 520 470 0 0 {name=l17c0 sig_type=std_logic lab=top}
N 520 550 520 570 {lab=lo1}
C {lab_pin.sym} 520 570 0 0 {name=l17c1 sig_type=std_logic lab=lo1}
T {1 c0 units, bit 1 lo half} 460 590 0 0 0.2 0.2 {}
T {C-DAC, one side} -400 -120 0 0 0.3 0.3 {}
T {c0 is cap_cmim 2.2 um x 2.2 um (about 7.6 fF)} -400 -160 0 0 0.3 0.3 {}
T {Top plates (PLUS) face the top node. Bottom plates (MINUS) carry the larger substrate parasitic, so they sit on the driven hiK and loK nodes} -400 -200 0 0 0.3 0.3 {}
T {Halves are repeated c0 instances because one larger capacitor breaks the binary ratios through its perimeter term} -400 -240 0 0 0.3 0.3 {}
