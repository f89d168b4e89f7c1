v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -420 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 420 0 1 {name=p2 lab=vss}
C {devices/opin.sym} 1560 150 0 0 {name=p3 lab=iref_reg}
C {devices/opin.sym} 1560 100 0 0 {name=p4 lab=iref_in}
C {devices/opin.sym} 1560 50 0 0 {name=p5 lab=iref_mir}
C {devices/opin.sym} 1560 0 0 0 {name=p6 lab=iref_dac}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 1 {name=M2[3:0] l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -20 260 0 0 {name=R1 w=1e-6 l=37.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 1 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 440 -200 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 0 {name=M6 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -200 0 0 {name=M7 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -200 0 0 {name=M8 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=M9 l=30u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 150 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 150 0 0 {name=M11 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} -520 0 0 0 {name=l7 lab=kick}
C {devices/lab_pin.sym} -20 150 0 0 {name=l8 lab=vss}
C {devices/lab_wire.sym} -20 212 0 0 {name=l9 lab=source}
C {devices/lab_wire.sym} 40 -120 0 0 {name=l10 lab=vbp}
C {devices/lab_wire.sym} 160 60 0 0 {name=l11 lab=vbn}
N -580 -200 -580 -230 {}
N -580 -230 -580 -420 {}
N -620 -200 -660 -200 {}
N -660 -200 -660 420 {}
N -580 -170 -580 0 {}
N -580 0 -580 120 {}
N -580 150 -580 180 {}
N -580 180 -580 420 {}
N -580 0 -520 0 {}
N -460 0 -460 150 {}
N -460 150 -420 150 {}
N -380 150 -380 180 {}
N -380 180 -380 420 {}
N -20 -200 -20 -230 {}
N -20 -230 -20 -420 {}
N 220 -200 220 -230 {}
N 220 -230 220 -420 {}
N 20 -200 100 -200 {}
N 100 -200 180 -200 {}
N -20 -170 -20 -120 {}
N -20 -120 -20 60 {}
N -20 60 -20 120 {}
N -20 -120 40 -120 {}
N 100 -120 100 -200 {}
N 20 150 100 150 {}
N 100 150 180 150 {}
N 220 -170 220 60 {}
N 220 60 220 120 {}
N 220 60 160 60 {}
N 100 60 100 150 {}
N 220 150 220 180 {}
N 220 180 220 420 {}
N -380 120 -380 60 {}
N -380 60 -20 60 {}
N -20 180 -20 212 {}
N -20 290 -20 420 {}
N 100 150 100 330 {}
N 100 330 -640 330 {}
N -640 330 -640 150 {}
N -640 150 -620 150 {}
N 100 -200 100 -300 {}
N 100 -300 440 -300 {}
N 440 -300 440 -230 {}
N 440 -170 440 420 {}
N 440 -300 580 -300 {}
N 580 -300 580 -200 {}
N 580 -200 620 -200 {}
N 660 -200 660 -230 {}
N 660 -230 660 -420 {}
N 660 -170 660 150 {}
N 660 150 1560 150 {}
N 580 -300 780 -300 {}
N 780 -300 780 -200 {}
N 780 -200 820 -200 {}
N 860 -200 860 -230 {}
N 860 -230 860 -420 {}
N 860 -170 860 100 {}
N 860 100 1560 100 {}
N 780 -300 980 -300 {}
N 980 -300 980 -200 {}
N 980 -200 1020 -200 {}
N 1060 -200 1060 -230 {}
N 1060 -230 1060 -420 {}
N 1060 -170 1060 50 {}
N 1060 50 1560 50 {}
N 980 -300 1180 -300 {}
N 1180 -300 1180 -200 {}
N 1180 -200 1220 -200 {}
N 1260 -200 1260 -230 {}
N 1260 -230 1260 -420 {}
N 1260 -170 1260 0 {}
N 1260 0 1560 0 {}
N -900 -420 -580 -420 {}
N -900 420 -660 420 {}
N -520 0 -460 0 {}
N 40 -120 100 -120 {}
N 160 60 100 60 {}
N -20 212 -20 230 {}
N -580 -420 -20 -420 {}
N 440 420 1360 420 {}
N -380 420 -20 420 {}
N -660 420 -580 420 {}
N 660 -420 860 -420 {}
N 220 -420 660 -420 {}
N -20 -420 220 -420 {}
N 220 420 440 420 {}
N -20 420 220 420 {}
N -580 420 -380 420 {}
N 860 -420 1060 -420 {}
N 1260 -420 1360 -420 {}
N 1060 -420 1260 -420 {}
T {Beta-multiplier bias} -900 -600 0 0 0.4 0.4 {}
T {Start-up} -760 -340 0 0 0.3 0.3 {}
T {weak pull-up,
about 1 uA} -760 -290 0 0 0.2 0.2 {}
T {overpowers M9
once vbn is up} -560 190 0 0 0.2 0.2 {}
T {pulls vbp low,
long L for leakage} -360 190 0 0 0.2 0.2 {}
T {Beta-multiplier core} -40 -340 0 0 0.3 0.3 {}
T {Vdsat 0.22 V
at 10 uA} -150 -290 0 0 0.2 0.2 {}
T {copy of M3} 300 -290 0 0 0.2 0.2 {}
T {four copies of M1,
ratio 4} -270 130 0 0 0.2 0.2 {}
T {one unit of the
1:4 pair, long L} 240 200 0 0 0.2 0.2 {}
T {sets 10 uA at tt,
0.1 V drop} -170 250 0 0 0.2 0.2 {}
T {bias line
to outputs} 460 -160 0 0 0.2 0.2 {}
T {Outputs, copies of M3, saturated at 0.75 V on the pin} 620 -340 0 0 0.2 0.2 {}
