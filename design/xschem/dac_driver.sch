v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=in}
C {opin.sym} -400 40 0 0 {name=p1 lab=out}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vddb}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vssb}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vref}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MSP model=sg13_lv_pmos w=\{wsp\} l=0.13u ng=1 m=1 spiceprefix=X}
N 220 30 260 30 {lab=sn}
C {lab_pin.sym} 260 30 2 0 {name=l0D sig_type=std_logic lab=sn}
N 180 0 140 0 {lab=in}
C {lab_pin.sym} 140 0 0 0 {name=l0G sig_type=std_logic lab=in}
N 220 -30 260 -30 {lab=vddb}
C {lab_pin.sym} 260 -30 2 0 {name=l0S sig_type=std_logic lab=vddb}
N 220 0 260 0 {lab=vddb}
C {lab_pin.sym} 260 0 2 0 {name=l0B sig_type=std_logic lab=vddb}
T {S-inverter on the boosted rails, wsp set per bit for about 0.1 ns into the L-inverter gates} 140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MSN model=sg13_lv_nmos w=\{wsn\} l=0.13u ng=1 m=1 spiceprefix=X}
N 540 -30 580 -30 {lab=sn}
C {lab_pin.sym} 580 -30 2 0 {name=l1D sig_type=std_logic lab=sn}
N 500 0 460 0 {lab=in}
C {lab_pin.sym} 460 0 0 0 {name=l1G sig_type=std_logic lab=in}
N 540 30 580 30 {lab=vssb}
C {lab_pin.sym} 580 30 2 0 {name=l1S sig_type=std_logic lab=vssb}
N 540 0 580 0 {lab=vss}
C {lab_pin.sym} 580 0 2 0 {name=l1B sig_type=std_logic lab=vss}
T {S-inverter pull-down to the sinker rail, body on the substrate (vss)} 460 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MLP model=sg13_lv_pmos w=\{wp\} l=0.13u ng=1 m=1 spiceprefix=X}
N 860 30 900 30 {lab=out}
C {lab_pin.sym} 900 30 2 0 {name=l2D sig_type=std_logic lab=out}
N 820 0 780 0 {lab=sn}
C {lab_pin.sym} 780 0 0 0 {name=l2G sig_type=std_logic lab=sn}
N 860 -30 900 -30 {lab=vref}
C {lab_pin.sym} 900 -30 2 0 {name=l2S sig_type=std_logic lab=vref}
N 860 0 900 0 {lab=vref}
C {lab_pin.sym} 900 0 2 0 {name=l2B sig_type=std_logic lab=vref}
T {L-inverter pull-up to vref, wp set per bit for the common settling tau} 780 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=MLN model=sg13_lv_nmos w=\{wn\} l=0.13u ng=1 m=1 spiceprefix=X}
N 1180 -30 1220 -30 {lab=out}
C {lab_pin.sym} 1220 -30 2 0 {name=l3D sig_type=std_logic lab=out}
N 1140 0 1100 0 {lab=sn}
C {lab_pin.sym} 1100 0 0 0 {name=l3G sig_type=std_logic lab=sn}
N 1180 30 1220 30 {lab=vss}
C {lab_pin.sym} 1220 30 2 0 {name=l3S sig_type=std_logic lab=vss}
N 1180 0 1220 0 {lab=vss}
C {lab_pin.sym} 1220 0 2 0 {name=l3B sig_type=std_logic lab=vss}
T {L-inverter pull-down to vss, wn set per bit for the common settling tau} 1100 70 0 0 0.2 0.2 {}
T {DAC bottom-plate driver} -400 -120 0 0 0.3 0.3 {}
T {Each instance sets wn, wp (L-inverter) and wsn, wsp (S-inverter)} -400 -160 0 0 0.3 0.3 {}
T {The .param line keeps a leading space so that it stays inside the subcircuit} -400 -200 0 0 0.3 0.3 {}
C {code_shown.sym} -400 -400 0 0 {name=defaults only_toplevel=false value=" .param wn=0.15u wp=0.15u wsn=0.15u wsp=0.3u"}
