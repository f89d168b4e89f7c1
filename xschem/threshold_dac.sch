v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -900 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 0 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -560 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=thr0}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=thr1}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=thr2}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=thr3}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=thr4}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=thr5}
C {devices/opin.sym} 6800 -450 0 0 {name=p10 lab=out}
C {devices/ipin.sym} -200 -200 0 0 {name=p11 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 1 {name=MB[5:1] l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MB6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -780 0 1 {name=MB7 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -780 0 0 {name=MB8 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 500 -300 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -560 0 0 {name=MA1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -560 0 1 {name=MA2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -100 0 1 {name=MA3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -100 0 0 {name=MA4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1060 -200 0 0 {name=C1 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -100 0 0 {name=MN[2:1] l=4u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1520 -300 0 0 {name=R1 w=2e-6 l=90.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1410 -480 1 0 {name=R2 w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1360 -300 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1720 -300 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -780 0 1 {name=MD[8:1] l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -780 0 0 {name=MR[10:1] l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -100 0 0 {name=MP[2:1] l=4u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2220 -360 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -780 0 0 {name=MU0 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -560 0 0 {name=MS0A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -560 0 1 {name=MS0B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -100 0 0 {name=MI0A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -300 0 0 {name=MI0B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 -100 0 0 {name=MI0C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -300 0 0 {name=MI0D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -780 0 0 {name=MU1[1:0] l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -560 0 0 {name=MS1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 -560 0 1 {name=MS1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 -100 0 0 {name=MI1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 -300 0 0 {name=MI1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 -100 0 0 {name=MI1C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 -300 0 0 {name=MI1D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -780 0 0 {name=MU2[3:0] l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -560 0 0 {name=MS2A l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4340 -560 0 1 {name=MS2B l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 -100 0 0 {name=MI2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 -300 0 0 {name=MI2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 -100 0 0 {name=MI2C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 -300 0 0 {name=MI2D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -780 0 0 {name=MU3[7:0] l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -560 0 0 {name=MS3A l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 -560 0 1 {name=MS3B l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4660 -100 0 0 {name=MI3A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 -300 0 0 {name=MI3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4960 -100 0 0 {name=MI3C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4960 -300 0 0 {name=MI3D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -780 0 0 {name=MU4[15:0] l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 -560 0 0 {name=MS4A l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5740 -560 0 1 {name=MS4B l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5360 -100 0 0 {name=MI4A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5360 -300 0 0 {name=MI4B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5660 -100 0 0 {name=MI4C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5660 -300 0 0 {name=MI4D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -780 0 0 {name=MU5[31:0] l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 -560 0 0 {name=MS5A l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6440 -560 0 1 {name=MS5B l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6060 -100 0 0 {name=MI5A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6060 -300 0 0 {name=MI5B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6360 -100 0 0 {name=MI5C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6360 -300 0 0 {name=MI5D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 420 -600 1 0 {name=l12 lab=tail_bias}
C {devices/lab_wire.sym} 860 -650 0 0 {name=l13 lab=tail}
C {devices/lab_wire.sym} 740 -400 1 0 {name=l14 lab=mirror}
C {devices/lab_wire.sym} 1100 -300 0 0 {name=l15 lab=drive}
C {devices/lab_wire.sym} 1280 -600 1 0 {name=l16 lab=bias}
C {devices/lab_wire.sym} 1520 -420 1 0 {name=l17 lab=sense}
C {devices/lab_wire.sym} 1200 -480 0 0 {name=l18 lab=feedback}
C {devices/lab_pin.sym} 1900 -100 0 0 {name=l19 lab=drive}
C {devices/lab_pin.sym} 2360 -400 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 2820 -560 3 0 {name=l21 lab=vdd}
C {devices/lab_wire.sym} 2820 -680 1 0 {name=l22 lab=source0}
C {devices/lab_pin.sym} 2920 -490 3 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2460 -200 0 0 {name=l24 lab=thr0}
C {devices/lab_wire.sym} 2740 -200 0 0 {name=l25 lab=out_gate0}
C {devices/lab_wire.sym} 2980 -260 1 0 {name=l26 lab=dump_gate0}
C {devices/lab_pin.sym} 3520 -560 3 0 {name=l27 lab=vdd}
C {devices/lab_wire.sym} 3520 -680 1 0 {name=l28 lab=source1}
C {devices/lab_pin.sym} 3620 -490 3 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 3160 -200 0 0 {name=l30 lab=thr1}
C {devices/lab_wire.sym} 3440 -200 0 0 {name=l31 lab=out_gate1}
C {devices/lab_wire.sym} 3680 -260 1 0 {name=l32 lab=dump_gate1}
C {devices/lab_pin.sym} 4220 -560 3 0 {name=l33 lab=vdd}
C {devices/lab_wire.sym} 4220 -680 1 0 {name=l34 lab=source2}
C {devices/lab_pin.sym} 4320 -490 3 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 3860 -200 0 0 {name=l36 lab=thr2}
C {devices/lab_wire.sym} 4140 -200 0 0 {name=l37 lab=out_gate2}
C {devices/lab_wire.sym} 4380 -260 1 0 {name=l38 lab=dump_gate2}
C {devices/lab_pin.sym} 4920 -560 3 0 {name=l39 lab=vdd}
C {devices/lab_wire.sym} 4920 -680 1 0 {name=l40 lab=source3}
C {devices/lab_pin.sym} 5020 -490 3 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 4560 -200 0 0 {name=l42 lab=thr3}
C {devices/lab_wire.sym} 4840 -200 0 0 {name=l43 lab=out_gate3}
C {devices/lab_wire.sym} 5080 -260 1 0 {name=l44 lab=dump_gate3}
C {devices/lab_pin.sym} 5620 -560 3 0 {name=l45 lab=vdd}
C {devices/lab_wire.sym} 5620 -680 1 0 {name=l46 lab=source4}
C {devices/lab_pin.sym} 5720 -490 3 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 5260 -200 0 0 {name=l48 lab=thr4}
C {devices/lab_wire.sym} 5540 -200 0 0 {name=l49 lab=out_gate4}
C {devices/lab_wire.sym} 5780 -260 1 0 {name=l50 lab=dump_gate4}
C {devices/lab_pin.sym} 6320 -560 3 0 {name=l51 lab=vdd}
C {devices/lab_wire.sym} 6320 -680 1 0 {name=l52 lab=source5}
C {devices/lab_pin.sym} 6420 -490 3 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 5960 -200 0 0 {name=l54 lab=thr5}
C {devices/lab_wire.sym} 6240 -200 0 0 {name=l55 lab=out_gate5}
C {devices/lab_wire.sym} 6480 -260 1 0 {name=l56 lab=dump_gate5}
N -200 -200 180 -200 {}
N 180 -200 180 -160 {}
N 180 -130 180 -160 {}
N 180 -160 300 -160 {}
N 300 -160 300 -100 {}
N 220 -100 300 -100 {}
N 300 -100 380 -100 {}
N 180 -100 180 -70 {}
N 180 -70 180 0 {}
N 420 -100 420 -70 {}
N 420 -70 420 0 {}
N 420 -780 420 -810 {}
N 420 -810 420 -900 {}
N 660 -780 660 -810 {}
N 660 -810 660 -900 {}
N 460 -780 540 -780 {}
N 540 -780 620 -780 {}
N 420 -750 420 -700 {}
N 420 -700 420 -600 {}
N 420 -400 420 -130 {}
N 420 -700 540 -700 {}
N 540 -700 540 -780 {}
N 420 -400 500 -400 {}
N 500 -400 500 -330 {}
N 500 -270 500 0 {}
N 660 -750 660 -650 {}
N 660 -650 860 -650 {}
N 860 -650 860 -620 {}
N 740 -560 740 -590 {}
N 740 -590 740 -620 {}
N 740 -620 860 -620 {}
N 860 -620 980 -620 {}
N 980 -620 980 -590 {}
N 980 -560 980 -590 {}
N -200 -560 700 -560 {}
N 740 -530 740 -400 {}
N 740 -200 740 -130 {}
N 980 -530 980 -300 {}
N 980 -300 980 -130 {}
N 780 -100 860 -100 {}
N 860 -100 940 -100 {}
N 740 -200 860 -200 {}
N 860 -200 860 -100 {}
N 740 -100 740 -70 {}
N 740 -70 740 0 {}
N 980 -100 980 -70 {}
N 980 -70 980 0 {}
N 980 -300 1060 -300 {}
N 1060 -300 1060 -230 {}
N 1060 -170 1060 0 {}
N 1060 -300 1100 -300 {}
N 1200 -300 1200 -100 {}
N 1200 -100 1240 -100 {}
N 1280 -100 1280 -70 {}
N 1280 -70 1280 0 {}
N 1280 -780 1280 -810 {}
N 1280 -810 1280 -900 {}
N 1520 -780 1520 -810 {}
N 1520 -810 1520 -900 {}
N 1320 -780 1400 -780 {}
N 1400 -780 1480 -780 {}
N 1280 -750 1280 -700 {}
N 1280 -700 1280 -600 {}
N 1280 -400 1280 -130 {}
N 1280 -700 1400 -700 {}
N 1400 -700 1400 -780 {}
N 1520 -750 1520 -480 {}
N 1520 -480 1520 -420 {}
N 1520 -270 1520 0 {}
N 1520 -480 1440 -480 {}
N 1380 -480 1200 -480 {}
N 1080 -480 1080 -560 {}
N 1080 -560 1020 -560 {}
N 1280 -400 1360 -400 {}
N 1360 -400 1360 -330 {}
N 1360 -270 1360 0 {}
N 1520 -400 1720 -400 {}
N 1720 -400 1720 -330 {}
N 1720 -270 1720 0 {}
N 1900 -100 1940 -100 {}
N 1980 -100 1980 -70 {}
N 1980 -70 1980 0 {}
N 1980 -130 1980 -450 {}
N 1980 -450 2220 -450 {}
N 2220 -450 2220 -390 {}
N 2220 -330 2220 0 {}
N 1400 -780 1400 -840 {}
N 1400 -840 2740 -840 {}
N 2220 -450 2720 -450 {}
N 2360 -400 2370 -400 {}
N 2740 -840 2740 -780 {}
N 2740 -780 2780 -780 {}
N 2740 -840 3440 -840 {}
N 2820 -780 2820 -810 {}
N 2820 -810 2820 -900 {}
N 2820 -750 2820 -680 {}
N 2720 -590 2720 -620 {}
N 2720 -620 2820 -620 {}
N 2820 -620 2920 -620 {}
N 2920 -620 2920 -590 {}
N 2720 -560 2820 -560 {}
N 2820 -560 2920 -560 {}
N 2720 -530 2720 -450 {}
N 2920 -530 2920 -490 {}
N 2720 -450 3420 -450 {}
N 2370 -400 2580 -400 {}
N 2540 -300 2500 -300 {}
N 2500 -300 2500 -200 {}
N 2500 -200 2500 -100 {}
N 2500 -100 2540 -100 {}
N 2500 -200 2460 -200 {}
N 2580 -270 2580 -200 {}
N 2580 -200 2580 -130 {}
N 2580 -300 2580 -330 {}
N 2580 -330 2580 -400 {}
N 2580 -100 2580 -70 {}
N 2580 -70 2580 0 {}
N 2580 -200 2660 -200 {}
N 2660 -200 2740 -200 {}
N 2660 -200 2660 -560 {}
N 2660 -560 2680 -560 {}
N 2840 -300 2800 -300 {}
N 2800 -300 2800 -200 {}
N 2800 -200 2800 -100 {}
N 2800 -100 2840 -100 {}
N 2880 -270 2880 -200 {}
N 2880 -200 2880 -130 {}
N 2880 -300 2880 -330 {}
N 2880 -330 2880 -400 {}
N 2880 -100 2880 -70 {}
N 2880 -70 2880 0 {}
N 2880 -200 2980 -200 {}
N 2980 -200 2980 -260 {}
N 2980 -560 2960 -560 {}
N 3440 -840 3440 -780 {}
N 3440 -780 3480 -780 {}
N 3440 -840 4140 -840 {}
N 3520 -780 3520 -810 {}
N 3520 -810 3520 -900 {}
N 3520 -750 3520 -680 {}
N 3420 -590 3420 -620 {}
N 3420 -620 3520 -620 {}
N 3520 -620 3620 -620 {}
N 3620 -620 3620 -590 {}
N 3420 -560 3520 -560 {}
N 3520 -560 3620 -560 {}
N 3420 -530 3420 -450 {}
N 3620 -530 3620 -490 {}
N 3420 -450 4120 -450 {}
N 3070 -400 3280 -400 {}
N 3240 -300 3200 -300 {}
N 3200 -300 3200 -200 {}
N 3200 -200 3200 -100 {}
N 3200 -100 3240 -100 {}
N 3200 -200 3160 -200 {}
N 3280 -270 3280 -200 {}
N 3280 -200 3280 -130 {}
N 3280 -300 3280 -330 {}
N 3280 -330 3280 -400 {}
N 3280 -100 3280 -70 {}
N 3280 -70 3280 0 {}
N 3280 -200 3360 -200 {}
N 3360 -200 3440 -200 {}
N 3360 -200 3360 -560 {}
N 3360 -560 3380 -560 {}
N 3540 -300 3500 -300 {}
N 3500 -300 3500 -200 {}
N 3500 -200 3500 -100 {}
N 3500 -100 3540 -100 {}
N 3580 -270 3580 -200 {}
N 3580 -200 3580 -130 {}
N 3580 -300 3580 -330 {}
N 3580 -330 3580 -400 {}
N 3580 -100 3580 -70 {}
N 3580 -70 3580 0 {}
N 3580 -200 3680 -200 {}
N 3680 -200 3680 -260 {}
N 3680 -560 3660 -560 {}
N 4140 -840 4140 -780 {}
N 4140 -780 4180 -780 {}
N 4140 -840 4840 -840 {}
N 4220 -780 4220 -810 {}
N 4220 -810 4220 -900 {}
N 4220 -750 4220 -680 {}
N 4120 -590 4120 -620 {}
N 4120 -620 4220 -620 {}
N 4220 -620 4320 -620 {}
N 4320 -620 4320 -590 {}
N 4120 -560 4220 -560 {}
N 4220 -560 4320 -560 {}
N 4120 -530 4120 -450 {}
N 4320 -530 4320 -490 {}
N 4120 -450 4820 -450 {}
N 3770 -400 3980 -400 {}
N 3940 -300 3900 -300 {}
N 3900 -300 3900 -200 {}
N 3900 -200 3900 -100 {}
N 3900 -100 3940 -100 {}
N 3900 -200 3860 -200 {}
N 3980 -270 3980 -200 {}
N 3980 -200 3980 -130 {}
N 3980 -300 3980 -330 {}
N 3980 -330 3980 -400 {}
N 3980 -100 3980 -70 {}
N 3980 -70 3980 0 {}
N 3980 -200 4060 -200 {}
N 4060 -200 4140 -200 {}
N 4060 -200 4060 -560 {}
N 4060 -560 4080 -560 {}
N 4240 -300 4200 -300 {}
N 4200 -300 4200 -200 {}
N 4200 -200 4200 -100 {}
N 4200 -100 4240 -100 {}
N 4280 -270 4280 -200 {}
N 4280 -200 4280 -130 {}
N 4280 -300 4280 -330 {}
N 4280 -330 4280 -400 {}
N 4280 -100 4280 -70 {}
N 4280 -70 4280 0 {}
N 4280 -200 4380 -200 {}
N 4380 -200 4380 -260 {}
N 4380 -560 4360 -560 {}
N 4840 -840 4840 -780 {}
N 4840 -780 4880 -780 {}
N 4840 -840 5540 -840 {}
N 4920 -780 4920 -810 {}
N 4920 -810 4920 -900 {}
N 4920 -750 4920 -680 {}
N 4820 -590 4820 -620 {}
N 4820 -620 4920 -620 {}
N 4920 -620 5020 -620 {}
N 5020 -620 5020 -590 {}
N 4820 -560 4920 -560 {}
N 4920 -560 5020 -560 {}
N 4820 -530 4820 -450 {}
N 5020 -530 5020 -490 {}
N 4820 -450 5520 -450 {}
N 4470 -400 4680 -400 {}
N 4640 -300 4600 -300 {}
N 4600 -300 4600 -200 {}
N 4600 -200 4600 -100 {}
N 4600 -100 4640 -100 {}
N 4600 -200 4560 -200 {}
N 4680 -270 4680 -200 {}
N 4680 -200 4680 -130 {}
N 4680 -300 4680 -330 {}
N 4680 -330 4680 -400 {}
N 4680 -100 4680 -70 {}
N 4680 -70 4680 0 {}
N 4680 -200 4760 -200 {}
N 4760 -200 4840 -200 {}
N 4760 -200 4760 -560 {}
N 4760 -560 4780 -560 {}
N 4940 -300 4900 -300 {}
N 4900 -300 4900 -200 {}
N 4900 -200 4900 -100 {}
N 4900 -100 4940 -100 {}
N 4980 -270 4980 -200 {}
N 4980 -200 4980 -130 {}
N 4980 -300 4980 -330 {}
N 4980 -330 4980 -400 {}
N 4980 -100 4980 -70 {}
N 4980 -70 4980 0 {}
N 4980 -200 5080 -200 {}
N 5080 -200 5080 -260 {}
N 5080 -560 5060 -560 {}
N 5540 -840 5540 -780 {}
N 5540 -780 5580 -780 {}
N 5540 -840 6240 -840 {}
N 5620 -780 5620 -810 {}
N 5620 -810 5620 -900 {}
N 5620 -750 5620 -680 {}
N 5520 -590 5520 -620 {}
N 5520 -620 5620 -620 {}
N 5620 -620 5720 -620 {}
N 5720 -620 5720 -590 {}
N 5520 -560 5620 -560 {}
N 5620 -560 5720 -560 {}
N 5520 -530 5520 -450 {}
N 5720 -530 5720 -490 {}
N 5520 -450 6220 -450 {}
N 5170 -400 5380 -400 {}
N 5340 -300 5300 -300 {}
N 5300 -300 5300 -200 {}
N 5300 -200 5300 -100 {}
N 5300 -100 5340 -100 {}
N 5300 -200 5260 -200 {}
N 5380 -270 5380 -200 {}
N 5380 -200 5380 -130 {}
N 5380 -300 5380 -330 {}
N 5380 -330 5380 -400 {}
N 5380 -100 5380 -70 {}
N 5380 -70 5380 0 {}
N 5380 -200 5460 -200 {}
N 5460 -200 5540 -200 {}
N 5460 -200 5460 -560 {}
N 5460 -560 5480 -560 {}
N 5640 -300 5600 -300 {}
N 5600 -300 5600 -200 {}
N 5600 -200 5600 -100 {}
N 5600 -100 5640 -100 {}
N 5680 -270 5680 -200 {}
N 5680 -200 5680 -130 {}
N 5680 -300 5680 -330 {}
N 5680 -330 5680 -400 {}
N 5680 -100 5680 -70 {}
N 5680 -70 5680 0 {}
N 5680 -200 5780 -200 {}
N 5780 -200 5780 -260 {}
N 5780 -560 5760 -560 {}
N 6240 -840 6240 -780 {}
N 6240 -780 6280 -780 {}
N 6320 -780 6320 -810 {}
N 6320 -810 6320 -900 {}
N 6320 -750 6320 -680 {}
N 6220 -590 6220 -620 {}
N 6220 -620 6320 -620 {}
N 6320 -620 6420 -620 {}
N 6420 -620 6420 -590 {}
N 6220 -560 6320 -560 {}
N 6320 -560 6420 -560 {}
N 6220 -530 6220 -450 {}
N 6420 -530 6420 -490 {}
N 6220 -450 6800 -450 {}
N 5870 -400 6080 -400 {}
N 6040 -300 6000 -300 {}
N 6000 -300 6000 -200 {}
N 6000 -200 6000 -100 {}
N 6000 -100 6040 -100 {}
N 6000 -200 5960 -200 {}
N 6080 -270 6080 -200 {}
N 6080 -200 6080 -130 {}
N 6080 -300 6080 -330 {}
N 6080 -330 6080 -400 {}
N 6080 -100 6080 -70 {}
N 6080 -70 6080 0 {}
N 6080 -200 6160 -200 {}
N 6160 -200 6240 -200 {}
N 6160 -200 6160 -560 {}
N 6160 -560 6180 -560 {}
N 6340 -300 6300 -300 {}
N 6300 -300 6300 -200 {}
N 6300 -200 6300 -100 {}
N 6300 -100 6340 -100 {}
N 6380 -270 6380 -200 {}
N 6380 -200 6380 -130 {}
N 6380 -300 6380 -330 {}
N 6380 -330 6380 -400 {}
N 6380 -100 6380 -70 {}
N 6380 -70 6380 0 {}
N 6380 -200 6480 -200 {}
N 6480 -200 6480 -260 {}
N 6480 -560 6460 -560 {}
N -200 -900 420 -900 {}
N -200 0 180 0 {}
N 180 -160 180 -130 {}
N 420 -600 420 -400 {}
N 740 -400 740 -200 {}
N 1100 -300 1200 -300 {}
N 1280 -600 1280 -400 {}
N 1520 -420 1520 -400 {}
N 1200 -480 1080 -480 {}
N 2820 -680 2820 -620 {}
N 2880 -400 3070 -400 {}
N 2580 -400 2880 -400 {}
N 2740 -200 2800 -200 {}
N 2980 -260 2980 -560 {}
N 3520 -680 3520 -620 {}
N 3580 -400 3770 -400 {}
N 3280 -400 3580 -400 {}
N 3440 -200 3500 -200 {}
N 3680 -260 3680 -560 {}
N 4220 -680 4220 -620 {}
N 4280 -400 4470 -400 {}
N 3980 -400 4280 -400 {}
N 4140 -200 4200 -200 {}
N 4380 -260 4380 -560 {}
N 4920 -680 4920 -620 {}
N 4980 -400 5170 -400 {}
N 4680 -400 4980 -400 {}
N 4840 -200 4900 -200 {}
N 5080 -260 5080 -560 {}
N 5620 -680 5620 -620 {}
N 5380 -400 5680 -400 {}
N 5540 -200 5600 -200 {}
N 5780 -260 5780 -560 {}
N 6320 -680 6320 -620 {}
N 6080 -400 6380 -400 {}
N 6240 -200 6300 -200 {}
N 6480 -260 6480 -560 {}
N 4920 -900 5620 -900 {}
N 660 -900 1280 -900 {}
N 420 -900 660 -900 {}
N 3580 0 3980 0 {}
N 1980 0 2220 0 {}
N 1360 0 1520 0 {}
N 1060 0 1280 0 {}
N 420 0 500 0 {}
N 180 0 420 0 {}
N 1520 -400 1520 -330 {}
N 5680 -400 5870 -400 {}
N 6320 -900 6700 -900 {}
N 5620 -900 6320 -900 {}
N 1280 -900 1520 -900 {}
N 4980 0 5380 0 {}
N 4680 0 4980 0 {}
N 4280 0 4680 0 {}
N 3980 0 4280 0 {}
N 2880 0 3280 0 {}
N 2580 0 2880 0 {}
N 2220 0 2580 0 {}
N 1720 0 1980 0 {}
N 1520 0 1720 0 {}
N 1280 0 1360 0 {}
N 740 0 980 0 {}
N 500 0 740 0 {}
N 4220 -900 4920 -900 {}
N 3520 -900 4220 -900 {}
N 2820 -900 3520 -900 {}
N 1520 -900 2820 -900 {}
N 5380 0 5680 0 {}
N 3280 0 3580 0 {}
N 980 0 1060 0 {}
N 5680 0 6080 0 {}
N 6380 0 6700 0 {}
N 6080 0 6380 0 {}
T {Threshold current DAC} -200 -1080 0 0 0.4 0.4 {}
T {Amplifier bias} 0 -1000 0 0 0.3 0.3 {}
T {iref termination,
5 units} -10 -80 0 0 0.2 0.2 {}
T {one unit,
2 uA tail} 430 -210 0 0 0.2 0.2 {}
T {wide for tail headroom
at 1.08 V} 210 -700 0 0 0.2 0.2 {}
T {copy of MB7} 700 -850 0 0 0.2 0.2 {}
T {tail bias line} 520 -250 0 0 0.2 0.2 {}
T {Error amplifier} 700 -1000 0 0 0.3 0.3 {}
T {near weak inversion,
body at source} 560 -500 0 0 0.2 0.2 {}
T {matches MA1} 1035 -520 0 0 0.2 0.2 {}
T {Vgs close to MN
at its density} 570 -40 0 0 0.2 0.2 {}
T {matches MA3} 1000 -40 0 0 0.2 0.2 {}
T {2.4 pF dominant pole,
65 deg margin} 1030 -160 0 0 0.2 0.2 {}
T {Reference} 1260 -1000 0 0 0.3 0.3 {}
T {4 LSB unit, long L
for pedestal match} 1300 -60 0 0 0.2 0.2 {}
T {DAC unit,
8 in the diode} 1120 -700 0 0 0.2 0.2 {}
T {DAC unit,
10 into R1} 1560 -720 0 0 0.2 0.2 {}
T {0.3 V / 25.4 uA, 10 LSB
of 0.25 p.e. (10.03 uA peak, tt)} 1540 -230 0 0 0.2 0.2 {}
T {loop-break point
for the loop bench} 1320 -560 0 0 0.2 0.2 {}
T {gate line
across the array} 1380 -250 0 0 0.2 0.2 {}
T {sense line} 1740 -250 0 0 0.2 0.2 {}
T {Pedestal, 8 LSB} 1860 -1000 0 0 0.3 0.3 {}
T {copy of MN unit,
saturated at 0.3 V} 2000 -60 0 0 0.2 0.2 {}
T {output line} 2240 -310 0 0 0.2 0.2 {}
T {Bit 0, 1 unit} 2470 -770 0 0 0.3 0.3 {}
T {8 um2 unit,
0.8 percent sigma} 2890 -800 0 0 0.2 0.2 {}
T {width in proportion
to bit current} 2470 -610 0 0 0.2 0.2 {}
T {dump switch,
same as MS0A} 2990 -620 0 0 0.2 0.2 {}
T {minimum
inverters} 3000 -170 0 0 0.2 0.2 {}
T {Bit 1, 2 units} 3170 -770 0 0 0.3 0.3 {}
T {8 um2 unit,
0.8 percent sigma} 3590 -800 0 0 0.2 0.2 {}
T {width in proportion
to bit current} 3170 -610 0 0 0.2 0.2 {}
T {dump switch,
same as MS1A} 3690 -620 0 0 0.2 0.2 {}
T {minimum
inverters} 3700 -170 0 0 0.2 0.2 {}
T {Bit 2, 4 units} 3870 -770 0 0 0.3 0.3 {}
T {8 um2 unit,
0.8 percent sigma} 4290 -800 0 0 0.2 0.2 {}
T {width in proportion
to bit current} 3870 -610 0 0 0.2 0.2 {}
T {dump switch,
same as MS2A} 4390 -620 0 0 0.2 0.2 {}
T {minimum
inverters} 4400 -170 0 0 0.2 0.2 {}
T {Bit 3, 8 units} 4570 -770 0 0 0.3 0.3 {}
T {8 um2 unit,
0.8 percent sigma} 4990 -800 0 0 0.2 0.2 {}
T {width in proportion
to bit current} 4570 -610 0 0 0.2 0.2 {}
T {dump switch,
same as MS3A} 5090 -620 0 0 0.2 0.2 {}
T {minimum
inverters} 5100 -170 0 0 0.2 0.2 {}
T {Bit 4, 16 units} 5270 -770 0 0 0.3 0.3 {}
T {8 um2 unit,
0.8 percent sigma} 5690 -800 0 0 0.2 0.2 {}
T {width in proportion
to bit current} 5270 -610 0 0 0.2 0.2 {}
T {dump switch,
same as MS4A} 5790 -620 0 0 0.2 0.2 {}
T {minimum
inverters} 5800 -170 0 0 0.2 0.2 {}
T {Bit 5, 32 units} 5970 -770 0 0 0.3 0.3 {}
T {8 um2 unit,
0.8 percent sigma} 6390 -800 0 0 0.2 0.2 {}
T {width in proportion
to bit current} 5970 -610 0 0 0.2 0.2 {}
T {dump switch,
same as MS5A} 6490 -620 0 0 0.2 0.2 {}
T {minimum
inverters} 6500 -170 0 0 0.2 0.2 {}
