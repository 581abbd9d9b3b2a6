v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Comparator} 160 -780 0 0 0.6 0.6 {}
T {integrator} 160 -640 0 0 0.3 0.3 {}
T {precharges intp
before the outputs fall} 90 -420 0 0 0.2 0.2 {}
T {matched to MPREP} 670 -410 0 0 0.2 0.2 {}
T {area for offset sigma,
W/L for weak inversion} 110 -140 0 0 0.2 0.2 {}
T {matched to MINP} 670 -140 0 0 0.2 0.2 {}
T {sets the integration current,
so the pair stays in weak inversion} 580 20 0 0 0.2 0.2 {}
T {clock inverter} 800 -640 0 0 0.3 0.3 {}
T {drives the
latch tail gate} 760 -470 0 0 0.2 0.2 {}
T {drives the
latch tail gate} 760 -200 0 0 0.2 0.2 {}
T {latch} 1200 -640 0 0 0.3 0.3 {}
T {latch tail,
scaled with MLP and MLN} 1490 -440 0 0 0.2 0.2 {}
T {area and length for offset sigma,
MRP against it sets the release} 1000 -310 0 0 0.2 0.2 {}
T {matched to MLP} 1660 -290 0 0 0.2 0.2 {}
T {latch pull-down} 1230 60 0 0 0.2 0.2 {}
T {matched to MLNP} 1480 60 0 0 0.2 0.2 {}
T {area for offset sigma, wide so that
the latch releases at an integrator
gain of about 8} 950 60 0 0 0.2 0.2 {}
T {matched to MRP} 1700 60 0 0 0.2 0.2 {}
T {output buffers} 1960 -640 0 0 0.3 0.3 {}
T {low threshold, so the buffer
trips early on a rising latch node} 2145 -440 0 0 0.2 0.2 {}
T {low threshold, so the buffer
trips early on a rising latch node} 2145 -280 0 0 0.2 0.2 {}
T {drives one logic input
and wiring} 2465 -440 0 0 0.2 0.2 {}
T {drives one logic input
and wiring} 2465 -280 0 0 0.2 0.2 {}
T {matched to MPBP1} 2145 20 0 0 0.2 0.2 {}
T {matched to MNBP1} 2145 180 0 0 0.2 0.2 {}
T {matched to MPBP2} 2465 20 0 0 0.2 0.2 {}
T {matched to MNBP2} 2465 180 0 0 0.2 0.2 {}
T {trim select} 2900 -640 0 0 0.3 0.3 {}
T {static select,
minimum size} 3165 -440 0 0 0.2 0.2 {}
T {static select,
minimum size} 3165 -280 0 0 0.2 0.2 {}
T {static select,
minimum size} 3565 -440 0 0 0.2 0.2 {}
T {static select,
minimum size} 3565 -280 0 0 0.2 0.2 {}
T {static select,
minimum size} 3965 -440 0 0 0.2 0.2 {}
T {static select,
minimum size} 3965 -280 0 0 0.2 0.2 {}
T {static select,
minimum size} 4365 -440 0 0 0.2 0.2 {}
T {static select,
minimum size} 4365 -280 0 0 0.2 0.2 {}
T {static select,
minimum size} 4765 -440 0 0 0.2 0.2 {}
T {static select,
minimum size} 4765 -280 0 0 0.2 0.2 {}
T {trim bank on intp} 2900 -100 0 0 0.3 0.3 {}
T {series switch,
one finger per unit} 3180 80 0 0 0.2 0.2 {}
T {series switch,
one finger per unit} 3180 200 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 3050 400 0 0 0.2 0.2 {}
T {series switch,
one finger per unit} 3620 80 0 0 0.2 0.2 {}
T {series switch,
one finger per unit} 3620 200 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 3490 400 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 3690 400 0 0 0.2 0.2 {}
T {series switch,
one finger per unit} 4080 80 0 0 0.2 0.2 {}
T {series switch,
one finger per unit} 4080 200 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 3950 400 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 4150 400 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 4350 400 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 4550 400 0 0 0.2 0.2 {}
T {series switch,
one finger per unit} 4940 80 0 0 0.2 0.2 {}
T {series switch,
one finger per unit} 4940 200 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 4810 400 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 5010 400 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 5210 400 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 5410 400 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 5610 400 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 5810 400 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 6010 400 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 6210 400 0 0 0.2 0.2 {}
T {always off,
balances MSN4} 6600 80 0 0 0.2 0.2 {}
T {trim unit,
balances CN4_0} 6470 400 0 0 0.2 0.2 {}
T {trim bank on intn} 2900 540 0 0 0.3 0.3 {}
T {series switch,
one finger per unit} 3180 720 0 0 0.2 0.2 {}
T {series switch,
one finger per unit} 3180 840 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 3050 1040 0 0 0.2 0.2 {}
T {series switch,
one finger per unit} 3620 720 0 0 0.2 0.2 {}
T {series switch,
one finger per unit} 3620 840 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 3490 1040 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 3690 1040 0 0 0.2 0.2 {}
T {series switch,
one finger per unit} 4080 720 0 0 0.2 0.2 {}
T {series switch,
one finger per unit} 4080 840 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 3950 1040 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 4150 1040 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 4350 1040 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 4550 1040 0 0 0.2 0.2 {}
T {series switch,
one finger per unit} 4940 720 0 0 0.2 0.2 {}
T {series switch,
one finger per unit} 4940 840 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 4810 1040 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 5010 1040 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 5210 1040 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 5410 1040 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 5610 1040 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 5810 1040 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 6010 1040 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 6210 1040 0 0 0.2 0.2 {}
T {one unit, makes code 15
one step below 16} 6600 720 0 0 0.2 0.2 {}
T {trim unit, sized for
30 mV range at ss_cold} 6470 1040 0 0 0.2 0.2 {}
N 160 -520 320 -520 {lab=vdd}
N 320 -520 600 -520 {lab=vdd}
N 600 -520 900 -520 {lab=vdd}
N 320 -400 320 -430 {lab=vdd}
N 600 -400 600 -430 {lab=vdd}
N 320 -430 320 -520 {lab=vdd}
N 600 -430 600 -520 {lab=vdd}
N 360 -400 400 -400 {lab=clk}
N 400 -400 560 -400 {lab=clk}
N 320 -370 320 -290 {lab=intp}
N 320 -290 320 -210 {lab=intp}
N 600 -370 600 -290 {lab=intn}
N 600 -290 600 -210 {lab=intn}
N 320 -180 500 -180 {lab=vss}
N 500 -180 600 -180 {lab=vss}
N 320 -150 320 -100 {lab=tail}
N 320 -100 460 -100 {lab=tail}
N 460 -100 540 -100 {lab=tail}
N 540 -100 600 -100 {lab=tail}
N 600 -100 600 -150 {lab=tail}
N 180 -180 280 -180 {lab=inp}
N 460 -30 460 -100 {lab=tail}
N 460 0 530 0 {lab=vss}
N 460 30 460 80 {lab=vssc}
N 180 140 400 140 {lab=clk}
N 400 140 840 140 {lab=clk}
N 400 140 400 0 {lab=clk}
N 400 0 400 -400 {lab=clk}
N 400 0 420 0 {lab=clk}
N 180 200 700 200 {lab=inn}
N 700 200 700 -180 {lab=inn}
N 700 -180 640 -180 {lab=inn}
N 900 -400 900 -430 {lab=vdd}
N 900 -240 900 -210 {lab=vss}
N 900 -430 900 -520 {lab=vdd}
N 900 -370 900 -320 {}
N 900 -320 900 -270 {}
N 860 -400 840 -400 {lab=clk}
N 840 -400 840 -240 {lab=clk}
N 840 -240 840 140 {lab=clk}
N 840 -240 860 -240 {lab=clk}
N 900 -210 900 -150 {lab=vss}
N 1160 -520 1190 -520 {lab=vddc}
N 1190 -520 1420 -520 {lab=vddc}
N 1420 -520 1630 -520 {lab=vddc}
N 1420 -420 1420 -450 {lab=vddc}
N 1420 -450 1420 -520 {lab=vddc}
N 900 -320 960 -320 {}
N 960 -320 960 -420 {}
N 960 -420 1380 -420 {}
N 1420 -390 1420 -340 {}
N 1280 -290 1280 -340 {}
N 1280 -340 1420 -340 {}
N 1420 -340 1540 -340 {}
N 1540 -340 1540 -290 {}
N 1280 -260 1190 -260 {lab=vddc}
N 1190 -260 1190 -520 {lab=vddc}
N 1540 -260 1630 -260 {lab=vddc}
N 1630 -260 1630 -520 {lab=vddc}
N 1280 -60 1280 -30 {lab=vss}
N 1540 -60 1540 -30 {lab=vss}
N 1280 -230 1280 -180 {lab=latp}
N 1280 -180 1280 -160 {lab=latp}
N 1280 -160 1280 -140 {lab=latp}
N 1280 -140 1280 -100 {lab=latp}
N 1280 -100 1280 -90 {lab=latp}
N 1540 -230 1540 -200 {lab=latn}
N 1540 -200 1540 -160 {lab=latn}
N 1540 -160 1540 -120 {lab=latn}
N 1540 -120 1540 -100 {lab=latn}
N 1540 -100 1540 -90 {lab=latn}
N 1500 -260 1460 -260 {lab=latp}
N 1460 -260 1460 -180 {lab=latp}
N 1460 -180 1280 -180 {lab=latp}
N 1320 -260 1360 -260 {lab=latn}
N 1360 -260 1360 -200 {lab=latn}
N 1360 -200 1540 -200 {lab=latn}
N 1500 -60 1460 -60 {lab=latp}
N 1460 -60 1460 -140 {lab=latp}
N 1460 -140 1280 -140 {lab=latp}
N 1320 -60 1360 -60 {lab=latn}
N 1360 -60 1360 -120 {lab=latn}
N 1360 -120 1540 -120 {lab=latn}
N 1080 -60 1080 -30 {lab=vss}
N 1740 -60 1740 -30 {lab=vss}
N 1080 -90 1080 -100 {lab=latp}
N 1080 -100 1280 -100 {lab=latp}
N 1740 -90 1740 -100 {lab=latn}
N 1740 -100 1540 -100 {lab=latn}
N 1010 -60 1040 -60 {lab=intp}
N 1780 -60 1810 -60 {lab=intn}
N 1020 40 1080 40 {lab=vss}
N 1080 40 1280 40 {lab=vss}
N 1280 40 1540 40 {lab=vss}
N 1540 40 1740 40 {lab=vss}
N 1080 -30 1080 40 {lab=vss}
N 1280 -30 1280 40 {lab=vss}
N 1540 -30 1540 40 {lab=vss}
N 1740 -30 1740 40 {lab=vss}
N 1960 -520 2080 -520 {lab=vdd}
N 2080 -520 2400 -520 {lab=vdd}
N 1960 -140 2080 -140 {lab=vss}
N 2080 -140 2400 -140 {lab=vss}
N 2080 -420 2080 -450 {lab=vdd}
N 2080 -450 2080 -520 {lab=vdd}
N 2080 -260 2080 -230 {lab=vss}
N 2080 -230 2080 -140 {lab=vss}
N 2080 -390 2080 -340 {}
N 2080 -340 2080 -290 {}
N 2040 -420 2020 -420 {lab=latp}
N 2020 -420 2020 -340 {lab=latp}
N 2020 -340 2020 -260 {lab=latp}
N 2020 -260 2040 -260 {lab=latp}
N 2400 -420 2400 -450 {lab=vdd}
N 2400 -450 2400 -520 {lab=vdd}
N 2400 -260 2400 -230 {lab=vss}
N 2400 -230 2400 -140 {lab=vss}
N 2400 -390 2400 -340 {lab=outp}
N 2400 -340 2400 -290 {lab=outp}
N 2360 -420 2340 -420 {}
N 2340 -420 2340 -340 {}
N 2340 -340 2340 -260 {}
N 2340 -260 2360 -260 {}
N 1980 -340 2020 -340 {lab=latp}
N 2080 -340 2340 -340 {}
N 2400 -340 2600 -340 {lab=outp}
N 1960 -60 2080 -60 {lab=vdd}
N 2080 -60 2400 -60 {lab=vdd}
N 1960 320 2080 320 {lab=vss}
N 2080 320 2400 320 {lab=vss}
N 2080 40 2080 10 {lab=vdd}
N 2080 10 2080 -60 {lab=vdd}
N 2080 200 2080 230 {lab=vss}
N 2080 230 2080 320 {lab=vss}
N 2080 70 2080 120 {}
N 2080 120 2080 170 {}
N 2040 40 2020 40 {lab=latn}
N 2020 40 2020 120 {lab=latn}
N 2020 120 2020 200 {lab=latn}
N 2020 200 2040 200 {lab=latn}
N 2400 40 2400 10 {lab=vdd}
N 2400 10 2400 -60 {lab=vdd}
N 2400 200 2400 230 {lab=vss}
N 2400 230 2400 320 {lab=vss}
N 2400 70 2400 120 {lab=outn}
N 2400 120 2400 170 {lab=outn}
N 2360 40 2340 40 {}
N 2340 40 2340 120 {}
N 2340 120 2340 200 {}
N 2340 200 2360 200 {}
N 1980 120 2020 120 {lab=latn}
N 2080 120 2340 120 {}
N 2400 120 2600 120 {lab=outn}
N 2900 -520 3100 -520 {lab=vdd}
N 3100 -520 3500 -520 {lab=vdd}
N 3500 -520 3900 -520 {lab=vdd}
N 3900 -520 4300 -520 {lab=vdd}
N 4300 -520 4700 -520 {lab=vdd}
N 2900 -140 3100 -140 {lab=vss}
N 3100 -140 3500 -140 {lab=vss}
N 3500 -140 3900 -140 {lab=vss}
N 3900 -140 4300 -140 {lab=vss}
N 4300 -140 4700 -140 {lab=vss}
N 3100 -420 3100 -450 {lab=vdd}
N 3100 -450 3100 -520 {lab=vdd}
N 3100 -260 3100 -230 {lab=vss}
N 3100 -230 3100 -140 {lab=vss}
N 3100 -390 3100 -340 {lab=trimb4}
N 3100 -340 3100 -290 {lab=trimb4}
N 3060 -420 3040 -420 {lab=trim4}
N 3040 -420 3040 -340 {lab=trim4}
N 3040 -340 3040 -260 {lab=trim4}
N 3040 -260 3060 -260 {lab=trim4}
N 3000 -340 3040 -340 {lab=trim4}
N 3100 -340 3160 -340 {lab=trimb4}
N 3500 -420 3500 -450 {lab=vdd}
N 3500 -450 3500 -520 {lab=vdd}
N 3500 -260 3500 -230 {lab=vss}
N 3500 -230 3500 -140 {lab=vss}
N 3500 -390 3500 -340 {lab=trimb3}
N 3500 -340 3500 -290 {lab=trimb3}
N 3460 -420 3440 -420 {lab=trim3}
N 3440 -420 3440 -340 {lab=trim3}
N 3440 -340 3440 -260 {lab=trim3}
N 3440 -260 3460 -260 {lab=trim3}
N 3400 -340 3440 -340 {lab=trim3}
N 3500 -340 3560 -340 {lab=trimb3}
N 3900 -420 3900 -450 {lab=vdd}
N 3900 -450 3900 -520 {lab=vdd}
N 3900 -260 3900 -230 {lab=vss}
N 3900 -230 3900 -140 {lab=vss}
N 3900 -390 3900 -340 {lab=trimb2}
N 3900 -340 3900 -290 {lab=trimb2}
N 3860 -420 3840 -420 {lab=trim2}
N 3840 -420 3840 -340 {lab=trim2}
N 3840 -340 3840 -260 {lab=trim2}
N 3840 -260 3860 -260 {lab=trim2}
N 3800 -340 3840 -340 {lab=trim2}
N 3900 -340 3960 -340 {lab=trimb2}
N 4300 -420 4300 -450 {lab=vdd}
N 4300 -450 4300 -520 {lab=vdd}
N 4300 -260 4300 -230 {lab=vss}
N 4300 -230 4300 -140 {lab=vss}
N 4300 -390 4300 -340 {lab=trimb1}
N 4300 -340 4300 -290 {lab=trimb1}
N 4260 -420 4240 -420 {lab=trim1}
N 4240 -420 4240 -340 {lab=trim1}
N 4240 -340 4240 -260 {lab=trim1}
N 4240 -260 4260 -260 {lab=trim1}
N 4200 -340 4240 -340 {lab=trim1}
N 4300 -340 4360 -340 {lab=trimb1}
N 4700 -420 4700 -450 {lab=vdd}
N 4700 -450 4700 -520 {lab=vdd}
N 4700 -260 4700 -230 {lab=vss}
N 4700 -230 4700 -140 {lab=vss}
N 4700 -390 4700 -340 {lab=trimb0}
N 4700 -340 4700 -290 {lab=trimb0}
N 4660 -420 4640 -420 {lab=trim0}
N 4640 -420 4640 -340 {lab=trim0}
N 4640 -340 4640 -260 {lab=trim0}
N 4640 -260 4660 -260 {lab=trim0}
N 4600 -340 4640 -340 {lab=trim0}
N 4700 -340 4760 -340 {lab=trimb0}
N 3040 70 3040 0 {lab=intp}
N 3000 100 2970 100 {lab=trimb4}
N 3040 100 3120 100 {lab=vdd}
N 3040 130 3040 190 {}
N 3000 220 2970 220 {lab=trimb0}
N 3040 220 3120 220 {lab=vdd}
N 3040 250 3040 300 {}
N 3040 300 3040 330 {}
N 3040 390 3040 460 {lab=vss}
N 3480 70 3480 0 {lab=intp}
N 3440 100 3410 100 {lab=trimb4}
N 3480 100 3560 100 {lab=vdd}
N 3480 130 3480 190 {}
N 3440 220 3410 220 {lab=trimb1}
N 3480 220 3560 220 {lab=vdd}
N 3480 250 3480 300 {}
N 3480 300 3680 300 {}
N 3480 300 3480 330 {}
N 3480 390 3480 460 {lab=vss}
N 3680 300 3680 330 {}
N 3680 390 3680 460 {lab=vss}
N 3940 70 3940 0 {lab=intp}
N 3900 100 3870 100 {lab=trimb4}
N 3940 100 4020 100 {lab=vdd}
N 3940 130 3940 190 {}
N 3900 220 3870 220 {lab=trimb2}
N 3940 220 4020 220 {lab=vdd}
N 3940 250 3940 300 {}
N 3940 300 4140 300 {}
N 4140 300 4340 300 {}
N 4340 300 4540 300 {}
N 3940 300 3940 330 {}
N 3940 390 3940 460 {lab=vss}
N 4140 300 4140 330 {}
N 4140 390 4140 460 {lab=vss}
N 4340 300 4340 330 {}
N 4340 390 4340 460 {lab=vss}
N 4540 300 4540 330 {}
N 4540 390 4540 460 {lab=vss}
N 4800 70 4800 0 {lab=intp}
N 4760 100 4730 100 {lab=trimb4}
N 4800 100 4880 100 {lab=vdd}
N 4800 130 4800 190 {}
N 4760 220 4730 220 {lab=trimb3}
N 4800 220 4880 220 {lab=vdd}
N 4800 250 4800 300 {}
N 4800 300 5000 300 {}
N 5000 300 5200 300 {}
N 5200 300 5400 300 {}
N 5400 300 5600 300 {}
N 5600 300 5800 300 {}
N 5800 300 6000 300 {}
N 6000 300 6200 300 {}
N 4800 300 4800 330 {}
N 4800 390 4800 460 {lab=vss}
N 5000 300 5000 330 {}
N 5000 390 5000 460 {lab=vss}
N 5200 300 5200 330 {}
N 5200 390 5200 460 {lab=vss}
N 5400 300 5400 330 {}
N 5400 390 5400 460 {lab=vss}
N 5600 300 5600 330 {}
N 5600 390 5600 460 {lab=vss}
N 5800 300 5800 330 {}
N 5800 390 5800 460 {lab=vss}
N 6000 300 6000 330 {}
N 6000 390 6000 460 {lab=vss}
N 6200 300 6200 330 {}
N 6200 390 6200 460 {lab=vss}
N 6460 70 6460 0 {lab=intp}
N 6420 100 6390 100 {lab=vdd}
N 6460 100 6540 100 {lab=vdd}
N 6460 130 6460 300 {}
N 6460 300 6460 330 {}
N 6460 390 6460 460 {lab=vss}
N 2900 0 3040 0 {lab=intp}
N 3040 0 3480 0 {lab=intp}
N 3480 0 3940 0 {lab=intp}
N 3940 0 4800 0 {lab=intp}
N 4800 0 6460 0 {lab=intp}
N 2900 460 3040 460 {lab=vss}
N 3040 460 3480 460 {lab=vss}
N 3480 460 3680 460 {lab=vss}
N 3680 460 3940 460 {lab=vss}
N 3940 460 4140 460 {lab=vss}
N 4140 460 4340 460 {lab=vss}
N 4340 460 4540 460 {lab=vss}
N 4540 460 4800 460 {lab=vss}
N 4800 460 5000 460 {lab=vss}
N 5000 460 5200 460 {lab=vss}
N 5200 460 5400 460 {lab=vss}
N 5400 460 5600 460 {lab=vss}
N 5600 460 5800 460 {lab=vss}
N 5800 460 6000 460 {lab=vss}
N 6000 460 6200 460 {lab=vss}
N 6200 460 6460 460 {lab=vss}
N 3040 710 3040 640 {lab=intn}
N 3000 740 2970 740 {lab=trim0}
N 3040 740 3120 740 {lab=vdd}
N 3040 770 3040 830 {}
N 3000 860 2970 860 {lab=trim4}
N 3040 860 3120 860 {lab=vdd}
N 3040 890 3040 940 {}
N 3040 940 3040 970 {}
N 3040 1030 3040 1100 {lab=vss}
N 3480 710 3480 640 {lab=intn}
N 3440 740 3410 740 {lab=trim1}
N 3480 740 3560 740 {lab=vdd}
N 3480 770 3480 830 {}
N 3440 860 3410 860 {lab=trim4}
N 3480 860 3560 860 {lab=vdd}
N 3480 890 3480 940 {}
N 3480 940 3680 940 {}
N 3480 940 3480 970 {}
N 3480 1030 3480 1100 {lab=vss}
N 3680 940 3680 970 {}
N 3680 1030 3680 1100 {lab=vss}
N 3940 710 3940 640 {lab=intn}
N 3900 740 3870 740 {lab=trim2}
N 3940 740 4020 740 {lab=vdd}
N 3940 770 3940 830 {}
N 3900 860 3870 860 {lab=trim4}
N 3940 860 4020 860 {lab=vdd}
N 3940 890 3940 940 {}
N 3940 940 4140 940 {}
N 4140 940 4340 940 {}
N 4340 940 4540 940 {}
N 3940 940 3940 970 {}
N 3940 1030 3940 1100 {lab=vss}
N 4140 940 4140 970 {}
N 4140 1030 4140 1100 {lab=vss}
N 4340 940 4340 970 {}
N 4340 1030 4340 1100 {lab=vss}
N 4540 940 4540 970 {}
N 4540 1030 4540 1100 {lab=vss}
N 4800 710 4800 640 {lab=intn}
N 4760 740 4730 740 {lab=trim3}
N 4800 740 4880 740 {lab=vdd}
N 4800 770 4800 830 {}
N 4760 860 4730 860 {lab=trim4}
N 4800 860 4880 860 {lab=vdd}
N 4800 890 4800 940 {}
N 4800 940 5000 940 {}
N 5000 940 5200 940 {}
N 5200 940 5400 940 {}
N 5400 940 5600 940 {}
N 5600 940 5800 940 {}
N 5800 940 6000 940 {}
N 6000 940 6200 940 {}
N 4800 940 4800 970 {}
N 4800 1030 4800 1100 {lab=vss}
N 5000 940 5000 970 {}
N 5000 1030 5000 1100 {lab=vss}
N 5200 940 5200 970 {}
N 5200 1030 5200 1100 {lab=vss}
N 5400 940 5400 970 {}
N 5400 1030 5400 1100 {lab=vss}
N 5600 940 5600 970 {}
N 5600 1030 5600 1100 {lab=vss}
N 5800 940 5800 970 {}
N 5800 1030 5800 1100 {lab=vss}
N 6000 940 6000 970 {}
N 6000 1030 6000 1100 {lab=vss}
N 6200 940 6200 970 {}
N 6200 1030 6200 1100 {lab=vss}
N 6460 710 6460 640 {lab=intn}
N 6420 740 6390 740 {lab=trim4}
N 6460 740 6540 740 {lab=vdd}
N 6460 770 6460 940 {}
N 6460 940 6460 970 {}
N 6460 1030 6460 1100 {lab=vss}
N 2900 640 3040 640 {lab=intn}
N 3040 640 3480 640 {lab=intn}
N 3480 640 3940 640 {lab=intn}
N 3940 640 4800 640 {lab=intn}
N 4800 640 6460 640 {lab=intn}
N 2900 1100 3040 1100 {lab=vss}
N 3040 1100 3480 1100 {lab=vss}
N 3480 1100 3680 1100 {lab=vss}
N 3680 1100 3940 1100 {lab=vss}
N 3940 1100 4140 1100 {lab=vss}
N 4140 1100 4340 1100 {lab=vss}
N 4340 1100 4540 1100 {lab=vss}
N 4540 1100 4800 1100 {lab=vss}
N 4800 1100 5000 1100 {lab=vss}
N 5000 1100 5200 1100 {lab=vss}
N 5200 1100 5400 1100 {lab=vss}
N 5400 1100 5600 1100 {lab=vss}
N 5600 1100 5800 1100 {lab=vss}
N 5800 1100 6000 1100 {lab=vss}
N 6000 1100 6200 1100 {lab=vss}
N 6200 1100 6460 1100 {lab=vss}
C {ipin.sym} 180 -180 0 0 {name=p1 lab=inp}
C {ipin.sym} 180 200 0 0 {name=p2 lab=inn}
C {ipin.sym} 180 140 0 0 {name=p3 lab=clk}
C {opin.sym} 2600 -340 0 0 {name=p4 lab=outp}
C {opin.sym} 2600 120 0 0 {name=p5 lab=outn}
C {ipin.sym} 3000 -340 0 0 {name=p6 lab=trim4}
C {ipin.sym} 3400 -340 0 0 {name=p7 lab=trim3}
C {ipin.sym} 3800 -340 0 0 {name=p8 lab=trim2}
C {ipin.sym} 4200 -340 0 0 {name=p9 lab=trim1}
C {ipin.sym} 4600 -340 0 0 {name=p10 lab=trim0}
C {iopin.sym} 1160 -520 0 1 {name=p11 lab=vddc}
C {iopin.sym} 460 80 0 0 {name=p12 lab=vssc}
C {iopin.sym} 160 -520 0 1 {name=p13 lab=vdd}
C {iopin.sym} 1020 40 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MTAIL
l=0.5u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -180 0 0 {name=MINP
l=0.18u
w=16.0u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -180 0 1 {name=MINN
l=0.18u
w=16.0u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -400 0 1 {name=MPREP
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -400 0 0 {name=MPREN
l=0.13u
w=3.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -400 0 0 {name=MPCLKB
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -240 0 0 {name=MNCLKB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -420 0 0 {name=MTAIL2
l=0.13u
w=8.0u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -260 0 1 {name=MLP
l=0.18u
w=4.2u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -260 0 0 {name=MLN
l=0.18u
w=4.2u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -60 0 1 {name=MLNP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -60 0 0 {name=MLNN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -60 0 0 {name=MRP
l=0.13u
w=2.4u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -60 0 1 {name=MRN
l=0.13u
w=2.4u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -420 0 0 {name=MPBP1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -260 0 0 {name=MNBP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -420 0 0 {name=MPBP2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -260 0 0 {name=MNBP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 40 0 0 {name=MPBN1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 200 0 0 {name=MNBN1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 40 0 0 {name=MPBN2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 200 0 0 {name=MNBN2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 -420 0 0 {name=MPTB0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4680 -260 0 0 {name=MNTB0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 -420 0 0 {name=MPTB1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 -260 0 0 {name=MNTB1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3880 -420 0 0 {name=MPTB2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 -260 0 0 {name=MNTB2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 -420 0 0 {name=MPTB3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 -260 0 0 {name=MNTB3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -420 0 0 {name=MPTB4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -260 0 0 {name=MNTB4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 100 0 0 {name=MSP0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 220 0 0 {name=MTP0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3040 360 0 0 {name=CP0_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 740 0 0 {name=MTN0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 860 0 0 {name=MSN0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3040 1000 0 0 {name=CN0_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 100 0 0 {name=MSP1
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 220 0 0 {name=MTP1
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3480 360 0 0 {name=CP1_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3680 360 0 0 {name=CP1_1
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 740 0 0 {name=MTN1
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 860 0 0 {name=MSN1
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3480 1000 0 0 {name=CN1_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3680 1000 0 0 {name=CN1_1
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 100 0 0 {name=MSP2
l=0.13u
w=1.2u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 220 0 0 {name=MTP2
l=0.13u
w=1.2u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3940 360 0 0 {name=CP2_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 4140 360 0 0 {name=CP2_1
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 4340 360 0 0 {name=CP2_2
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 4540 360 0 0 {name=CP2_3
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 740 0 0 {name=MTN2
l=0.13u
w=1.2u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 860 0 0 {name=MSN2
l=0.13u
w=1.2u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 3940 1000 0 0 {name=CN2_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 4140 1000 0 0 {name=CN2_1
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 4340 1000 0 0 {name=CN2_2
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 4540 1000 0 0 {name=CN2_3
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4780 100 0 0 {name=MSP3
l=0.13u
w=2.4u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4780 220 0 0 {name=MTP3
l=0.13u
w=2.4u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 4800 360 0 0 {name=CP3_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 5000 360 0 0 {name=CP3_1
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 5200 360 0 0 {name=CP3_2
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 5400 360 0 0 {name=CP3_3
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 5600 360 0 0 {name=CP3_4
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 5800 360 0 0 {name=CP3_5
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 6000 360 0 0 {name=CP3_6
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 6200 360 0 0 {name=CP3_7
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4780 740 0 0 {name=MTN3
l=0.13u
w=2.4u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 4780 860 0 0 {name=MSN3
l=0.13u
w=2.4u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 4800 1000 0 0 {name=CN3_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 5000 1000 0 0 {name=CN3_1
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 5200 1000 0 0 {name=CN3_2
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 5400 1000 0 0 {name=CN3_3
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 5600 1000 0 0 {name=CN3_4
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 5800 1000 0 0 {name=CN3_5
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 6000 1000 0 0 {name=CN3_6
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 6200 1000 0 0 {name=CN3_7
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 6440 740 0 0 {name=MSN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 6460 1000 0 0 {name=CN4_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 6440 100 0 0 {name=MSP4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 6460 360 0 0 {name=CP4_0
model=cap_cmim
w=1.5e-6
l=1.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 -290 0 0 {name=l1 sig_type=std_logic lab=intp}
C {lab_pin.sym} 600 -290 0 1 {name=l2 sig_type=std_logic lab=intn}
C {lab_pin.sym} 500 -180 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -100 0 0 {name=l4 sig_type=std_logic lab=tail}
C {lab_pin.sym} 530 0 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -150 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -160 0 0 {name=l7 sig_type=std_logic lab=latp}
C {lab_pin.sym} 1540 -160 0 1 {name=l8 sig_type=std_logic lab=latn}
C {lab_pin.sym} 1010 -60 0 0 {name=l9 sig_type=std_logic lab=intp}
C {lab_pin.sym} 1810 -60 0 1 {name=l10 sig_type=std_logic lab=intn}
C {lab_pin.sym} 1960 -520 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 -140 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -340 0 0 {name=l13 sig_type=std_logic lab=latp}
C {lab_pin.sym} 1960 -60 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 320 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 120 0 0 {name=l16 sig_type=std_logic lab=latn}
C {lab_pin.sym} 2900 -520 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 -140 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3160 -340 0 1 {name=l19 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 3560 -340 0 1 {name=l20 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 3960 -340 0 1 {name=l21 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 4360 -340 0 1 {name=l22 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 4760 -340 0 1 {name=l23 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 2900 0 0 0 {name=l24 sig_type=std_logic lab=intp}
C {lab_pin.sym} 2970 100 0 0 {name=l25 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 3120 100 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2970 220 0 0 {name=l27 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 3120 220 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3410 100 0 0 {name=l29 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 3560 100 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3410 220 0 0 {name=l31 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 3560 220 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3870 100 0 0 {name=l33 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 4020 100 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3870 220 0 0 {name=l35 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 4020 220 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4730 100 0 0 {name=l37 sig_type=std_logic lab=trimb4}
C {lab_pin.sym} 4880 100 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4730 220 0 0 {name=l39 sig_type=std_logic lab=trimb3}
C {lab_pin.sym} 4880 220 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6390 100 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6540 100 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 460 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 640 0 0 {name=l44 sig_type=std_logic lab=intn}
C {lab_pin.sym} 2970 740 0 0 {name=l45 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 3120 740 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2970 860 0 0 {name=l47 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 3120 860 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3410 740 0 0 {name=l49 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 3560 740 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3410 860 0 0 {name=l51 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 3560 860 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3870 740 0 0 {name=l53 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 4020 740 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3870 860 0 0 {name=l55 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 4020 860 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4730 740 0 0 {name=l57 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 4880 740 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4730 860 0 0 {name=l59 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 4880 860 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6390 740 0 0 {name=l61 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 6540 740 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2900 1100 0 0 {name=l63 sig_type=std_logic lab=vss}
