v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -360 0 0 {name=p3 lab=sense}
C {devices/ipin.sym} -200 -340 0 0 {name=p4 lab=vref}
C {devices/opin.sym} -200 -320 0 0 {name=p5 lab=gate}
C {devices/ipin.sym} -200 -300 0 0 {name=p6 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p7 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=p8 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=p9 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=p10 lab=vss}
T {10 uA reference diode} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MB1 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=p11 lab=vbp}
C {devices/lab_pin.sym} 380 0 0 0 {name=p12 lab=iref}
C {devices/lab_pin.sym} 420 30 0 1 {name=p13 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=p14 lab=vss}
T {20 uA into tail diode} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MB2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=p15 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=p16 lab=vbp}
C {devices/lab_pin.sym} 820 30 0 1 {name=p17 lab=vbp}
C {devices/lab_pin.sym} 820 0 0 1 {name=p18 lab=vdd}
T {tail reference, 10 uA per finger} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MB3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=p19 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p20 lab=vbp}
C {devices/lab_pin.sym} 1220 30 0 1 {name=p21 lab=vbnc}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p22 lab=vdd}
T {10 uA to cascode diode} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MB4 l=2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=p23 lab=vbnc}
C {devices/lab_pin.sym} 1580 0 0 0 {name=p24 lab=vbnc}
C {devices/lab_pin.sym} 1620 30 0 1 {name=p25 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=p26 lab=vss}
T {long diode puts fold node near 0.2 V} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MB5 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=p27 lab=vbpc}
C {devices/lab_pin.sym} 1980 0 0 0 {name=p28 lab=iref}
C {devices/lab_pin.sym} 2020 30 0 1 {name=p29 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=p30 lab=vss}
T {10 uA from PMOS cascode diode} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MB6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=p31 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=p32 lab=vbpc}
C {devices/lab_pin.sym} 20 330 0 1 {name=p33 lab=vbpc}
C {devices/lab_pin.sym} 20 300 0 1 {name=p34 lab=vdd}
T {leaves 0.15 V across top PMOS} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP0 l=0.5u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=p35 lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=p36 lab=vbp}
C {devices/lab_pin.sym} 420 330 0 1 {name=p37 lab=tail}
C {devices/lab_pin.sym} 420 300 0 1 {name=p38 lab=vdd}
T {320 uA, 10 uA per finger, low Vdsat} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP1 l=0.2u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=p39 lab=tail}
C {devices/lab_pin.sym} 780 300 0 0 {name=p40 lab=vref}
C {devices/lab_pin.sym} 820 330 0 1 {name=p41 lab=fold_a}
C {devices/lab_pin.sym} 820 300 0 1 {name=p42 lab=tail}
T {gm 3 mS at 160 uA for low noise} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP2 l=0.2u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=p43 lab=tail}
C {devices/lab_pin.sym} 1180 300 0 0 {name=p44 lab=sense}
C {devices/lab_pin.sym} 1220 330 0 1 {name=p45 lab=fold_b}
C {devices/lab_pin.sym} 1220 300 0 1 {name=p46 lab=tail}
T {gm 3 mS at 160 uA for low noise} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN1 l=2u w=224u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=p47 lab=fold_a}
C {devices/lab_pin.sym} 1580 300 0 0 {name=p48 lab=iref}
C {devices/lab_pin.sym} 1620 330 0 1 {name=p49 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 1 {name=p50 lab=vss}
T {280 uA, leaves 100 uA per cascode, long L} 1660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MN2 l=2u w=224u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=p51 lab=fold_b}
C {devices/lab_pin.sym} 1980 300 0 0 {name=p52 lab=iref}
C {devices/lab_pin.sym} 2020 330 0 1 {name=p53 lab=vss}
C {devices/lab_pin.sym} 2020 300 0 1 {name=p54 lab=vss}
T {280 uA, leaves 100 uA per cascode, long L} 2060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN3 l=0.5u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=p55 lab=mirror}
C {devices/lab_pin.sym} -20 600 0 0 {name=p56 lab=vbnc}
C {devices/lab_pin.sym} 20 630 0 1 {name=p57 lab=fold_a}
C {devices/lab_pin.sym} 20 600 0 1 {name=p58 lab=vss}
T {wide for low Vdsat at 100 uA} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN4 l=0.5u w=96u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=p59 lab=gate}
C {devices/lab_pin.sym} 380 600 0 0 {name=p60 lab=vbnc}
C {devices/lab_pin.sym} 420 630 0 1 {name=p61 lab=fold_b}
C {devices/lab_pin.sym} 420 600 0 1 {name=p62 lab=vss}
T {wide for low Vdsat at 100 uA} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP3 l=0.8u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=p63 lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=p64 lab=mirror}
C {devices/lab_pin.sym} 820 630 0 1 {name=p65 lab=top_a}
C {devices/lab_pin.sym} 820 600 0 1 {name=p66 lab=vdd}
T {Vsd 0.15 V keeps 0.85 V output swing} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP4 l=0.8u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=p67 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=p68 lab=mirror}
C {devices/lab_pin.sym} 1220 630 0 1 {name=p69 lab=top_b}
C {devices/lab_pin.sym} 1220 600 0 1 {name=p70 lab=vdd}
T {Vsd 0.15 V keeps 0.85 V output swing} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MP5 l=0.4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=p71 lab=top_a}
C {devices/lab_pin.sym} 1580 600 0 0 {name=p72 lab=vbpc}
C {devices/lab_pin.sym} 1620 630 0 1 {name=p73 lab=mirror}
C {devices/lab_pin.sym} 1620 600 0 1 {name=p74 lab=vdd}
T {cascode, wide for low Vdsat} 1660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MP6 l=0.4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=p75 lab=top_b}
C {devices/lab_pin.sym} 1980 600 0 0 {name=p76 lab=vbpc}
C {devices/lab_pin.sym} 2020 630 0 1 {name=p77 lab=gate}
C {devices/lab_pin.sym} 2020 600 0 1 {name=p78 lab=vdd}
T {cascode, wide for low Vdsat} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RZ w=2u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=p79 lab=gate}
C {devices/lab_pin.sym} 0 930 0 1 {name=p80 lab=lead}
T {about 2.1 kOhm, lead zero near 55 MHz} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=CC model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 1 {name=p81 lab=lead}
C {devices/lab_pin.sym} 400 930 0 1 {name=p82 lab=vss}
T {1.35 pF sets GBW with pair gm, for the rise at ss_cold} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CO model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 1 {name=p83 lab=gate}
C {devices/lab_pin.sym} 800 930 0 1 {name=p84 lab=vss}
T {rolls gain off near 150 MHz} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 1 {name=p85 lab=iref}
C {devices/lab_pin.sym} 1200 930 0 1 {name=p86 lab=vss}
T {wire load estimate} 1260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 900 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1600 870 0 1 {name=p87 lab=gate}
C {devices/lab_pin.sym} 1600 930 0 1 {name=p88 lab=vss}
T {wire load estimate} 1660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 900 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 2000 870 0 1 {name=p89 lab=vbnc}
C {devices/lab_pin.sym} 2000 930 0 1 {name=p90 lab=vss}
T {wire load estimate} 2060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=p91 lab=vbpc}
C {devices/lab_pin.sym} 0 1230 0 1 {name=p92 lab=vss}
T {wire load estimate} 60 1240 0 0 0.2 0.2 {}
