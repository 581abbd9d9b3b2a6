v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 20 -320 40 -320 {lab=vddb}
N 40 -320 40 -350 {lab=vddb}
N 40 -350 20 -350 {lab=vddb}
N 20 -350 20 -420 {lab=vddb}
N 20 -290 20 -270 {lab=sp}
N 20 -270 20 -250 {lab=sp}
N 20 -270 -40 -270 {lab=sp}
N 20 -220 40 -220 {lab=sp}
N 40 -220 40 -250 {lab=sp}
N 40 -250 20 -250 {lab=sp}
N -20 -220 -50 -220 {lab=vss}
N 20 -190 20 -160 {lab=sn}
N 20 -160 20 -130 {lab=sn}
N -20 -100 -50 -100 {lab=vref}
N 20 -100 130 -100 {lab=vss}
N 20 -70 20 -50 {lab=sm}
N 20 -50 20 -30 {lab=sm}
N 20 -50 -40 -50 {lab=sm}
N 20 0 130 0 {lab=vss}
N 20 30 20 100 {lab=vssb}
N -20 -320 -100 -320 {lab=in}
N -100 -320 -100 -160 {lab=in}
N -100 -160 -100 0 {lab=in}
N -100 0 -20 0 {lab=in}
N -180 -160 -100 -160 {lab=in}
N 20 -160 140 -160 {lab=sn}
N 140 -160 320 -160 {lab=sn}
N 360 -220 380 -220 {lab=vref}
N 380 -220 380 -250 {lab=vref}
N 380 -250 360 -250 {lab=vref}
N 360 -250 360 -300 {lab=vref}
N 360 -300 440 -300 {lab=vref}
N 320 -220 320 -160 {lab=sn}
N 320 -160 320 -100 {lab=sn}
N 360 -190 360 -160 {lab=out}
N 360 -160 360 -130 {lab=out}
N 360 -160 500 -160 {lab=out}
N 360 -100 380 -100 {lab=vss}
N 380 -100 380 -70 {lab=vss}
N 380 -70 360 -70 {lab=vss}
N 360 -70 360 40 {lab=vss}
N 360 40 440 40 {lab=vss}
N -60 -420 20 -420 {lab=vddb}
N -60 100 20 100 {lab=vssb}
C {iopin.sym} -60 -420 2 0 {name=p1 lab=vddb}
C {iopin.sym} -60 100 2 0 {name=p2 lab=vssb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MSP
l=0.13u
w=\{2*wsp\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {2 wsp, with MCP about one wsp} 105 -306 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MCP
l=0.13u
w=\{3*wsp\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {cascode, own well, 3 wsp to load sp} 105 -206 0 0 0.15 0.15 {}
C {lab_pin.sym} -40 -270 0 0 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} -50 -220 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MCN
l=0.13u
w=\{3*wsn\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {cascode, 3 wsn for its 1.0 V gate} 105 -86 0 0 0.15 0.15 {}
C {lab_pin.sym} -50 -100 0 0 {name=l5 sig_type=std_logic lab=vref}
C {lab_pin.sym} 130 -100 2 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSN
l=0.13u
w=\{2*wsn\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {2 wsn, with MCN about one wsn} 105 14 0 0 0.15 0.15 {}
C {lab_pin.sym} -40 -50 0 0 {name=l7 sig_type=std_logic lab=sm}
C {lab_pin.sym} 130 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {ipin.sym} -180 -160 0 0 {name=p9 lab=in}
C {lab_pin.sym} 140 -160 2 0 {name=l10 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -220 0 0 {name=MLP
l=0.13u
w=\{max(wp,3.2u)\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {wp, at least 3.2u (bit 5)} 445 -206 0 0 0.15 0.15 {}
C {iopin.sym} 440 -300 0 0 {name=p11 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -100 0 0 {name=MLN
l=0.13u
w=\{max(wn,0.63u)\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {wn, at least 0.63u (bit 5)} 445 -86 0 0 0.15 0.15 {}
C {opin.sym} 500 -160 0 0 {name=p12 lab=out}
C {iopin.sym} 440 40 0 0 {name=p13 lab=vss}
T {DAC bottom-plate driver} -180 -620 0 0 0.4 0.4 {}
T {The S-inverter is cascoded, MCP gated by vss and MCN by vref, so that no device sits across both bank rails.} -180 -570 0 0 0.2 0.2 {}
T {The L-inverter is never narrower than that of bit 5, to keep the feedthrough of the command edge into sn small on the small bits.} -180 -540 0 0 0.2 0.2 {}
T {Each instance sets wn, wp (L-inverter) and wsn, wsp (S-inverter). The .param line keeps a leading space so that it stays inside the subcircuit.} -180 -510 0 0 0.2 0.2 {}
C {code_shown.sym} -180 180 0 0 {name=defaults only_toplevel=false value=" .param wn=0.15u wp=0.15u wsn=0.15u wsp=0.3u"}
