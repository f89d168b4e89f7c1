v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -200 -360 0 0 {name=p3 lab=iref_reg}
C {devices/opin.sym} -200 -340 0 0 {name=p4 lab=iref_in}
C {devices/opin.sym} -200 -320 0 0 {name=p5 lab=iref_mir}
C {devices/opin.sym} -200 -300 0 0 {name=p6 lab=iref_dac}
T {Beta multiplier core} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l7 lab=vbn}
C {devices/lab_pin.sym} 80 0 0 0 {name=l8 lab=vbn}
C {devices/lab_pin.sym} 120 30 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 120 0 0 1 {name=l10 lab=vss}
T {one unit of the 1:4 pair, long L} 70 38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2A l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l11 lab=vbp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l12 lab=vbn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l13 lab=source}
C {devices/lab_pin.sym} 420 0 0 1 {name=l14 lab=vss}
T {copy of M1 unit, ratio 4} 370 38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2B l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 680 0 0 0 {name=l16 lab=vbn}
C {devices/lab_pin.sym} 720 30 0 1 {name=l17 lab=source}
C {devices/lab_pin.sym} 720 0 0 1 {name=l18 lab=vss}
T {copy of M1 unit, ratio 4} 670 38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M2C l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=vbn}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l21 lab=source}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l22 lab=vss}
T {copy of M1 unit, ratio 4} 970 38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M2D l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l23 lab=vbp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l24 lab=vbn}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l25 lab=source}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l26 lab=vss}
T {copy of M1 unit, ratio 4} 1270 38 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=R1 w=1e-6 l=37.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l27 lab=source}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l28 lab=vss}
T {sets 10 uA at tt, 0.1 V drop} 1670 38 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l31 lab=vbp}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l32 lab=vdd}
T {Vdsat 0.22 V at 10 uA} 70 -212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l35 lab=vbn}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l36 lab=vdd}
T {copy of M3 unit} 370 -212 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 -250 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 700 -280 0 1 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 700 -220 0 1 {name=l38 lab=vss}
T {bias line to outputs} 670 -212 0 0 0.2 0.2 {}
T {Outputs} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 80 300 0 0 {name=l40 lab=vbp}
C {devices/lab_pin.sym} 120 330 0 1 {name=l41 lab=iref_reg}
C {devices/lab_pin.sym} 120 300 0 1 {name=l42 lab=vdd}
T {M3 copy, saturated at 0.75 V pin} 70 338 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M6 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 420 330 0 1 {name=l45 lab=iref_in}
C {devices/lab_pin.sym} 420 300 0 1 {name=l46 lab=vdd}
T {M3 copy, saturated at 0.75 V pin} 370 338 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=M7 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 680 300 0 0 {name=l48 lab=vbp}
C {devices/lab_pin.sym} 720 330 0 1 {name=l49 lab=iref_mir}
C {devices/lab_pin.sym} 720 300 0 1 {name=l50 lab=vdd}
T {M3 copy, saturated at 0.75 V pin} 670 338 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M8 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 980 300 0 0 {name=l52 lab=vbp}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l53 lab=iref_dac}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l54 lab=vdd}
T {M3 copy, saturated at 0.75 V pin} 970 338 0 0 0.2 0.2 {}
T {Start-up} 0 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=M9 l=30u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 570 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 80 600 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 120 630 0 1 {name=l57 lab=kick}
C {devices/lab_pin.sym} 120 600 0 1 {name=l58 lab=vdd}
T {weak pull-up, about 1 uA} 70 638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l59 lab=kick}
C {devices/lab_pin.sym} 380 600 0 0 {name=l60 lab=vbn}
C {devices/lab_pin.sym} 420 630 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l62 lab=vss}
T {overpowers M9 once vbn is up} 370 638 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=M11 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 1 {name=l63 lab=vbp}
C {devices/lab_pin.sym} 680 600 0 0 {name=l64 lab=kick}
C {devices/lab_pin.sym} 720 630 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 720 600 0 1 {name=l66 lab=vss}
T {pulls vbp low, long L for leakage} 670 638 0 0 0.2 0.2 {}
