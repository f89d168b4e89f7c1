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
C {devices/iopin.sym} 4750 -700 0 0 {name=p6 lab=drain}
C {devices/iopin.sym} 4750 -750 0 0 {name=p7 lab=base}
C {devices/ipin.sym} -400 450 0 0 {name=p8 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -240 0 0 {name=MCG l=0.3u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 300 0 0 {name=MR0 l=1.4u w=6.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 300 0 0 {name=MS0 l=1.4u w=68u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 300 0 0 {name=MS[4:1] l=1.4u w=68u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 100 0 0 {name=MC0 l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4010 -560 0 0 {name=MA0 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -400 0 0 {name=MA1 l=0.4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 -400 0 1 {name=MA2 l=0.4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 -100 0 1 {name=MA3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 -100 0 0 {name=MA4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 300 0 0 {name=MR3 l=1.4u w=6.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 -560 0 1 {name=MR4 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3500 200 3 0 {name=RS w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -100 0 0 {name=MA5 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -400 0 0 {name=MA6 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4350 -250 1 0 {name=CC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4240 -250 1 0 {name=RZ w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -250 -50 2 0 {name=RSENSE w=4e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3040 -240 0 0 {name=l13 lab=gate}
C {devices/lab_pin.sym} 3120 -240 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 2920 200 0 0 {name=l15 lab=iref}
C {devices/lab_pin.sym} 3340 100 0 0 {name=l16 lab=cascode}
C {devices/lab_pin.sym} 3420 100 0 1 {name=l17 lab=vss}
C {devices/lab_wire.sym} 3420 180 1 0 {name=l18 lab=sink}
C {devices/lab_wire.sym} 3720 -300 1 0 {name=l19 lab=bias_p}
C {devices/lab_wire.sym} 3700 200 0 0 {name=l20 lab=sink_sense}
C {devices/lab_pin.sym} 4220 -400 0 1 {name=l21 lab=in}
C {devices/lab_wire.sym} 4090 -480 0 0 {name=l22 lab=amp_tail}
C {devices/lab_wire.sym} 3920 -250 1 0 {name=l23 lab=amp_mirror}
C {devices/lab_pin.sym} 4500 -250 0 1 {name=l24 lab=cascode}
C {devices/lab_wire.sym} 4140 -215 1 0 {name=l25 lab=stage}
C {devices/lab_wire.sym} 4300 -250 0 0 {name=l26 lab=stage_c}
N -250 -20 -250 0 {}
N -250 -80 -250 -120 {}
N -250 -120 -400 -120 {}
N -400 0 -250 0 {}
N 3120 -210 3120 0 {}
N 3120 0 3120 270 {}
N 3120 -270 3120 -700 {}
N 3120 -700 4750 -700 {}
N 3080 -240 3040 -240 {}
N 2920 270 2920 230 {}
N 2920 230 2920 200 {}
N 2920 230 2860 230 {}
N 2860 230 2860 300 {}
N 2860 380 2860 300 {}
N 2860 300 2880 300 {}
N 2920 300 2920 330 {}
N 2920 330 2920 600 {}
N 3060 380 3060 300 {}
N 3060 300 3080 300 {}
N 3120 300 3120 330 {}
N 3120 330 3120 600 {}
N 3360 380 3360 300 {}
N 3360 300 3380 300 {}
N 3420 300 3420 330 {}
N 3420 330 3420 600 {}
N 3420 270 3420 200 {}
N 3420 200 3420 180 {}
N 3420 70 3420 -750 {}
N 3420 -750 4750 -750 {}
N 3380 100 3340 100 {}
N 3420 200 3470 200 {}
N 3660 380 3660 300 {}
N 3660 300 3680 300 {}
N 3720 300 3720 330 {}
N 3720 330 3720 600 {}
N 2860 380 3060 380 {}
N 3060 380 3360 380 {}
N 3360 380 3660 380 {}
N 3720 -560 3720 -590 {}
N 3720 -590 3720 -800 {}
N 3720 -530 3720 -490 {}
N 3720 -490 3720 -300 {}
N 3720 -490 3820 -490 {}
N 3820 -490 3820 -560 {}
N 3760 -560 3820 -560 {}
N 3820 -560 3990 -560 {}
N 4030 -560 4030 -590 {}
N 4030 -590 4030 -800 {}
N 4030 -530 4030 -480 {}
N 3920 -400 3920 -430 {}
N 3920 -430 3920 -480 {}
N 3920 -480 4030 -480 {}
N 4030 -480 4090 -480 {}
N 4140 -480 4140 -430 {}
N 4140 -400 4140 -430 {}
N 3530 200 3700 200 {}
N 3840 200 3840 -400 {}
N 3840 -400 3880 -400 {}
N 4180 -400 4220 -400 {}
N 3920 -370 3920 -250 {}
N 3920 -200 3920 -130 {}
N 4140 -370 4140 -250 {}
N 4140 -250 4140 -215 {}
N 4140 -180 4140 -130 {}
N 3960 -100 4030 -100 {}
N 4030 -100 4100 -100 {}
N 3920 -200 4030 -200 {}
N 4030 -200 4030 -100 {}
N 3920 -100 3920 -70 {}
N 3920 -70 3920 600 {}
N 4140 -100 4140 -70 {}
N 4140 -70 4140 600 {}
N 4420 -400 4420 -430 {}
N 4420 -430 4420 -800 {}
N 4420 -100 4420 -70 {}
N 4420 -70 4420 600 {}
N 4420 -370 4420 -250 {}
N 4420 -250 4420 -130 {}
N 3820 -560 3820 -640 {}
N 3820 -640 4360 -640 {}
N 4360 -640 4360 -400 {}
N 4360 -400 4380 -400 {}
N 4140 -180 4350 -180 {}
N 4350 -180 4350 -100 {}
N 4350 -100 4380 -100 {}
N 4140 -250 4210 -250 {}
N 4270 -250 4300 -250 {}
N 4380 -250 4420 -250 {}
N 4420 -250 4500 -250 {}
N 3420 180 3420 130 {}
N 3720 -300 3720 270 {}
N 4090 -480 4140 -480 {}
N 3700 200 3840 200 {}
N 3920 -250 3920 -200 {}
N 4140 -215 4140 -180 {}
N 4300 -250 4320 -250 {}
N 4030 -800 4420 -800 {}
N 3720 -800 4030 -800 {}
N 4420 600 4550 600 {}
N 3920 600 4140 600 {}
N 3420 600 3720 600 {}
N 3120 600 3420 600 {}
N 2920 600 3120 600 {}
N 4420 -800 4550 -800 {}
N 4140 600 4420 600 {}
N 3720 600 3920 600 {}
T {Regulated common-gate input stage} -400 -1000 0 0 0.4 0.4 {}
T {Kelvin line from the pad
to the regulator, 80 Ohm} -380 -330 0 0 0.2 0.2 {}
T {Common gate and sinks} 2850 -900 0 0 0.3 0.3 {}
T {gm 2.2 mS at 100 uA,
low Vgs} 3190 -280 0 0 0.2 0.2 {}
T {one finger of the
sink unit, 10 uA} 2940 170 0 0 0.2 0.2 {}
T {95 um2 unit for offset,
Vdsat under 0.2 V} 3140 420 0 0 0.2 0.2 {}
T {95 um2 units matched
to the input sink} 3440 420 0 0 0.2 0.2 {}
T {400 uA at the sink
density of 1 um/uA} 3460 20 0 0 0.2 0.2 {}
T {sense line, the loop
bench injects here} 3460 240 0 0 0.2 0.2 {}
T {10 uA into
PMOS diode} 3740 420 0 0 0.2 0.2 {}
T {5 uA per
finger} 3600 -660 0 0 0.2 0.2 {}
T {Cascode amplifier} 3900 -900 0 0 0.3 0.3 {}
T {10 uA tail} 4070 -620 0 0 0.2 0.2 {}
T {senses the baseline sink drain,
6.4 um2 for 1 mV offset} 3540 -440 0 0 0.2 0.2 {}
T {input reference,
6.4 um2} 4240 -470 0 0 0.2 0.2 {}
T {long L for low offset, wide
to keep MA1 saturated at ff} 3800 -30 0 0 0.2 0.2 {}
T {copy of MA3} 4170 -30 0 0 0.2 0.2 {}
T {20 uA load, output
reaches vdd - 0.15 V} 4460 -460 0 0 0.2 0.2 {}
T {second stage, four MA3 units so
the first stage balances at zero input} 4300 -30 0 0 0.2 0.2 {}
T {Miller 1.9 pF, 3 kOhm moves the
zero into the left half plane} 4180 -340 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=vref}
T {Overflow clamp} 100 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 -560 0 0 {name=MOT l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 430 -590 430 -800 {}
N 430 -560 430 -590 {}
N 390 -560 350 -560 {}
C {devices/lab_pin.sym} 350 -560 0 0 {name=l101 lab=bias_p}
N 430 -530 430 -480 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MOA l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -400 0 1 {name=MOB l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -480 430 -480 {}
N 430 -480 540 -480 {}
C {devices/lab_wire.sym} 480 -480 0 0 {name=l102 lab=ov_tail}
N 320 -430 320 -480 {}
N 320 -400 320 -430 {}
N 540 -430 540 -480 {}
N 540 -400 540 -430 {}
N 280 -400 200 -400 {}
N 200 -400 200 0 {}
N 580 -400 620 -400 {}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l103 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -100 0 1 {name=MOE l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=MOF l=1u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -370 320 -190 {}
N 320 -190 320 -130 {}
N 540 -370 540 -250 {}
N 540 -250 540 -130 {}
N 320 -70 320 600 {}
N 320 -100 320 -70 {}
N 540 -70 540 600 {}
N 540 -100 540 -70 {}
N 360 -100 430 -100 {}
N 430 -100 500 -100 {}
N 430 -100 430 -190 {}
N 430 -190 320 -190 {}
C {devices/lab_wire.sym} 380 -190 0 0 {name=l104 lab=ov_a}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -100 0 0 {name=MOD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 540 -250 660 -250 {}
C {devices/lab_wire.sym} 600 -250 0 0 {name=l105 lab=ov_y}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -220 0 0 {name=MOX l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 660 -220 660 -250 {}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l106 lab=vss}
N 660 -190 660 -160 {}
N 660 -160 720 -160 {}
N 720 -160 780 -160 {}
N 780 -160 840 -160 {}
N 780 -160 780 -130 {}
N 740 -100 720 -100 {}
N 720 -100 720 -160 {}
N 780 -70 780 600 {}
N 780 -100 780 -70 {}
C {devices/lab_wire.sym} 700 -160 0 0 {name=l107 lab=ov_x}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -100 0 1 {name=MOZ l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 840 -160 840 -130 {}
N 840 -70 840 600 {}
N 840 -100 840 -70 {}
N 880 -100 900 -100 {}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l108 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MO3 l=0.13u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 70 1020 0 {}
N 1020 130 1020 600 {}
N 1020 100 1020 130 {}
N 980 100 940 100 {}
C {devices/lab_pin.sym} 940 100 0 0 {name=l109 lab=ov_x}
T {20 uA tail} 450 -620 0 0 0.2 0.2 {}
T {weak inversion, 3.2 um2
each for 1.2 mV offset} 40 -340 0 0 0.2 0.2 {}
T {the vref side carries the
clamp once in passes vref} 600 -460 0 0 0.2 0.2 {}
T {1.5 MOE units: the clamp
starts 15 mV above vref} 380 -40 0 0 0.2 0.2 {}
T {mirror input,
1/160 of MO3} 700 -30 0 0 0.2 0.2 {}
T {opens once ov_y passes
its Vth, so ov_x idles
at vss and MO3 is off} 690 -330 0 0 0.2 0.2 {}
T {holds ov_x
at vss} 900 -170 0 0 0.2 0.2 {}
T {several mA at 0.45 V,
minimum L for least
leakage at ff_hot} 1060 140 0 0 0.2 0.2 {}
T {Common-gate floor} 1300 -900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -560 0 1 {name=MPD l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -560 0 0 {name=MPR l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1360 -590 1360 -800 {}
N 1360 -560 1360 -590 {}
N 1520 -590 1520 -800 {}
N 1520 -560 1520 -590 {}
N 1400 -560 1440 -560 {}
N 1440 -560 1480 -560 {}
N 1440 -560 1440 -500 {}
N 1440 -500 1360 -500 {}
N 1360 -530 1360 -500 {}
C {devices/lab_wire.sym} 1400 -500 0 0 {name=l110 lab=rref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=MRR l=0.3u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 -530 1520 -160 {}
N 1520 -160 1520 -130 {}
C {devices/lab_wire.sym} 1520 -300 0 0 {name=l111 lab=rr}
N 1480 -100 1460 -100 {}
N 1460 -100 1460 -160 {}
N 1460 -160 1520 -160 {}
N 1520 -70 1520 0 {}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 300 0 0 {name=MS1 l=14u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 300 0 0 {name=MS2 l=14u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1360 -500 1360 270 {}
N 1660 270 1660 0 {}
N 1360 330 1360 600 {}
N 1360 300 1360 330 {}
N 1660 330 1660 600 {}
N 1660 300 1660 330 {}
N 1320 300 1280 300 {}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l113 lab=iref}
N 1620 300 1580 300 {}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l114 lab=iref}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -400 0 1 {name=MFO l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -400 0 0 {name=MFM l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1920 -430 1920 -800 {}
N 1920 -400 1920 -430 {}
N 2140 -430 2140 -800 {}
N 2140 -400 2140 -430 {}
N 1960 -400 2030 -400 {}
N 2030 -400 2100 -400 {}
N 2030 -400 2030 -340 {}
N 2030 -340 2140 -340 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MFA l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 100 0 1 {name=MFB l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1920 -370 1920 -250 {}
N 1920 -250 1920 70 {}
N 2140 -370 2140 -340 {}
N 2140 -340 2140 70 {}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2140 100 0 0 {name=l116 lab=vss}
N 1880 100 1840 100 {}
C {devices/lab_pin.sym} 1840 100 0 0 {name=l117 lab=rr}
N 2180 100 2220 100 {}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l118 lab=gate}
N 1920 130 1920 200 {}
N 1920 200 2030 200 {}
N 2030 200 2140 200 {}
N 2140 200 2140 130 {}
C {devices/lab_wire.sym} 2080 200 0 0 {name=l119 lab=ftail}
C {devices/lab_wire.sym} 2140 -200 0 0 {name=l120 lab=fm}
C {sg13g2_pr/sg13_lv_nmos.sym} 2010 300 0 0 {name=MFT l=1.4u w=13.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2030 270 2030 200 {}
N 2030 330 2030 600 {}
N 2030 300 2030 330 {}
N 1990 300 1950 300 {}
C {devices/lab_pin.sym} 1950 300 0 0 {name=l121 lab=iref}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -560 0 0 {name=MPU l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -590 2420 -800 {}
N 2420 -560 2420 -590 {}
N 1920 -250 2300 -250 {}
N 2300 -250 2300 -560 {}
N 2300 -560 2380 -560 {}
C {devices/lab_wire.sym} 2000 -250 0 0 {name=l122 lab=fo}
N 2420 -530 2420 -480 {}
C {devices/lab_pin.sym} 2420 -480 0 1 {name=l123 lab=gate}
T {0.3 to 0.5 uA, the
replica and its return} 1180 380 0 0 0.2 0.2 {}
T {one common-gate finger at 0.4 uA:
rr sits at the gate voltage of about
3 uA, 90 to 130 mV below the idle gate} 1540 -250 0 0 0.2 0.2 {}
T {returns the replica
current to vss} 1680 330 0 0 0.2 0.2 {}
T {20 uA tail} 2060 330 0 0 0.2 0.2 {}
T {wide pair and load in weak
inversion, so the tail keeps its
saturation at 1.08 V} 1780 -170 0 0 0.2 0.2 {}
T {off while the gate
is above rr} 2180 140 0 0 0.2 0.2 {}
T {lifts the gate against
up to 100 uA of the
regulator's pull-down} 2460 -620 0 0 0.2 0.2 {}
N -400 -800 430 -800 {}
N 430 -800 1360 -800 {}
N 1360 -800 1520 -800 {}
N 1520 -800 1920 -800 {}
N 1920 -800 2140 -800 {}
N 2140 -800 2420 -800 {}
N 2420 -800 3720 -800 {}
N -400 600 320 600 {}
N 320 600 540 600 {}
N 540 600 780 600 {}
N 780 600 840 600 {}
N 840 600 1020 600 {}
N 1020 600 1360 600 {}
N 1360 600 1660 600 {}
N 1660 600 2030 600 {}
N 2030 600 2920 600 {}
N -250 0 200 0 {}
N 200 0 1020 0 {}
N 1020 0 1520 0 {}
N 1520 0 1660 0 {}
N 1660 0 3120 0 {}
