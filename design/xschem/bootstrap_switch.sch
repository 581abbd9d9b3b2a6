v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vin}
C {iopin.sym} -400 40 0 0 {name=p1 lab=top}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ck}
C {opin.sym} -400 200 0 0 {name=p5 lab=sense}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MI1p model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
N 220 30 260 30 {lab=n1}
C {lab_pin.sym} 260 30 2 0 {name=l0D sig_type=std_logic lab=n1}
N 180 0 140 0 {lab=ck}
C {lab_pin.sym} 140 0 0 0 {name=l0G sig_type=std_logic lab=ck}
N 220 -30 260 -30 {lab=vdd}
C {lab_pin.sym} 260 -30 2 0 {name=l0S sig_type=std_logic lab=vdd}
N 220 0 260 0 {lab=vdd}
C {lab_pin.sym} 260 0 2 0 {name=l0B sig_type=std_logic lab=vdd}
T {first clock inverter, drives the discharge and cbot pull-down} 140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MI1n model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
N 540 -30 580 -30 {lab=n1}
C {lab_pin.sym} 580 -30 2 0 {name=l1D sig_type=std_logic lab=n1}
N 500 0 460 0 {lab=ck}
C {lab_pin.sym} 460 0 0 0 {name=l1G sig_type=std_logic lab=ck}
N 540 30 580 30 {lab=vss}
C {lab_pin.sym} 580 30 2 0 {name=l1S sig_type=std_logic lab=vss}
N 540 0 580 0 {lab=vss}
C {lab_pin.sym} 580 0 2 0 {name=l1B sig_type=std_logic lab=vss}
T {first clock inverter} 460 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MI2p model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
N 860 30 900 30 {lab=n2}
C {lab_pin.sym} 900 30 2 0 {name=l2D sig_type=std_logic lab=n2}
N 820 0 780 0 {lab=n1}
C {lab_pin.sym} 780 0 0 0 {name=l2G sig_type=std_logic lab=n1}
N 860 -30 900 -30 {lab=vdd}
C {lab_pin.sym} 900 -30 2 0 {name=l2S sig_type=std_logic lab=vdd}
N 860 0 900 0 {lab=vdd}
C {lab_pin.sym} 900 0 2 0 {name=l2B sig_type=std_logic lab=vdd}
T {buffered ck for Mxs and the pump clock} 780 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=MI2n model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
N 1180 -30 1220 -30 {lab=n2}
C {lab_pin.sym} 1220 -30 2 0 {name=l3D sig_type=std_logic lab=n2}
N 1140 0 1100 0 {lab=n1}
C {lab_pin.sym} 1100 0 0 0 {name=l3G sig_type=std_logic lab=n1}
N 1180 30 1220 30 {lab=vss}
C {lab_pin.sym} 1220 30 2 0 {name=l3S sig_type=std_logic lab=vss}
N 1180 0 1220 0 {lab=vss}
C {lab_pin.sym} 1220 0 2 0 {name=l3B sig_type=std_logic lab=vss}
T {buffered ck} 1100 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=MD1p model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X}
N 1500 30 1540 30 {lab=d1}
C {lab_pin.sym} 1540 30 2 0 {name=l4D sig_type=std_logic lab=d1}
N 1460 0 1420 0 {lab=n2}
C {lab_pin.sym} 1420 0 0 0 {name=l4G sig_type=std_logic lab=n2}
N 1500 -30 1540 -30 {lab=vdd}
C {lab_pin.sym} 1540 -30 2 0 {name=l4S sig_type=std_logic lab=vdd}
N 1500 0 1540 0 {lab=vdd}
C {lab_pin.sym} 1540 0 2 0 {name=l4B sig_type=std_logic lab=vdd}
T {long L sets the track-start delay of the pump clock} 1420 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MD1n model=sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 spiceprefix=X}
N 1820 -30 1860 -30 {lab=d1}
C {lab_pin.sym} 1860 -30 2 0 {name=l5D sig_type=std_logic lab=d1}
N 1780 0 1740 0 {lab=n2}
C {lab_pin.sym} 1740 0 0 0 {name=l5G sig_type=std_logic lab=n2}
N 1820 30 1860 30 {lab=vss}
C {lab_pin.sym} 1860 30 2 0 {name=l5S sig_type=std_logic lab=vss}
N 1820 0 1860 0 {lab=vss}
C {lab_pin.sym} 1860 0 2 0 {name=l5B sig_type=std_logic lab=vss}
T {delay stage} 1740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 0 0 0 {name=MD2p model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X}
N 2140 30 2180 30 {lab=d2}
C {lab_pin.sym} 2180 30 2 0 {name=l6D sig_type=std_logic lab=d2}
N 2100 0 2060 0 {lab=d1}
C {lab_pin.sym} 2060 0 0 0 {name=l6G sig_type=std_logic lab=d1}
N 2140 -30 2180 -30 {lab=vdd}
C {lab_pin.sym} 2180 -30 2 0 {name=l6S sig_type=std_logic lab=vdd}
N 2140 0 2180 0 {lab=vdd}
C {lab_pin.sym} 2180 0 2 0 {name=l6B sig_type=std_logic lab=vdd}
T {delay stage} 2060 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 0 0 0 {name=MD2n model=sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 spiceprefix=X}
N 2460 -30 2500 -30 {lab=d2}
C {lab_pin.sym} 2500 -30 2 0 {name=l7D sig_type=std_logic lab=d2}
N 2420 0 2380 0 {lab=d1}
C {lab_pin.sym} 2380 0 0 0 {name=l7G sig_type=std_logic lab=d1}
N 2460 30 2500 30 {lab=vss}
C {lab_pin.sym} 2500 30 2 0 {name=l7S sig_type=std_logic lab=vss}
N 2460 0 2500 0 {lab=vss}
C {lab_pin.sym} 2500 0 2 0 {name=l7B sig_type=std_logic lab=vss}
T {delay stage} 2380 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MD3p model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X}
N 220 290 260 290 {lab=d3}
C {lab_pin.sym} 260 290 2 0 {name=l8D sig_type=std_logic lab=d3}
N 180 260 140 260 {lab=d2}
C {lab_pin.sym} 140 260 0 0 {name=l8G sig_type=std_logic lab=d2}
N 220 230 260 230 {lab=vdd}
C {lab_pin.sym} 260 230 2 0 {name=l8S sig_type=std_logic lab=vdd}
N 220 260 260 260 {lab=vdd}
C {lab_pin.sym} 260 260 2 0 {name=l8B sig_type=std_logic lab=vdd}
T {delay stage} 140 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MD3n model=sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 spiceprefix=X}
N 540 230 580 230 {lab=d3}
C {lab_pin.sym} 580 230 2 0 {name=l9D sig_type=std_logic lab=d3}
N 500 260 460 260 {lab=d2}
C {lab_pin.sym} 460 260 0 0 {name=l9G sig_type=std_logic lab=d2}
N 540 290 580 290 {lab=vss}
C {lab_pin.sym} 580 290 2 0 {name=l9S sig_type=std_logic lab=vss}
N 540 260 580 260 {lab=vss}
C {lab_pin.sym} 580 260 2 0 {name=l9B sig_type=std_logic lab=vss}
T {delay stage} 460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MD4p model=sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 spiceprefix=X}
N 860 290 900 290 {lab=d4}
C {lab_pin.sym} 900 290 2 0 {name=l10D sig_type=std_logic lab=d4}
N 820 260 780 260 {lab=d3}
C {lab_pin.sym} 780 260 0 0 {name=l10G sig_type=std_logic lab=d3}
N 860 230 900 230 {lab=vdd}
C {lab_pin.sym} 900 230 2 0 {name=l10S sig_type=std_logic lab=vdd}
N 860 260 900 260 {lab=vdd}
C {lab_pin.sym} 900 260 2 0 {name=l10B sig_type=std_logic lab=vdd}
T {delay stage} 780 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 260 0 0 {name=MD4n model=sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 spiceprefix=X}
N 1180 230 1220 230 {lab=d4}
C {lab_pin.sym} 1220 230 2 0 {name=l11D sig_type=std_logic lab=d4}
N 1140 260 1100 260 {lab=d3}
C {lab_pin.sym} 1100 260 0 0 {name=l11G sig_type=std_logic lab=d3}
N 1180 290 1220 290 {lab=vss}
C {lab_pin.sym} 1220 290 2 0 {name=l11S sig_type=std_logic lab=vss}
N 1180 260 1220 260 {lab=vss}
C {lab_pin.sym} 1220 260 2 0 {name=l11B sig_type=std_logic lab=vss}
T {delay stage} 1100 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 260 0 0 {name=MNap model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
N 1500 290 1540 290 {lab=hp}
C {lab_pin.sym} 1540 290 2 0 {name=l12D sig_type=std_logic lab=hp}
N 1460 260 1420 260 {lab=n2}
C {lab_pin.sym} 1420 260 0 0 {name=l12G sig_type=std_logic lab=n2}
N 1500 230 1540 230 {lab=vdd}
C {lab_pin.sym} 1540 230 2 0 {name=l12S sig_type=std_logic lab=vdd}
N 1500 260 1540 260 {lab=vdd}
C {lab_pin.sym} 1540 260 2 0 {name=l12B sig_type=std_logic lab=vdd}
T {NAND drives 8 pump units, rises with the hold edge} 1420 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MNbp model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
N 1820 290 1860 290 {lab=hp}
C {lab_pin.sym} 1860 290 2 0 {name=l13D sig_type=std_logic lab=hp}
N 1780 260 1740 260 {lab=d4}
C {lab_pin.sym} 1740 260 0 0 {name=l13G sig_type=std_logic lab=d4}
N 1820 230 1860 230 {lab=vdd}
C {lab_pin.sym} 1860 230 2 0 {name=l13S sig_type=std_logic lab=vdd}
N 1820 260 1860 260 {lab=vdd}
C {lab_pin.sym} 1860 260 2 0 {name=l13B sig_type=std_logic lab=vdd}
T {NAND pull-up} 1740 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 260 0 0 {name=MNan model=sg13_lv_nmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
N 2140 230 2180 230 {lab=hp}
C {lab_pin.sym} 2180 230 2 0 {name=l14D sig_type=std_logic lab=hp}
N 2100 260 2060 260 {lab=n2}
C {lab_pin.sym} 2060 260 0 0 {name=l14G sig_type=std_logic lab=n2}
N 2140 290 2180 290 {lab=ns}
C {lab_pin.sym} 2180 290 2 0 {name=l14S sig_type=std_logic lab=ns}
N 2140 260 2180 260 {lab=vss}
C {lab_pin.sym} 2180 260 2 0 {name=l14B sig_type=std_logic lab=vss}
T {NAND pull-down, falls after the delay} 2060 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 260 0 0 {name=MNbn model=sg13_lv_nmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
N 2460 230 2500 230 {lab=ns}
C {lab_pin.sym} 2500 230 2 0 {name=l15D sig_type=std_logic lab=ns}
N 2420 260 2380 260 {lab=d4}
C {lab_pin.sym} 2380 260 0 0 {name=l15G sig_type=std_logic lab=d4}
N 2460 290 2500 290 {lab=vss}
C {lab_pin.sym} 2500 290 2 0 {name=l15S sig_type=std_logic lab=vss}
N 2460 260 2500 260 {lab=vss}
C {lab_pin.sym} 2500 260 2 0 {name=l15B sig_type=std_logic lab=vss}
T {NAND pull-down} 2380 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=MTp model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
N 220 550 260 550 {lab=tp}
C {lab_pin.sym} 260 550 2 0 {name=l16D sig_type=std_logic lab=tp}
N 180 520 140 520 {lab=hp}
C {lab_pin.sym} 140 520 0 0 {name=l16G sig_type=std_logic lab=hp}
N 220 490 260 490 {lab=vdd}
C {lab_pin.sym} 260 490 2 0 {name=l16S sig_type=std_logic lab=vdd}
N 220 520 260 520 {lab=vdd}
C {lab_pin.sym} 260 520 2 0 {name=l16B sig_type=std_logic lab=vdd}
T {inverse pump clock, drives one small unit, 2 um to hold tp
while the jump of p1 couples through Mp1 and Cp2} 140 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MTn model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
N 540 490 580 490 {lab=tp}
C {lab_pin.sym} 580 490 2 0 {name=l17D sig_type=std_logic lab=tp}
N 500 520 460 520 {lab=hp}
C {lab_pin.sym} 460 520 0 0 {name=l17G sig_type=std_logic lab=hp}
N 540 550 580 550 {lab=vss}
C {lab_pin.sym} 580 550 2 0 {name=l17S sig_type=std_logic lab=vss}
N 540 520 580 520 {lab=vss}
C {lab_pin.sym} 580 520 2 0 {name=l17B sig_type=std_logic lab=vss}
T {inverse pump clock, half of MTp} 460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 520 0 0 {name=Mp1 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 spiceprefix=X}
N 860 490 900 490 {lab=vdd}
C {lab_pin.sym} 900 490 2 0 {name=l18D sig_type=std_logic lab=vdd}
N 820 520 780 520 {lab=p2}
C {lab_pin.sym} 780 520 0 0 {name=l18G sig_type=std_logic lab=p2}
N 860 550 900 550 {lab=p1}
C {lab_pin.sym} 900 550 2 0 {name=l18S sig_type=std_logic lab=p1}
N 860 520 900 520 {lab=vss}
C {lab_pin.sym} 900 520 2 0 {name=l18B sig_type=std_logic lab=vss}
T {recharges p1 to vdd while tracking} 780 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 520 0 0 {name=Mp2 model=sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 spiceprefix=X}
N 1180 490 1220 490 {lab=vdd}
C {lab_pin.sym} 1220 490 2 0 {name=l19D sig_type=std_logic lab=vdd}
N 1140 520 1100 520 {lab=p1}
C {lab_pin.sym} 1100 520 0 0 {name=l19G sig_type=std_logic lab=p1}
N 1180 550 1220 550 {lab=p2}
C {lab_pin.sym} 1220 550 2 0 {name=l19S sig_type=std_logic lab=p2}
N 1180 520 1220 520 {lab=vss}
C {lab_pin.sym} 1220 520 2 0 {name=l19B sig_type=std_logic lab=vss}
T {recharges p2 to vdd while holding} 1100 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 520 0 0 {name=Cp1[7:0] model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
N 1480 490 1480 470 {lab=p1}
C {lab_pin.sym} 1480 470 0 0 {name=l20c0 sig_type=std_logic lab=p1}
N 1480 550 1480 570 {lab=hp}
C {lab_pin.sym} 1480 570 0 0 {name=l20c1 sig_type=std_logic lab=hp}
T {pump, 8 units of 76 fF, about 2 vdd on p1 in hold} 1420 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 520 0 0 {name=Cp2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
N 1800 490 1800 470 {lab=p2}
C {lab_pin.sym} 1800 470 0 0 {name=l21c0 sig_type=std_logic lab=p2}
N 1800 550 1800 570 {lab=tp}
C {lab_pin.sym} 1800 570 0 0 {name=l21c1 sig_type=std_logic lab=tp}
T {gate drive of Mp1 only} 1740 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2120 520 0 0 {name=Cb[6:0] model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
N 2120 490 2120 470 {lab=ctop}
C {lab_pin.sym} 2120 470 0 0 {name=l22c0 sig_type=std_logic lab=ctop}
N 2120 550 2120 570 {lab=cbot}
C {lab_pin.sym} 2120 570 0 0 {name=l22c1 sig_type=std_logic lab=cbot}
T {boost, 7 units, about 7 times the switch gate node} 2060 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 520 0 0 {name=Mc model=sg13_hv_pmos w=2u l=0.6u ng=1 m=1 spiceprefix=X}
N 2460 550 2500 550 {lab=ctop}
C {lab_pin.sym} 2500 550 2 0 {name=l23D sig_type=std_logic lab=ctop}
N 2420 520 2380 520 {lab=g}
C {lab_pin.sym} 2380 520 0 0 {name=l23G sig_type=std_logic lab=g}
N 2460 490 2500 490 {lab=p1}
C {lab_pin.sym} 2500 490 2 0 {name=l23S sig_type=std_logic lab=p1}
N 2460 520 2500 520 {lab=ctop}
C {lab_pin.sym} 2500 520 2 0 {name=l23B sig_type=std_logic lab=ctop}
T {charges ctop from p1 in hold, L 0.6 um for 2 V across} 2380 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 780 0 0 {name=Mb model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
N 220 750 260 750 {lab=cbot}
C {lab_pin.sym} 260 750 2 0 {name=l24D sig_type=std_logic lab=cbot}
N 180 780 140 780 {lab=n1}
C {lab_pin.sym} 140 780 0 0 {name=l24G sig_type=std_logic lab=n1}
N 220 810 260 810 {lab=vss}
C {lab_pin.sym} 260 810 2 0 {name=l24S sig_type=std_logic lab=vss}
N 220 780 260 780 {lab=vss}
C {lab_pin.sym} 260 780 2 0 {name=l24B sig_type=std_logic lab=vss}
T {pulls cbot to vss in hold} 140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 780 0 0 {name=Min model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 spiceprefix=X}
N 540 750 580 750 {lab=cbot}
C {lab_pin.sym} 580 750 2 0 {name=l25D sig_type=std_logic lab=cbot}
N 500 780 460 780 {lab=g}
C {lab_pin.sym} 460 780 0 0 {name=l25G sig_type=std_logic lab=g}
N 540 810 580 810 {lab=vin}
C {lab_pin.sym} 580 810 2 0 {name=l25S sig_type=std_logic lab=vin}
N 540 780 580 780 {lab=vss}
C {lab_pin.sym} 580 780 2 0 {name=l25B sig_type=std_logic lab=vss}
T {ties cbot to vin while tracking} 460 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 780 0 0 {name=Mt model=sg13_hv_pmos w=4u l=0.6u ng=1 m=1 spiceprefix=X}
N 860 810 900 810 {lab=g}
C {lab_pin.sym} 900 810 2 0 {name=l26D sig_type=std_logic lab=g}
N 820 780 780 780 {lab=x}
C {lab_pin.sym} 780 780 0 0 {name=l26G sig_type=std_logic lab=x}
N 860 750 900 750 {lab=ctop}
C {lab_pin.sym} 900 750 2 0 {name=l26S sig_type=std_logic lab=ctop}
N 860 780 900 780 {lab=ctop}
C {lab_pin.sym} 900 780 2 0 {name=l26B sig_type=std_logic lab=ctop}
T {passes ctop to the switch gate, L 0.6 um for 2.6 V in hold} 780 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 780 0 0 {name=Mxh model=sg13_hv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
N 1180 810 1220 810 {lab=x}
C {lab_pin.sym} 1220 810 2 0 {name=l27D sig_type=std_logic lab=x}
N 1140 780 1100 780 {lab=g}
C {lab_pin.sym} 1100 780 0 0 {name=l27G sig_type=std_logic lab=g}
N 1180 750 1220 750 {lab=ctop}
C {lab_pin.sym} 1220 750 2 0 {name=l27S sig_type=std_logic lab=ctop}
N 1180 780 1220 780 {lab=ctop}
C {lab_pin.sym} 1220 780 2 0 {name=l27B sig_type=std_logic lab=ctop}
T {keeps Mt off in hold, long and weak} 1100 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 780 0 0 {name=Mxp model=sg13_hv_pmos w=0.5u l=1u ng=1 m=1 spiceprefix=X}
N 1500 810 1540 810 {lab=x}
C {lab_pin.sym} 1540 810 2 0 {name=l28D sig_type=std_logic lab=x}
N 1460 780 1420 780 {lab=tp}
C {lab_pin.sym} 1420 780 0 0 {name=l28G sig_type=std_logic lab=tp}
N 1500 750 1540 750 {lab=p1}
C {lab_pin.sym} 1540 750 2 0 {name=l28S sig_type=std_logic lab=p1}
N 1500 780 1540 780 {lab=ctop}
C {lab_pin.sym} 1540 780 2 0 {name=l28B sig_type=std_logic lab=ctop}
T {lifts x to p1 at the hold edge, long and weak} 1420 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 780 0 0 {name=Mxs model=sg13_hv_nmos w=6u l=0.6u ng=1 m=1 spiceprefix=X}
N 1820 750 1860 750 {lab=x}
C {lab_pin.sym} 1860 750 2 0 {name=l29D sig_type=std_logic lab=x}
N 1780 780 1740 780 {lab=n2}
C {lab_pin.sym} 1740 780 0 0 {name=l29G sig_type=std_logic lab=n2}
N 1820 810 1860 810 {lab=cbot}
C {lab_pin.sym} 1860 810 2 0 {name=l29S sig_type=std_logic lab=cbot}
N 1820 780 1860 780 {lab=vss}
C {lab_pin.sym} 1860 780 2 0 {name=l29B sig_type=std_logic lab=vss}
T {starts the track by pulling x to cbot, wide to win over Mxh and Mxp} 1740 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 780 0 0 {name=Mx1 model=sg13_hv_nmos w=0.3u l=1u ng=1 m=1 spiceprefix=X}
N 2140 750 2180 750 {lab=x}
C {lab_pin.sym} 2180 750 2 0 {name=l30D sig_type=std_logic lab=x}
N 2100 780 2060 780 {lab=g}
C {lab_pin.sym} 2060 780 0 0 {name=l30G sig_type=std_logic lab=g}
N 2140 810 2180 810 {lab=cbot}
C {lab_pin.sym} 2180 810 2 0 {name=l30S sig_type=std_logic lab=cbot}
N 2140 780 2180 780 {lab=vss}
C {lab_pin.sym} 2180 780 2 0 {name=l30B sig_type=std_logic lab=vss}
T {keeps x on cbot while tracking, weak} 2060 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 780 0 0 {name=Mcas model=sg13_hv_nmos w=6u l=0.6u ng=1 m=1 spiceprefix=X}
N 2460 750 2500 750 {lab=g}
C {lab_pin.sym} 2500 750 2 0 {name=l31D sig_type=std_logic lab=g}
N 2420 780 2380 780 {lab=vdd}
C {lab_pin.sym} 2380 780 0 0 {name=l31G sig_type=std_logic lab=vdd}
N 2460 810 2500 810 {lab=mid}
C {lab_pin.sym} 2500 810 2 0 {name=l31S sig_type=std_logic lab=mid}
N 2460 780 2500 780 {lab=vss}
C {lab_pin.sym} 2500 780 2 0 {name=l31B sig_type=std_logic lab=vss}
T {cascode, gate on vdd, takes the boosted gate against ground, L 0.6 um} 2380 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1040 0 0 {name=Mdis model=sg13_lv_nmos w=3u l=0.13u ng=1 m=1 spiceprefix=X}
N 220 1010 260 1010 {lab=mid}
C {lab_pin.sym} 260 1010 2 0 {name=l32D sig_type=std_logic lab=mid}
N 180 1040 140 1040 {lab=n1}
C {lab_pin.sym} 140 1040 0 0 {name=l32G sig_type=std_logic lab=n1}
N 220 1070 260 1070 {lab=vss}
C {lab_pin.sym} 260 1070 2 0 {name=l32S sig_type=std_logic lab=vss}
N 220 1040 260 1040 {lab=vss}
C {lab_pin.sym} 260 1040 2 0 {name=l32B sig_type=std_logic lab=vss}
T {lv discharge below the cascode, never sees more than vdd} 140 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1040 0 0 {name=Msw model=sg13_hv_nmos w=14u l=0.45u ng=2 m=1 spiceprefix=X}
N 540 1010 580 1010 {lab=top}
C {lab_pin.sym} 580 1010 2 0 {name=l33D sig_type=std_logic lab=top}
N 500 1040 460 1040 {lab=g}
C {lab_pin.sym} 460 1040 0 0 {name=l33G sig_type=std_logic lab=g}
N 540 1070 580 1070 {lab=vin}
C {lab_pin.sym} 580 1070 2 0 {name=l33S sig_type=std_logic lab=vin}
N 540 1040 580 1040 {lab=vss}
C {lab_pin.sym} 580 1040 2 0 {name=l33B sig_type=std_logic lab=vss}
T {sampling switch, under 450 ohm at ss_cold, two fingers halve the top-side junction} 460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1040 0 0 {name=Msense model=sg13_hv_nmos w=1u l=0.6u ng=1 m=1 spiceprefix=X}
N 860 1010 900 1010 {lab=sense}
C {lab_pin.sym} 900 1010 2 0 {name=l34D sig_type=std_logic lab=sense}
N 820 1040 780 1040 {lab=g}
C {lab_pin.sym} 780 1040 0 0 {name=l34G sig_type=std_logic lab=g}
N 860 1070 900 1070 {lab=vss}
C {lab_pin.sym} 900 1070 2 0 {name=l34S sig_type=std_logic lab=vss}
N 860 1040 900 1040 {lab=vss}
C {lab_pin.sym} 900 1040 2 0 {name=l34B sig_type=std_logic lab=vss}
T {holds sense low for the hold detector while the gate is up,
L 0.6 um for 2.9 V gate to drain, W 1 um adds about 1% to the gate node} 780 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 1040 0 0 {name=Cd1 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
N 1160 1010 1160 990 {lab=d1}
C {lab_pin.sym} 1160 990 0 0 {name=l35c0 sig_type=std_logic lab=d1}
N 1160 1070 1160 1090 {lab=vss}
C {lab_pin.sym} 1160 1090 0 0 {name=l35c1 sig_type=std_logic lab=vss}
T {about 6 fF on d1 against the kick of the fast n2 edge
through the gate of MD1, which lifted d1 0.2 V above vdd} 1100 1110 0 0 0.2 0.2 {}
T {Bootstrapped sampling switch} -400 -120 0 0 0.3 0.3 {}
T {ck high tracks, the falling edge of ck samples} -400 -160 0 0 0.3 0.3 {}
T {The pump lifts p1 to about 2 vdd in hold, so the switch sees about 1.5 vdd of gate drive} -400 -200 0 0 0.3 0.3 {}
