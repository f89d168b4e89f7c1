v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -560 -500 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 700 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -560 0 0 0 {name=p3 lab=in}
C {devices/opin.sym} 2000 0 0 0 {name=p4 lab=out}
C {devices/opin.sym} 2000 450 0 0 {name=p5 lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP1 l=0.3u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN1 l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 -300 3 0 {name=RF w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=MFN l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=MFP l=0.2u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=MP2 l=0.3u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MN2 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -120 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -120 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -120 0 0 {name=MP5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 330 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 570 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 3 0 {name=l11 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} -320 200 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 140 250 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l5 lab=vss}
C {devices/lab_wire.sym} 100 0 0 0 {name=l6 lab=sense}
C {devices/lab_wire.sym} 860 0 0 0 {name=l7 lab=decide}
C {devices/lab_wire.sym} 1160 0 0 0 {name=l8 lab=high}
C {devices/lab_wire.sym} 1460 0 0 0 {name=l9 lab=low}
N -20 -120 -60 -120 {}
N -60 -120 -60 0 {}
N -60 0 -60 120 {}
N -60 120 -20 120 {}
N 20 -90 20 0 {}
N 20 0 20 90 {}
N 20 -120 20 -150 {}
N 20 -150 20 -500 {}
N 20 120 20 150 {}
N 20 150 20 700 {}
N -560 0 -320 0 {}
N -320 0 -200 0 {}
N -200 0 -60 0 {}
N -200 -300 -200 0 {}
N -200 0 -200 360 {}
N -200 -300 70 -300 {}
N 130 -300 200 -300 {}
N 200 -300 200 0 {}
N 20 0 100 0 {}
N 140 0 200 0 {}
N 200 0 240 0 {}
N 140 0 140 220 {}
N 140 280 140 700 {}
N -320 0 -320 170 {}
N -320 230 -320 700 {}
N 280 -120 240 -120 {}
N 240 -120 240 0 {}
N 240 0 240 120 {}
N 240 120 280 120 {}
N 320 -150 320 -500 {}
N 320 -90 320 0 {}
N 320 0 320 90 {}
N 320 120 320 90 {}
N 320 150 320 700 {}
N 320 0 420 0 {}
N 420 0 420 360 {}
N 420 360 -200 360 {}
N 240 -120 240 -250 {}
N 240 -250 640 -250 {}
N 640 -250 640 -120 {}
N 680 -120 640 -120 {}
N 640 -120 640 0 {}
N 640 0 640 120 {}
N 640 120 680 120 {}
N 720 -90 720 0 {}
N 720 0 720 90 {}
N 720 -120 720 -150 {}
N 720 -150 720 -500 {}
N 720 120 720 150 {}
N 720 150 720 700 {}
N 980 -120 940 -120 {}
N 940 -120 940 0 {}
N 940 0 940 120 {}
N 940 120 980 120 {}
N 1020 -90 1020 0 {}
N 1020 0 1020 90 {}
N 1020 -120 1020 -150 {}
N 1020 -150 1020 -500 {}
N 1020 120 1020 150 {}
N 1020 150 1020 700 {}
N 720 0 860 0 {}
N 1280 -120 1240 -120 {}
N 1240 -120 1240 0 {}
N 1240 0 1240 120 {}
N 1240 120 1280 120 {}
N 1320 -90 1320 0 {}
N 1320 0 1320 90 {}
N 1320 -120 1320 -150 {}
N 1320 -150 1320 -500 {}
N 1320 120 1320 150 {}
N 1320 150 1320 700 {}
N 1020 0 1160 0 {}
N 1200 0 1240 0 {}
N 1580 -120 1540 -120 {}
N 1540 -120 1540 0 {}
N 1540 0 1540 120 {}
N 1540 120 1580 120 {}
N 1620 -90 1620 0 {}
N 1620 0 1620 90 {}
N 1620 -120 1620 -150 {}
N 1620 -150 1620 -500 {}
N 1620 120 1620 150 {}
N 1620 150 1620 700 {}
N 1320 0 1460 0 {}
N 1620 0 2000 0 {}
N -560 -500 20 -500 {}
N -560 700 -320 700 {}
N 100 0 140 0 {}
N 860 0 940 0 {}
N 1160 0 1200 0 {}
N 1460 0 1540 0 {}
N 1620 -500 2000 -500 {}
N 1320 -500 1620 -500 {}
N 1020 -500 1320 -500 {}
N 320 -500 720 -500 {}
N 20 -500 320 -500 {}
N 1620 700 1800 700 {}
N 1800 700 2000 700 {}
N 1140 700 1320 700 {}
N 140 700 320 700 {}
N 20 700 140 700 {}
N -320 700 20 700 {}
N 720 -500 1020 -500 {}
N 1320 700 1620 700 {}
N 1020 700 1140 700 {}
N 320 700 720 700 {}
N 720 700 1020 700 {}
N 1540 120 1540 330 {}
N 1540 330 1540 570 {}
N 1540 330 1760 330 {}
N 1540 570 1760 570 {}
N 1800 270 1800 300 {}
N 1800 300 1800 330 {}
N 1800 360 1800 450 {}
N 1800 450 1800 540 {}
N 1800 450 2000 450 {}
N 1800 570 1800 600 {}
N 1800 600 1800 700 {}
T {Current comparator} -560 -680 0 0 0.4 0.4 {}
T {RF holds sense at the trip point of MN2 and MP2 at zero input current,
so the decision falls on the current zero crossing.} -560 -620 0 0 0.2 0.2 {}
T {gain 23 to 33 with MN1,
85 uA at tt} 85 -150 0 0 0.2 0.2 {}
T {trip point 0.5 to 0.62 V} 85 90 0 0 0.2 0.2 {}
T {31 kOhm, input about 2.3 kOhm at balance} -180 -350 0 0 0.2 0.2 {}
T {follower gates} 150 285 0 0 0.2 0.2 {}
T {input net
across the block} -305 285 0 0 0.2 0.2 {}
T {sources the signal current} 385 -150 0 0 0.2 0.2 {}
T {own well, sinks 93 uA
with in under 0.71 V} 440 150 0 0 0.2 0.2 {}
T {half of MP1,
same trip point} 785 -150 0 0 0.2 0.2 {}
T {half of MN1} 785 90 0 0 0.2 0.2 {}
T {logic
inverter} 1085 -150 0 0 0.2 0.2 {}
T {logic
inverter} 1085 90 0 0 0.2 0.2 {}
T {logic
inverter} 1385 -150 0 0 0.2 0.2 {}
T {logic
inverter} 1385 90 0 0 0.2 0.2 {}
T {output
buffer} 1685 -150 0 0 0.2 0.2 {}
T {output
buffer} 1685 90 0 0 0.2 0.2 {}
T {hold buffer, its own load
of hysteresis switches} 1865 300 0 0 0.2 0.2 {}
T {Hysteresis comes from the threshold DAC, which sinks a copy of half the threshold
current from in while hold is high, so the release point follows the code.} -560 560 0 0 0.2 0.2 {}
