v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 600 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -400 0 0 1 {name=p3 lab=in}
C {devices/iopin.sym} -400 -120 0 1 {name=p4 lab=sense}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=gate}
C {devices/iopin.sym} 3250 -700 0 0 {name=p6 lab=drain}
C {devices/iopin.sym} 3250 -750 0 0 {name=p7 lab=base}
C {devices/ipin.sym} -400 450 0 0 {name=p8 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -240 0 0 {name=MCG l=0.3u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MR0 l=1.4u w=6.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MS0 l=1.4u w=68u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=MS[4:1] l=1.4u w=68u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MC0 l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2510 -560 0 0 {name=MA0 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MA1 l=0.4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -400 0 1 {name=MA2 l=0.4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -100 0 1 {name=MA3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 -100 0 0 {name=MA4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=MR3 l=1.4u w=6.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -560 0 1 {name=MR4 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MD0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MD1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -100 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -400 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=MO0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=MO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -100 0 0 {name=MO2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MO3 l=0.13u w=32u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2000 200 3 0 {name=RS w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -100 0 0 {name=MA5 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -400 0 0 {name=MA6 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2850 -250 1 0 {name=CC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2740 -250 1 0 {name=RZ w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -250 -50 2 0 {name=RSENSE w=4e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l9 lab=bias_p}
C {devices/lab_wire.sym} 320 -250 0 0 {name=l10 lab=detect}
C {devices/lab_wire.sym} 570 -250 0 0 {name=l11 lab=enable_n}
C {devices/lab_wire.sym} 860 -250 0 0 {name=l12 lab=overflow}
C {devices/lab_pin.sym} 1540 -240 0 0 {name=l13 lab=gate}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l15 lab=iref}
C {devices/lab_pin.sym} 1840 100 0 0 {name=l16 lab=cascode}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l17 lab=vss}
C {devices/lab_wire.sym} 1920 180 1 0 {name=l18 lab=sink}
C {devices/lab_wire.sym} 2220 -300 1 0 {name=l19 lab=bias_p}
C {devices/lab_wire.sym} 2200 200 0 0 {name=l20 lab=sink_sense}
C {devices/lab_pin.sym} 2720 -400 0 1 {name=l21 lab=in}
C {devices/lab_wire.sym} 2590 -480 0 0 {name=l22 lab=amp_tail}
C {devices/lab_wire.sym} 2420 -250 1 0 {name=l23 lab=amp_mirror}
C {devices/lab_pin.sym} 3000 -250 0 1 {name=l24 lab=cascode}
C {devices/lab_wire.sym} 2640 -215 1 0 {name=l25 lab=stage}
C {devices/lab_wire.sym} 2800 -250 0 0 {name=l26 lab=stage_c}
N -250 -20 -250 0 {}
N -250 -80 -250 -120 {}
N -250 -120 -400 -120 {}
N 220 -400 220 -430 {}
N 220 -430 220 -800 {}
N 220 -100 220 -70 {}
N 220 -70 220 600 {}
N 220 -370 220 -250 {}
N 220 -250 220 -130 {}
N 180 -400 140 -400 {}
N -400 -180 140 -180 {}
N 140 -180 140 -100 {}
N 140 -100 180 -100 {}
N 430 -400 390 -400 {}
N 390 -400 390 -250 {}
N 390 -250 390 -100 {}
N 390 -100 430 -100 {}
N 470 -370 470 -250 {}
N 470 -250 470 -130 {}
N 470 -400 470 -430 {}
N 470 -430 470 -800 {}
N 470 -100 470 -70 {}
N 470 -70 470 600 {}
N 220 -250 320 -250 {}
N 680 -400 640 -400 {}
N 640 -400 640 -250 {}
N 640 -250 640 -100 {}
N 640 -100 680 -100 {}
N 720 -370 720 -250 {}
N 720 -250 720 -130 {}
N 720 -400 720 -430 {}
N 720 -430 720 -800 {}
N 720 -100 720 -70 {}
N 720 -70 720 600 {}
N 470 -250 570 -250 {}
N 720 -250 860 -250 {}
N 970 -250 970 -130 {}
N 970 -100 970 -130 {}
N 970 -70 970 600 {}
N 900 0 900 -100 {}
N 900 -100 930 -100 {}
N 970 -250 1050 -250 {}
N 1050 -250 1050 300 {}
N 1050 300 1080 300 {}
N 1120 0 1120 270 {}
N 1120 300 1120 330 {}
N 1120 330 1120 600 {}
N -400 0 -250 0 {}
N -250 0 900 0 {}
N 900 0 1120 0 {}
N 1120 0 1620 0 {}
N 1620 -210 1620 0 {}
N 1620 0 1620 270 {}
N 1620 -270 1620 -700 {}
N 1620 -700 3250 -700 {}
N 1580 -240 1540 -240 {}
N 1420 270 1420 230 {}
N 1420 230 1420 200 {}
N 1420 230 1360 230 {}
N 1360 230 1360 300 {}
N 1360 380 1360 300 {}
N 1360 300 1380 300 {}
N 1420 300 1420 330 {}
N 1420 330 1420 600 {}
N 1560 380 1560 300 {}
N 1560 300 1580 300 {}
N 1620 300 1620 330 {}
N 1620 330 1620 600 {}
N 1860 380 1860 300 {}
N 1860 300 1880 300 {}
N 1920 300 1920 330 {}
N 1920 330 1920 600 {}
N 1920 270 1920 200 {}
N 1920 200 1920 180 {}
N 1920 70 1920 -750 {}
N 1920 -750 3250 -750 {}
N 1880 100 1840 100 {}
N 1920 200 1970 200 {}
N 2160 380 2160 300 {}
N 2160 300 2180 300 {}
N 2220 300 2220 330 {}
N 2220 330 2220 600 {}
N 1360 380 1560 380 {}
N 1560 380 1860 380 {}
N 1860 380 2160 380 {}
N 2220 -560 2220 -590 {}
N 2220 -590 2220 -800 {}
N 2220 -530 2220 -490 {}
N 2220 -490 2220 -300 {}
N 2220 -490 2320 -490 {}
N 2320 -490 2320 -560 {}
N 2260 -560 2320 -560 {}
N 2320 -560 2490 -560 {}
N 2530 -560 2530 -590 {}
N 2530 -590 2530 -800 {}
N 2530 -530 2530 -480 {}
N 2420 -400 2420 -430 {}
N 2420 -430 2420 -480 {}
N 2420 -480 2530 -480 {}
N 2530 -480 2590 -480 {}
N 2640 -480 2640 -430 {}
N 2640 -400 2640 -430 {}
N 2030 200 2200 200 {}
N 2340 200 2340 -400 {}
N 2340 -400 2380 -400 {}
N 2680 -400 2720 -400 {}
N 2420 -370 2420 -250 {}
N 2420 -200 2420 -130 {}
N 2640 -370 2640 -250 {}
N 2640 -250 2640 -215 {}
N 2640 -180 2640 -130 {}
N 2460 -100 2530 -100 {}
N 2530 -100 2600 -100 {}
N 2420 -200 2530 -200 {}
N 2530 -200 2530 -100 {}
N 2420 -100 2420 -70 {}
N 2420 -70 2420 600 {}
N 2640 -100 2640 -70 {}
N 2640 -70 2640 600 {}
N 2920 -400 2920 -430 {}
N 2920 -430 2920 -800 {}
N 2920 -100 2920 -70 {}
N 2920 -70 2920 600 {}
N 2920 -370 2920 -250 {}
N 2920 -250 2920 -130 {}
N 2320 -560 2320 -640 {}
N 2320 -640 2860 -640 {}
N 2860 -640 2860 -400 {}
N 2860 -400 2880 -400 {}
N 2640 -180 2850 -180 {}
N 2850 -180 2850 -100 {}
N 2850 -100 2880 -100 {}
N 2640 -250 2710 -250 {}
N 2770 -250 2800 -250 {}
N 2880 -250 2920 -250 {}
N 2920 -250 3000 -250 {}
N -400 -800 220 -800 {}
N -400 600 220 600 {}
N 320 -250 390 -250 {}
N 570 -250 640 -250 {}
N 860 -250 970 -250 {}
N 1920 180 1920 130 {}
N 2220 -300 2220 270 {}
N 2590 -480 2640 -480 {}
N 2200 200 2340 200 {}
N 2420 -250 2420 -200 {}
N 2640 -215 2640 -180 {}
N 2800 -250 2820 -250 {}
N 470 -800 720 -800 {}
N 220 -800 470 -800 {}
N 220 600 470 600 {}
N 720 -800 2220 -800 {}
N 1120 600 1420 600 {}
N 970 600 1120 600 {}
N 470 600 720 600 {}
N 2530 -800 2920 -800 {}
N 2220 -800 2530 -800 {}
N 2920 600 3050 600 {}
N 2420 600 2640 600 {}
N 1920 600 2220 600 {}
N 1620 600 1920 600 {}
N 1420 600 1620 600 {}
N 720 600 970 600 {}
N 2920 -800 3050 -800 {}
N 2640 600 2920 600 {}
N 2220 600 2420 600 {}
T {Regulated common-gate input stage} -400 -1000 0 0 0.4 0.4 {}
T {Kelvin line from the pad
to the regulator, 80 Ohm} -380 -330 0 0 0.2 0.2 {}
T {Overload clamp} 100 -900 0 0 0.3 0.3 {}
T {5 uA detector load} 50 -470 0 0 0.2 0.2 {}
T {trips near Vth,
below normal gate} 40 -60 0 0 0.2 0.2 {}
T {inverter} 480 -470 0 0 0.2 0.2 {}
T {follower current
in overload} 730 -480 0 0 0.2 0.2 {}
T {holds overflow
gate at vss} 730 -40 0 0 0.2 0.2 {}
T {gate follows
in plus Vsg} 1000 -40 0 0 0.2 0.2 {}
T {10 mA in overload,
short L for low leakage} 1150 420 0 0 0.2 0.2 {}
T {Common gate and sinks} 1350 -900 0 0 0.3 0.3 {}
T {gm 2.2 mS at 100 uA,
low Vgs} 1690 -280 0 0 0.2 0.2 {}
T {one finger of the
sink unit, 10 uA} 1440 170 0 0 0.2 0.2 {}
T {95 um2 unit for offset,
Vdsat under 0.2 V} 1640 420 0 0 0.2 0.2 {}
T {95 um2 units matched
to the input sink} 1940 420 0 0 0.2 0.2 {}
T {400 uA at the sink
density of 1 um/uA} 1960 20 0 0 0.2 0.2 {}
T {sense line, the loop
bench injects here} 1960 240 0 0 0.2 0.2 {}
T {10 uA into
PMOS diode} 2240 420 0 0 0.2 0.2 {}
T {5 uA per
finger} 2100 -660 0 0 0.2 0.2 {}
T {Cascode amplifier} 2400 -900 0 0 0.3 0.3 {}
T {10 uA tail} 2570 -620 0 0 0.2 0.2 {}
T {senses the baseline sink drain,
6.4 um2 for 1 mV offset} 2040 -440 0 0 0.2 0.2 {}
T {input reference,
6.4 um2} 2740 -470 0 0 0.2 0.2 {}
T {long L for low offset, wide
to keep MA1 saturated at ff} 2300 -30 0 0 0.2 0.2 {}
T {copy of MA3} 2670 -30 0 0 0.2 0.2 {}
T {20 uA load, output
reaches vdd - 0.15 V} 2960 -460 0 0 0.2 0.2 {}
T {second stage, four MA3 units so
the first stage balances at zero input} 2800 -30 0 0 0.2 0.2 {}
T {Miller 1.9 pF, 3 kOhm moves the
zero into the left half plane} 2680 -340 0 0 0.2 0.2 {}
