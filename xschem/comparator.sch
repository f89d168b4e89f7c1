v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current comparator} -400 -700 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=out}
T {Input inverter with shunt feedback} 0 -560 0 0 0.2 0.2 {}
T {RF holds sense at the trip point of MN2 and MP2 at zero input current, so the decision falls on the current zero crossing.} 0 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1 l=0.3u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l5 lab=sense}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l8 lab=vdd}
T {gain 23 to 33 with MN1, 85 uA at tt} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MN1 l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l9 lab=sense}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 lab=vss}
T {trip point 0.5 to 0.62 V} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -300 0 0 {name=RF w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l13 lab=in}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l14 lab=sense}
T {47 kOhm, input 2.3 kOhm at balance} 560 -310 0 0 0.2 0.2 {}
T {Complementary followers} 1000 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=MFN l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l16 lab=sense}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l17 lab=in}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l18 lab=vss}
T {sources the signal current} 1060 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MFP l=0.2u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l20 lab=sense}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l21 lab=in}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l22 lab=in}
T {own well, sinks 93 uA with in under 0.71 V} 1060 -210 0 0 0.2 0.2 {}
T {Gain stages and buffer} 1600 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MP2 l=0.3u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l23 lab=decide}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l24 lab=sense}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l26 lab=vdd}
T {half of MP1, same trip point} 1660 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MN2 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l27 lab=decide}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l28 lab=sense}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l30 lab=vss}
T {half of MN1} 1660 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l31 lab=high}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l32 lab=decide}
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l34 lab=vdd}
T {logic inverter} 2160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l35 lab=high}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l36 lab=decide}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l38 lab=vss}
T {logic inverter} 2160 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l39 lab=low}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l40 lab=high}
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l42 lab=vdd}
T {logic inverter} 2660 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -200 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -230 0 1 {name=l43 lab=low}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l44 lab=high}
C {devices/lab_pin.sym} 2620 -170 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2620 -200 0 1 {name=l46 lab=vss}
T {logic inverter} 2660 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -400 0 0 {name=MP5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 -370 0 1 {name=l47 lab=out}
C {devices/lab_pin.sym} 3080 -400 0 0 {name=l48 lab=low}
C {devices/lab_pin.sym} 3120 -430 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 3120 -400 0 1 {name=l50 lab=vdd}
T {output buffer} 3160 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -200 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 -230 0 1 {name=l51 lab=out}
C {devices/lab_pin.sym} 3080 -200 0 0 {name=l52 lab=low}
C {devices/lab_pin.sym} 3120 -170 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 3120 -200 0 1 {name=l54 lab=vss}
T {output buffer} 3160 -210 0 0 0.2 0.2 {}
T {Hysteresis, on while out is high} 0 40 0 0 0.2 0.2 {}
T {RH pulls current out of in only after the output has switched, so it lowers the release point and leaves the trip point alone.} 0 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RH w=0.5u l=300u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l55 lab=in}
C {devices/lab_pin.sym} 0 230 0 1 {name=l56 lab=hold}
T {156 kOhm, 3.5 uA at the trip voltage against retriggering} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l57 lab=hold}
C {devices/lab_pin.sym} 480 200 0 0 {name=l58 lab=high}
C {devices/lab_pin.sym} 520 230 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l60 lab=vss}
T {switch} 560 190 0 0 0.2 0.2 {}
T {Wire loads} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 200 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l61 lab=in}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l62 lab=vss}
T {input net across the block} 1060 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l63 lab=sense}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l64 lab=vss}
T {follower gates} 1460 190 0 0 0.2 0.2 {}
