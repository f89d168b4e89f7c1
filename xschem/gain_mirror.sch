v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -600 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 300 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -200 0 0 {name=p3 lab=in}
C {devices/opin.sym} 700 -200 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -900 50 0 0 {name=p5 lab=iref}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 1 {name=MA0 l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -460 0 0 {name=MA[4:1] l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 1 {name=MC0 l=0.35u w=140u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MC[4:1] l=0.35u w=140u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 150 0 1 {name=MB0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 150 0 0 {name=MB1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -460 0 0 {name=MR1 l=0.2u w=0.65u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -150 0 0 {name=MR2 l=0.25u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -310 -150 0 1 {name=l6 lab=replica}
C {devices/lab_wire.sym} -380 -300 1 0 {name=l7 lab=replica}
C {devices/lab_wire.sym} 20 -60 0 0 {name=l8 lab=vcas}
C {devices/lab_pin.sym} -90 -300 0 0 {name=l9 lab=vdd}
C {devices/lab_wire.sym} -20 -400 1 0 {name=l10 lab=s0}
C {devices/lab_pin.sym} 290 -300 0 1 {name=l11 lab=vdd}
C {devices/lab_wire.sym} 220 -425 3 0 {name=l12 lab=s[4:1]}
N -900 50 -620 50 {}
N -620 50 -620 80 {}
N -620 80 -500 80 {}
N -500 80 -500 150 {}
N -580 150 -500 150 {}
N -500 150 -420 150 {}
N -620 150 -620 180 {}
N -620 180 -620 300 {}
N -380 150 -380 180 {}
N -380 180 -380 300 {}
N -380 -460 -380 -490 {}
N -380 -490 -380 -600 {}
N -380 -430 -380 -300 {}
N -380 -120 -380 -60 {}
N -380 -60 -380 120 {}
N -380 -60 -460 -60 {}
N -460 -60 -460 -150 {}
N -460 -150 -420 -150 {}
N -460 -150 -460 -460 {}
N -460 -460 -420 -460 {}
N -380 -150 -310 -150 {}
N -20 -460 -20 -490 {}
N -20 -490 -20 -600 {}
N -20 -430 -20 -400 {}
N -20 -300 -90 -300 {}
N -900 -200 -20 -200 {}
N -20 -200 -20 -270 {}
N -20 -200 60 -200 {}
N 60 -200 60 -460 {}
N 20 -460 60 -460 {}
N 60 -460 100 -460 {}
N 100 -460 180 -460 {}
N 220 -460 220 -490 {}
N 220 -490 220 -600 {}
N 220 -430 220 -425 {}
N 220 -300 290 -300 {}
N 20 -300 100 -300 {}
N 100 -300 180 -300 {}
N -380 -60 20 -60 {}
N 100 -60 100 -300 {}
N 220 -270 220 -200 {}
N 220 -200 700 -200 {}
N -900 -600 -380 -600 {}
N -900 300 -620 300 {}
N -620 80 -620 120 {}
N -380 -300 -380 -180 {}
N -20 -400 -20 -330 {}
N 220 -425 220 -330 {}
N 20 -60 100 -60 {}
N -380 -600 -20 -600 {}
N -620 300 -380 300 {}
N 220 -600 500 -600 {}
N -20 -600 220 -600 {}
N -380 300 500 300 {}
T {Gain mirror 1:4} -900 -800 0 0 0.4 0.4 {}
T {Cascode bias replica} -760 -700 0 0 0.3 0.3 {}
T {iref diode,
0.42 V at 10 uA} -800 190 0 0 0.2 0.2 {}
T {copy of MB0,
10 uA into the replica} -350 190 0 0 0.2 0.2 {}
T {0.2 um, so its Vsg tracks the
cascodes, main Vsd 0.18 to 0.26 V} -300 -500 0 0 0.2 0.2 {}
T {wide, bulk on its source,
keeps MR1 saturated} -300 -190 0 0 0.2 0.2 {}
T {Input unit} -140 -700 0 0 0.3 0.3 {}
T {30 um2 unit for about 0.5% sigma,
cut from 40 um2 for the rise at ss_cold} -250 -550 0 0 0.2 0.2 {}
T {cascode, Vdsat 0.10 to 0.17 V, long for
the ratio and wide for MC0's headroom at ff} -250 -260 0 0 0.2 0.2 {}
T {Output units, four copies} 160 -700 0 0 0.3 0.3 {}
T {copies of MA0} 320 -480 0 0 0.2 0.2 {}
T {copies of MC0} 320 -280 0 0 0.2 0.2 {}
