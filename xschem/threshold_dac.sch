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
C {devices/ipin.sym} -200 380 0 0 {name=p20 lab=trim0}
C {devices/ipin.sym} -200 420 0 0 {name=p21 lab=trim1}
C {devices/ipin.sym} -200 460 0 0 {name=p22 lab=trim2}
C {devices/ipin.sym} -200 500 0 0 {name=p23 lab=trim3}
C {devices/ipin.sym} -200 540 0 0 {name=p24 lab=trim4}
C {devices/ipin.sym} -200 600 0 0 {name=p25 lab=hold}
C {devices/opin.sym} 10960 -450 0 0 {name=p10 lab=out}
C {devices/opin.sym} 16540 -600 0 0 {name=p13 lab=hyst}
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
C {sg13g2_pr/rppd.sym} 1520 -300 0 0 {name=R1 w=2e-6 l=88.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1410 -480 1 0 {name=R2 w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1360 -300 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1720 -300 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -780 0 1 {name=MD[8:1] l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -780 0 0 {name=MR[10:1] l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
for the trim sink} 1300 -60 0 0 0.2 0.2 {}
T {DAC unit,
8 in the diode} 1120 -700 0 0 0.2 0.2 {}
T {DAC unit,
10 into R1} 1560 -720 0 0 0.2 0.2 {}
T {0.3 V / 25.9 uA, 10 LSB
of 0.25 p.e. (10.36 uA peak, tt)} 1540 -230 0 0 0.2 0.2 {}
T {loop-break point
for the loop bench} 1320 -560 0 0 0.2 0.2 {}
T {gate line
across the array} 1380 -250 0 0 0.2 0.2 {}
T {sense line} 1740 -250 0 0 0.2 0.2 {}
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

C {sg13g2_pr/sg13_lv_pmos.sym} 7300 -780 0 0 {name=MT0 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 -560 0 0 {name=MTS0A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7440 -560 0 1 {name=MTS0B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7060 -100 0 0 {name=MTI0A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7060 -300 0 0 {name=MTI0B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7360 -100 0 0 {name=MTI0C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7360 -300 0 0 {name=MTI0D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 7320 -560 3 0 {name=l201 lab=vdd}
C {devices/lab_wire.sym} 7320 -680 1 0 {name=l202 lab=trim_source0}
C {devices/lab_pin.sym} 7420 -490 3 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 6960 -200 0 0 {name=l204 lab=trim0}
C {devices/lab_wire.sym} 7240 -200 0 0 {name=l205 lab=trim_out_gate0}
C {devices/lab_wire.sym} 7480 -260 1 0 {name=l206 lab=trim_dump_gate0}
N 7240 -840 7240 -780 {}
N 7240 -780 7280 -780 {}
N 7320 -780 7320 -810 {}
N 7320 -810 7320 -900 {}
N 7320 -750 7320 -680 {}
N 7220 -590 7220 -620 {}
N 7220 -620 7320 -620 {}
N 7320 -620 7420 -620 {}
N 7420 -620 7420 -590 {}
N 7220 -560 7320 -560 {}
N 7320 -560 7420 -560 {}
N 7220 -530 7220 -450 {}
N 7420 -530 7420 -490 {}
N 7040 -300 7000 -300 {}
N 7000 -300 7000 -200 {}
N 7000 -200 7000 -100 {}
N 7000 -100 7040 -100 {}
N 7000 -200 6960 -200 {}
N 7080 -270 7080 -200 {}
N 7080 -200 7080 -130 {}
N 7080 -300 7080 -330 {}
N 7080 -330 7080 -400 {}
N 7080 -100 7080 -70 {}
N 7080 -70 7080 0 {}
N 7080 -200 7160 -200 {}
N 7160 -200 7240 -200 {}
N 7160 -200 7160 -560 {}
N 7160 -560 7180 -560 {}
N 7340 -300 7300 -300 {}
N 7300 -300 7300 -200 {}
N 7300 -200 7300 -100 {}
N 7300 -100 7340 -100 {}
N 7380 -270 7380 -200 {}
N 7380 -200 7380 -130 {}
N 7380 -300 7380 -330 {}
N 7380 -330 7380 -400 {}
N 7380 -100 7380 -70 {}
N 7380 -70 7380 0 {}
N 7380 -200 7480 -200 {}
N 7480 -200 7480 -260 {}
N 7480 -560 7460 -560 {}
N 7320 -680 7320 -620 {}
N 7240 -200 7300 -200 {}
N 7480 -260 7480 -560 {}
T {Trim 0, quarter LSB} 6970 -770 0 0 0.3 0.3 {}
T {one unit at four times
the length} 7390 -800 0 0 0.2 0.2 {}
T {switches and inverters
as in bit 0} 6970 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 -780 0 0 {name=MT1[1:0] l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7900 -560 0 0 {name=MTS1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8140 -560 0 1 {name=MTS1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7760 -100 0 0 {name=MTI1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7760 -300 0 0 {name=MTI1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8060 -100 0 0 {name=MTI1C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8060 -300 0 0 {name=MTI1D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 8020 -560 3 0 {name=l207 lab=vdd}
C {devices/lab_wire.sym} 8020 -680 1 0 {name=l208 lab=trim_source1}
C {devices/lab_pin.sym} 8120 -490 3 0 {name=l209 lab=vss}
C {devices/lab_pin.sym} 7660 -200 0 0 {name=l210 lab=trim1}
C {devices/lab_wire.sym} 7940 -200 0 0 {name=l211 lab=trim_out_gate1}
C {devices/lab_wire.sym} 8180 -260 1 0 {name=l212 lab=trim_dump_gate1}
N 7940 -840 7940 -780 {}
N 7940 -780 7980 -780 {}
N 8020 -780 8020 -810 {}
N 8020 -810 8020 -900 {}
N 8020 -750 8020 -680 {}
N 7920 -590 7920 -620 {}
N 7920 -620 8020 -620 {}
N 8020 -620 8120 -620 {}
N 8120 -620 8120 -590 {}
N 7920 -560 8020 -560 {}
N 8020 -560 8120 -560 {}
N 7920 -530 7920 -450 {}
N 8120 -530 8120 -490 {}
N 7740 -300 7700 -300 {}
N 7700 -300 7700 -200 {}
N 7700 -200 7700 -100 {}
N 7700 -100 7740 -100 {}
N 7700 -200 7660 -200 {}
N 7780 -270 7780 -200 {}
N 7780 -200 7780 -130 {}
N 7780 -300 7780 -330 {}
N 7780 -330 7780 -400 {}
N 7780 -100 7780 -70 {}
N 7780 -70 7780 0 {}
N 7780 -200 7860 -200 {}
N 7860 -200 7940 -200 {}
N 7860 -200 7860 -560 {}
N 7860 -560 7880 -560 {}
N 8040 -300 8000 -300 {}
N 8000 -300 8000 -200 {}
N 8000 -200 8000 -100 {}
N 8000 -100 8040 -100 {}
N 8080 -270 8080 -200 {}
N 8080 -200 8080 -130 {}
N 8080 -300 8080 -330 {}
N 8080 -330 8080 -400 {}
N 8080 -100 8080 -70 {}
N 8080 -70 8080 0 {}
N 8080 -200 8180 -200 {}
N 8180 -200 8180 -260 {}
N 8180 -560 8160 -560 {}
N 8020 -680 8020 -620 {}
N 7940 -200 8000 -200 {}
N 8180 -260 8180 -560 {}
T {Trim 1, half LSB} 7670 -770 0 0 0.3 0.3 {}
T {two of MT0} 8090 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8700 -780 0 0 {name=MT2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8600 -560 0 0 {name=MTS2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8840 -560 0 1 {name=MTS2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8460 -100 0 0 {name=MTI2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8460 -300 0 0 {name=MTI2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8760 -100 0 0 {name=MTI2C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8760 -300 0 0 {name=MTI2D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 8720 -560 3 0 {name=l213 lab=vdd}
C {devices/lab_wire.sym} 8720 -680 1 0 {name=l214 lab=trim_source2}
C {devices/lab_pin.sym} 8820 -490 3 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 8360 -200 0 0 {name=l216 lab=trim2}
C {devices/lab_wire.sym} 8640 -200 0 0 {name=l217 lab=trim_out_gate2}
C {devices/lab_wire.sym} 8880 -260 1 0 {name=l218 lab=trim_dump_gate2}
N 8640 -840 8640 -780 {}
N 8640 -780 8680 -780 {}
N 8720 -780 8720 -810 {}
N 8720 -810 8720 -900 {}
N 8720 -750 8720 -680 {}
N 8620 -590 8620 -620 {}
N 8620 -620 8720 -620 {}
N 8720 -620 8820 -620 {}
N 8820 -620 8820 -590 {}
N 8620 -560 8720 -560 {}
N 8720 -560 8820 -560 {}
N 8620 -530 8620 -450 {}
N 8820 -530 8820 -490 {}
N 8440 -300 8400 -300 {}
N 8400 -300 8400 -200 {}
N 8400 -200 8400 -100 {}
N 8400 -100 8440 -100 {}
N 8400 -200 8360 -200 {}
N 8480 -270 8480 -200 {}
N 8480 -200 8480 -130 {}
N 8480 -300 8480 -330 {}
N 8480 -330 8480 -400 {}
N 8480 -100 8480 -70 {}
N 8480 -70 8480 0 {}
N 8480 -200 8560 -200 {}
N 8560 -200 8640 -200 {}
N 8560 -200 8560 -560 {}
N 8560 -560 8580 -560 {}
N 8740 -300 8700 -300 {}
N 8700 -300 8700 -200 {}
N 8700 -200 8700 -100 {}
N 8700 -100 8740 -100 {}
N 8780 -270 8780 -200 {}
N 8780 -200 8780 -130 {}
N 8780 -300 8780 -330 {}
N 8780 -330 8780 -400 {}
N 8780 -100 8780 -70 {}
N 8780 -70 8780 0 {}
N 8780 -200 8880 -200 {}
N 8880 -200 8880 -260 {}
N 8880 -560 8860 -560 {}
N 8720 -680 8720 -620 {}
N 8640 -200 8700 -200 {}
N 8880 -260 8880 -560 {}
T {Trim 2, 1 unit} 8370 -770 0 0 0.3 0.3 {}
T {DAC unit} 8790 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9400 -780 0 0 {name=MT3[1:0] l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9300 -560 0 0 {name=MTS3A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9540 -560 0 1 {name=MTS3B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9160 -100 0 0 {name=MTI3A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9160 -300 0 0 {name=MTI3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9460 -100 0 0 {name=MTI3C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9460 -300 0 0 {name=MTI3D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 9420 -560 3 0 {name=l219 lab=vdd}
C {devices/lab_wire.sym} 9420 -680 1 0 {name=l220 lab=trim_source3}
C {devices/lab_pin.sym} 9520 -490 3 0 {name=l221 lab=vss}
C {devices/lab_pin.sym} 9060 -200 0 0 {name=l222 lab=trim3}
C {devices/lab_wire.sym} 9340 -200 0 0 {name=l223 lab=trim_out_gate3}
C {devices/lab_wire.sym} 9580 -260 1 0 {name=l224 lab=trim_dump_gate3}
N 9340 -840 9340 -780 {}
N 9340 -780 9380 -780 {}
N 9420 -780 9420 -810 {}
N 9420 -810 9420 -900 {}
N 9420 -750 9420 -680 {}
N 9320 -590 9320 -620 {}
N 9320 -620 9420 -620 {}
N 9420 -620 9520 -620 {}
N 9520 -620 9520 -590 {}
N 9320 -560 9420 -560 {}
N 9420 -560 9520 -560 {}
N 9320 -530 9320 -450 {}
N 9520 -530 9520 -490 {}
N 9140 -300 9100 -300 {}
N 9100 -300 9100 -200 {}
N 9100 -200 9100 -100 {}
N 9100 -100 9140 -100 {}
N 9100 -200 9060 -200 {}
N 9180 -270 9180 -200 {}
N 9180 -200 9180 -130 {}
N 9180 -300 9180 -330 {}
N 9180 -330 9180 -400 {}
N 9180 -100 9180 -70 {}
N 9180 -70 9180 0 {}
N 9180 -200 9260 -200 {}
N 9260 -200 9340 -200 {}
N 9260 -200 9260 -560 {}
N 9260 -560 9280 -560 {}
N 9440 -300 9400 -300 {}
N 9400 -300 9400 -200 {}
N 9400 -200 9400 -100 {}
N 9400 -100 9440 -100 {}
N 9480 -270 9480 -200 {}
N 9480 -200 9480 -130 {}
N 9480 -300 9480 -330 {}
N 9480 -330 9480 -400 {}
N 9480 -100 9480 -70 {}
N 9480 -70 9480 0 {}
N 9480 -200 9580 -200 {}
N 9580 -200 9580 -260 {}
N 9580 -560 9560 -560 {}
N 9420 -680 9420 -620 {}
N 9340 -200 9400 -200 {}
N 9580 -260 9580 -560 {}
T {Trim 3, 2 units} 9070 -770 0 0 0.3 0.3 {}
T {DAC units} 9490 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9860 -100 0 0 {name=MTI4A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9860 -300 0 0 {name=MTI4B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 10160 -100 0 0 {name=MTI4C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 10160 -300 0 0 {name=MTI4D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 9760 -200 0 0 {name=l225 lab=trim4}
C {devices/lab_wire.sym} 10040 -200 0 0 {name=l226 lab=trim_out_gate4}
C {devices/lab_wire.sym} 10280 -260 1 0 {name=l227 lab=trim_dump_gate4}
N 9840 -300 9800 -300 {}
N 9800 -300 9800 -200 {}
N 9800 -200 9800 -100 {}
N 9800 -100 9840 -100 {}
N 9800 -200 9760 -200 {}
N 9880 -270 9880 -200 {}
N 9880 -200 9880 -130 {}
N 9880 -300 9880 -330 {}
N 9880 -330 9880 -400 {}
N 9880 -100 9880 -70 {}
N 9880 -70 9880 0 {}
N 9880 -200 9960 -200 {}
N 9960 -200 10040 -200 {}
N 10140 -300 10100 -300 {}
N 10100 -300 10100 -200 {}
N 10100 -200 10100 -100 {}
N 10100 -100 10140 -100 {}
N 10180 -270 10180 -200 {}
N 10180 -200 10180 -130 {}
N 10180 -300 10180 -330 {}
N 10180 -330 10180 -400 {}
N 10180 -100 10180 -70 {}
N 10180 -70 10180 0 {}
N 10180 -200 10280 -200 {}
N 10280 -200 10280 -260 {}
N 10040 -200 10100 -200 {}
T {Trim 4, 4 LSB sink} 9770 -770 0 0 0.3 0.3 {}
T {sign bit, weight -16
in quarter LSB} 9770 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10520 -100 0 0 {name=MT4 l=4u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 10460 -100 0 0 {name=l228 lab=drive}
N 10460 -100 10500 -100 {}
N 10540 -100 10540 -70 {}
N 10540 -70 10540 0 {}
T {copy of MN unit} 10560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10420 -300 0 0 {name=MTS4A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 10660 -300 0 1 {name=MTS4B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 10440 -270 10540 -270 {}
N 10540 -270 10640 -270 {}
N 10540 -270 10540 -200 {}
N 10540 -200 10540 -130 {}
C {devices/lab_wire.sym} 10540 -200 1 0 {name=l229 lab=trim_sink}
N 10440 -300 10540 -300 {}
N 10540 -300 10640 -300 {}
C {devices/lab_pin.sym} 10540 -300 3 0 {name=l230 lab=vss}
N 10440 -330 10440 -450 {}
N 10640 -330 10640 -380 {}
C {devices/lab_pin.sym} 10640 -380 1 0 {name=l231 lab=vdd}
N 10400 -300 10320 -300 {}
N 10320 -300 10320 -200 {}
C {devices/lab_pin.sym} 10320 -200 0 1 {name=l232 lab=trim_dump_gate4}
N 10680 -300 10720 -300 {}
C {devices/lab_pin.sym} 10720 -300 0 0 {name=l233 lab=trim_out_gate4}
T {NMOS switches,
the sink's drain
stays above 0.3 V} 10360 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 11300 -780 0 0 {name=MHP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 11240 -840 11240 -780 {}
N 11240 -780 11280 -780 {}
N 11320 -780 11320 -810 {}
N 11320 -810 11320 -900 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11300 -100 0 0 {name=MHR[1:0] l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 11320 -750 11320 -500 {}
N 11320 -500 11320 -400 {}
N 11320 -400 11320 -130 {}
N 11320 -400 11240 -400 {}
N 11240 -400 11240 -100 {}
N 11240 -100 11280 -100 {}
N 11320 -100 11320 -70 {}
N 11320 -70 11320 0 {}
C {devices/lab_wire.sym} 11320 -500 1 0 {name=l234 lab=hyst_bias}
T {Hysteresis} 11210 -1000 0 0 0.3 0.3 {}
T {DAC unit, one LSB} 11360 -820 0 0 0.2 0.2 {}
T {two half units,
same as the copies} 11360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11800 -100 0 0 {name=MH0 l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 11740 -100 0 0 {name=l235 lab=hyst_bias}
N 11740 -100 11780 -100 {}
N 11820 -100 11820 -70 {}
N 11820 -70 11820 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 11700 -300 0 0 {name=MHS0A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 11940 -300 0 1 {name=MHS0B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 11720 -270 11820 -270 {}
N 11820 -270 11920 -270 {}
N 11820 -270 11820 -130 {}
N 11720 -300 11820 -300 {}
N 11820 -300 11920 -300 {}
C {devices/lab_pin.sym} 11820 -300 3 0 {name=l236 lab=vss}
N 11720 -330 11720 -520 {}
N 11920 -330 11920 -380 {}
C {devices/lab_pin.sym} 11920 -380 1 0 {name=l237 lab=vdd}
N 11680 -300 11640 -300 {}
C {devices/lab_pin.sym} 11640 -300 0 0 {name=l238 lab=dump_gate0}
N 11960 -300 12000 -300 {}
C {devices/lab_pin.sym} 12000 -300 0 1 {name=l239 lab=out_gate0}
T {Copy 0, 1 half unit} 11610 -770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 12320 -100 0 0 {name=MH1[1:0] l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 12260 -100 0 0 {name=l240 lab=hyst_bias}
N 12260 -100 12300 -100 {}
N 12340 -100 12340 -70 {}
N 12340 -70 12340 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 12220 -300 0 0 {name=MHS1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 12460 -300 0 1 {name=MHS1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 12240 -270 12340 -270 {}
N 12340 -270 12440 -270 {}
N 12340 -270 12340 -130 {}
N 12240 -300 12340 -300 {}
N 12340 -300 12440 -300 {}
C {devices/lab_pin.sym} 12340 -300 3 0 {name=l241 lab=vss}
N 12240 -330 12240 -520 {}
N 12440 -330 12440 -380 {}
C {devices/lab_pin.sym} 12440 -380 1 0 {name=l242 lab=vdd}
N 12200 -300 12160 -300 {}
C {devices/lab_pin.sym} 12160 -300 0 0 {name=l243 lab=dump_gate1}
N 12480 -300 12520 -300 {}
C {devices/lab_pin.sym} 12520 -300 0 1 {name=l244 lab=out_gate1}
T {Copy 1, 2 half units} 12130 -770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 12840 -100 0 0 {name=MH2[3:0] l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 12780 -100 0 0 {name=l245 lab=hyst_bias}
N 12780 -100 12820 -100 {}
N 12860 -100 12860 -70 {}
N 12860 -70 12860 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 12740 -300 0 0 {name=MHS2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 12980 -300 0 1 {name=MHS2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 12760 -270 12860 -270 {}
N 12860 -270 12960 -270 {}
N 12860 -270 12860 -130 {}
N 12760 -300 12860 -300 {}
N 12860 -300 12960 -300 {}
C {devices/lab_pin.sym} 12860 -300 3 0 {name=l246 lab=vss}
N 12760 -330 12760 -520 {}
N 12960 -330 12960 -380 {}
C {devices/lab_pin.sym} 12960 -380 1 0 {name=l247 lab=vdd}
N 12720 -300 12680 -300 {}
C {devices/lab_pin.sym} 12680 -300 0 0 {name=l248 lab=dump_gate2}
N 13000 -300 13040 -300 {}
C {devices/lab_pin.sym} 13040 -300 0 1 {name=l249 lab=out_gate2}
T {Copy 2, 4 half units} 12650 -770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 13360 -100 0 0 {name=MH3[7:0] l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 13300 -100 0 0 {name=l250 lab=hyst_bias}
N 13300 -100 13340 -100 {}
N 13380 -100 13380 -70 {}
N 13380 -70 13380 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 13260 -300 0 0 {name=MHS3A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 13500 -300 0 1 {name=MHS3B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 13280 -270 13380 -270 {}
N 13380 -270 13480 -270 {}
N 13380 -270 13380 -130 {}
N 13280 -300 13380 -300 {}
N 13380 -300 13480 -300 {}
C {devices/lab_pin.sym} 13380 -300 3 0 {name=l251 lab=vss}
N 13280 -330 13280 -520 {}
N 13480 -330 13480 -380 {}
C {devices/lab_pin.sym} 13480 -380 1 0 {name=l252 lab=vdd}
N 13240 -300 13200 -300 {}
C {devices/lab_pin.sym} 13200 -300 0 0 {name=l253 lab=dump_gate3}
N 13520 -300 13560 -300 {}
C {devices/lab_pin.sym} 13560 -300 0 1 {name=l254 lab=out_gate3}
T {Copy 3, 8 half units} 13170 -770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 13880 -100 0 0 {name=MH4[15:0] l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 13820 -100 0 0 {name=l255 lab=hyst_bias}
N 13820 -100 13860 -100 {}
N 13900 -100 13900 -70 {}
N 13900 -70 13900 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 13780 -300 0 0 {name=MHS4A l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 14020 -300 0 1 {name=MHS4B l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 13800 -270 13900 -270 {}
N 13900 -270 14000 -270 {}
N 13900 -270 13900 -130 {}
N 13800 -300 13900 -300 {}
N 13900 -300 14000 -300 {}
C {devices/lab_pin.sym} 13900 -300 3 0 {name=l256 lab=vss}
N 13800 -330 13800 -520 {}
N 14000 -330 14000 -380 {}
C {devices/lab_pin.sym} 14000 -380 1 0 {name=l257 lab=vdd}
N 13760 -300 13720 -300 {}
C {devices/lab_pin.sym} 13720 -300 0 0 {name=l258 lab=dump_gate4}
N 14040 -300 14080 -300 {}
C {devices/lab_pin.sym} 14080 -300 0 1 {name=l259 lab=out_gate4}
T {Copy 4, 16 half units} 13690 -770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 14400 -100 0 0 {name=MH5[31:0] l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 14340 -100 0 0 {name=l260 lab=hyst_bias}
N 14340 -100 14380 -100 {}
N 14420 -100 14420 -70 {}
N 14420 -70 14420 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 14300 -300 0 0 {name=MHS5A l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 14540 -300 0 1 {name=MHS5B l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 14320 -270 14420 -270 {}
N 14420 -270 14520 -270 {}
N 14420 -270 14420 -130 {}
N 14320 -300 14420 -300 {}
N 14420 -300 14520 -300 {}
C {devices/lab_pin.sym} 14420 -300 3 0 {name=l261 lab=vss}
N 14320 -330 14320 -520 {}
N 14520 -330 14520 -380 {}
C {devices/lab_pin.sym} 14520 -380 1 0 {name=l262 lab=vdd}
N 14280 -300 14240 -300 {}
C {devices/lab_pin.sym} 14240 -300 0 0 {name=l263 lab=dump_gate5}
N 14560 -300 14600 -300 {}
C {devices/lab_pin.sym} 14600 -300 0 1 {name=l264 lab=out_gate5}
T {Copy 5, 32 half units} 14210 -770 0 0 0.3 0.3 {}
T {each copy follows its bit's own
inverters, as the bit's source} 11610 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 15940 -300 0 0 {name=MHHA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 15960 -300 16060 -300 {}
C {devices/lab_pin.sym} 16060 -300 3 0 {name=l265 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 16160 -460 0 0 {name=MHHD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 16180 -490 16180 -600 {}
N 16180 -490 16240 -490 {}
N 16240 -490 16240 -430 {}
N 16240 -430 16180 -430 {}
C {devices/lab_pin.sym} 16180 -460 3 0 {name=l266 lab=vss}
N 16140 -460 16100 -460 {}
C {devices/lab_pin.sym} 16100 -460 0 0 {name=l267 lab=hold_n}
T {half-size dummy, takes back
the charge that MHHA leaves
on hyst as it opens} 16220 -420 0 0 0.2 0.2 {}
N 15840 -520 15840 -160 {}
N 15840 -160 15960 -160 {}
N 15960 -160 15960 -270 {}
C {devices/lab_wire.sym} 15840 -160 0 0 {name=l268 lab=hyst_sum}
C {sg13g2_pr/sg13_lv_nmos.sym} 16120 -100 0 0 {name=MHHC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 16140 -130 16140 -160 {}
N 16140 -160 15960 -160 {}
N 16140 -100 16140 -70 {}
N 16140 -70 16140 0 {}
N 16100 -100 16060 -100 {}
C {devices/lab_pin.sym} 16060 -100 0 0 {name=l269 lab=hold_clear}
T {holds hyst_sum at vss while
hold is low, closes after
MHHA opens} 16160 -60 0 0 0.2 0.2 {}
N 15920 -300 15880 -300 {}
C {devices/lab_pin.sym} 15880 -300 0 0 {name=l270 lab=hold_buffer}
N 15960 -330 15960 -600 {}
N 15960 -600 16180 -600 {}
N 16180 -600 16340 -600 {}
N 16340 -600 16540 -600 {}
C {sg13g2_pr/cap_cpara.sym} 16340 -540 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
N 16340 -600 16340 -570 {}
N 16340 -510 16340 0 {}
C {sg13g2_pr/cap_cpara.sym} 15760 -400 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
N 15760 -520 15760 -430 {}
C {devices/lab_pin.sym} 15760 -370 1 0 {name=l271 lab=vss}
T {Hold steering} 15650 -1000 0 0 0.3 0.3 {}
T {hyst_sum flows into hyst while hold is high, and sits at vss
otherwise, so that closing the switch draws charge out of hyst
and helps the decision. A hyst_sum held above the node would
push charge back against it.} 15650 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 15000 -100 0 0 {name=MHIA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 15000 -300 0 0 {name=MHIB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 14980 -300 14960 -300 {}
N 14960 -300 14960 -200 {}
N 14960 -200 14960 -100 {}
N 14960 -100 14980 -100 {}
N 14960 -200 14920 -200 {}
C {devices/lab_pin.sym} 14920 -200 0 0 {name=l272 lab=hold}
N 15020 -270 15020 -200 {}
N 15020 -200 15020 -130 {}
N 15020 -200 15080 -200 {}
C {devices/lab_pin.sym} 15080 -200 0 1 {name=l273 lab=hold_n}
N 15020 -300 15020 -330 {}
N 15020 -330 15020 -400 {}
C {devices/lab_pin.sym} 15020 -400 1 0 {name=l274 lab=vdd}
N 15020 -100 15020 -70 {}
N 15020 -70 15020 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 15240 -100 0 0 {name=MHIC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 15240 -300 0 0 {name=MHID l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 15220 -300 15200 -300 {}
N 15200 -300 15200 -200 {}
N 15200 -200 15200 -100 {}
N 15200 -100 15220 -100 {}
N 15200 -200 15160 -200 {}
C {devices/lab_pin.sym} 15160 -200 0 0 {name=l275 lab=hold_n}
N 15260 -270 15260 -200 {}
N 15260 -200 15260 -130 {}
N 15260 -200 15320 -200 {}
C {devices/lab_pin.sym} 15320 -200 0 1 {name=l276 lab=hold_buffer}
N 15260 -300 15260 -330 {}
N 15260 -330 15260 -400 {}
C {devices/lab_pin.sym} 15260 -400 1 0 {name=l277 lab=vdd}
N 15260 -100 15260 -70 {}
N 15260 -70 15260 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 15480 -100 0 0 {name=MHIE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 15480 -300 0 0 {name=MHIF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 15460 -300 15440 -300 {}
N 15440 -300 15440 -200 {}
N 15440 -200 15440 -100 {}
N 15440 -100 15460 -100 {}
N 15440 -200 15400 -200 {}
C {devices/lab_pin.sym} 15400 -200 0 0 {name=l278 lab=hold_buffer}
N 15500 -270 15500 -200 {}
N 15500 -200 15500 -130 {}
N 15500 -200 15560 -200 {}
C {devices/lab_pin.sym} 15560 -200 0 1 {name=l279 lab=hold_clear}
N 15500 -300 15500 -330 {}
N 15500 -330 15500 -400 {}
C {devices/lab_pin.sym} 15500 -400 1 0 {name=l280 lab=vdd}
N 15500 -100 15500 -70 {}
N 15500 -70 15500 0 {}
T {hold buffer, minimum inverters; hold_clear
rises after hold_buffer falls} 14980 -450 0 0 0.2 0.2 {}
N 6700 -900 7320 -900 {}
N 7320 -900 8020 -900 {}
N 8020 -900 8720 -900 {}
N 8720 -900 9420 -900 {}
N 9420 -900 11320 -900 {}
N 6240 -840 7240 -840 {}
N 7240 -840 7940 -840 {}
N 7940 -840 8640 -840 {}
N 8640 -840 9340 -840 {}
N 9340 -840 11240 -840 {}
N 6220 -450 7220 -450 {}
N 7220 -450 7920 -450 {}
N 7920 -450 8620 -450 {}
N 8620 -450 9320 -450 {}
N 9320 -450 10440 -450 {}
N 10440 -450 10960 -450 {}
N 6380 -400 7080 -400 {}
N 7080 -400 7380 -400 {}
N 7380 -400 7780 -400 {}
N 7780 -400 8080 -400 {}
N 8080 -400 8480 -400 {}
N 8480 -400 8780 -400 {}
N 8780 -400 9180 -400 {}
N 9180 -400 9480 -400 {}
N 9480 -400 9880 -400 {}
N 9880 -400 10180 -400 {}
N 6700 0 7080 0 {}
N 7080 0 7380 0 {}
N 7380 0 7780 0 {}
N 7780 0 8080 0 {}
N 8080 0 8480 0 {}
N 8480 0 8780 0 {}
N 8780 0 9180 0 {}
N 9180 0 9480 0 {}
N 9480 0 9880 0 {}
N 9880 0 10180 0 {}
N 10180 0 10540 0 {}
N 10540 0 11320 0 {}
N 11320 0 11820 0 {}
N 11820 0 12340 0 {}
N 12340 0 12860 0 {}
N 12860 0 13380 0 {}
N 13380 0 13900 0 {}
N 13900 0 14420 0 {}
N 14420 0 15020 0 {}
N 15020 0 15260 0 {}
N 15260 0 15500 0 {}
N 15500 0 16140 0 {}
N 16140 0 16340 0 {}
N 11720 -520 12240 -520 {}
N 12240 -520 12760 -520 {}
N 12760 -520 13280 -520 {}
N 13280 -520 13800 -520 {}
N 13800 -520 14320 -520 {}
N 14320 -520 15760 -520 {}
N 15760 -520 15840 -520 {}
