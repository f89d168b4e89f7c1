v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain mirror 1:4} -400 -700 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=iref}
T {Input unit (diode side)} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MA0 l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l6 lab=s0}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l9 lab=vdd}
T {30 um2 unit for about 0.5% sigma, cut from 40 um2 for the rise at ss_cold} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MC0 l=0.25u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l10 lab=in}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l11 lab=vcas}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l12 lab=s0}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l13 lab=vdd}
T {cascode, Vdsat 0.12 to 0.17 V, narrow for the node capacitance} 60 -210 0 0 0.2 0.2 {}
T {Output units, four copies of the input unit} 800 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MA1 l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l14 lab=s1}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l15 lab=in}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l17 lab=vdd}
T {copy of MA0} 860 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MC1 l=0.25u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l18 lab=out}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l19 lab=vcas}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l20 lab=s1}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l21 lab=vdd}
T {copy of MC0} 860 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MA2 l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l22 lab=s2}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l23 lab=in}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l25 lab=vdd}
T {copy of MA0} 1360 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MC2 l=0.25u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l26 lab=out}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l27 lab=vcas}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l28 lab=s2}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l29 lab=vdd}
T {copy of MC0} 1360 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MA3 l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l30 lab=s3}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l31 lab=in}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l33 lab=vdd}
T {copy of MA0} 1860 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MC3 l=0.25u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l34 lab=out}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l35 lab=vcas}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l36 lab=s3}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l37 lab=vdd}
T {copy of MC0} 1860 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -400 0 0 {name=MA4 l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l38 lab=s4}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l39 lab=in}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l41 lab=vdd}
T {copy of MA0} 2360 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -200 0 0 {name=MC4 l=0.25u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=l42 lab=out}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l43 lab=vcas}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l44 lab=s4}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l45 lab=vdd}
T {copy of MC0} 2360 -210 0 0 0.2 0.2 {}
T {Cascode bias replica} 0 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MB0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l46 lab=iref}
C {devices/lab_pin.sym} -20 200 0 0 {name=l47 lab=iref}
C {devices/lab_pin.sym} 20 230 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l49 lab=vss}
T {iref diode, 0.42 V at 10 uA} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l50 lab=vcas}
C {devices/lab_pin.sym} 480 200 0 0 {name=l51 lab=iref}
C {devices/lab_pin.sym} 520 230 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l53 lab=vss}
T {copy of MB0, 10 uA into the replica} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MR1 l=0.5u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l54 lab=replica}
C {devices/lab_pin.sym} 980 200 0 0 {name=l55 lab=vcas}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l57 lab=vdd}
T {narrow, sets main Vsd 0.17 to 0.24 V} 1060 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MR2 l=0.25u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l58 lab=vcas}
C {devices/lab_pin.sym} 980 400 0 0 {name=l59 lab=vcas}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l60 lab=replica}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l61 lab=vdd}
T {MC0 at one tenth, same density} 1060 390 0 0 0.2 0.2 {}
T {Wire loads} 1600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 200 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l62 lab=in}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l63 lab=vss}
T {gate line over five units} 1660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 200 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l64 lab=vcas}
C {devices/lab_pin.sym} 2000 230 0 1 {name=l65 lab=vss}
T {cascode bias line} 2060 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 200 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l66 lab=out}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l67 lab=vss}
T {output to the comparator node} 2460 190 0 0 0.2 0.2 {}
