v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -360 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -200 -340 0 0 {name=p4 lab=gate}
C {devices/iopin.sym} -200 -320 0 0 {name=p5 lab=drain}
C {devices/iopin.sym} -200 -300 0 0 {name=p6 lab=base}
C {devices/ipin.sym} -200 -280 0 0 {name=p7 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCG l=0.3u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p8 lab=drain}
C {devices/lab_pin.sym} -20 0 0 0 {name=p9 lab=gate}
C {devices/lab_pin.sym} 20 30 0 1 {name=p10 lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=p11 lab=vss}
T {gm 2.2 mS at 100 uA, low Vgs} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MR0 l=1.4u w=6.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=p12 lab=iref}
C {devices/lab_pin.sym} 380 0 0 0 {name=p13 lab=iref}
C {devices/lab_pin.sym} 420 30 0 1 {name=p14 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=p15 lab=vss}
T {one finger of the sink unit, 10 uA} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MS0 l=1.4u w=68u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=p16 lab=in}
C {devices/lab_pin.sym} 780 0 0 0 {name=p17 lab=iref}
C {devices/lab_pin.sym} 820 30 0 1 {name=p18 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=p19 lab=vss}
T {95 um2 unit for offset, Vdsat under 0.2 V} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MS1 l=1.4u w=68u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=p20 lab=sink}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p21 lab=iref}
C {devices/lab_pin.sym} 1220 30 0 1 {name=p22 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p23 lab=vss}
T {95 um2 unit matched to input sink} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MS2 l=1.4u w=68u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=p24 lab=sink}
C {devices/lab_pin.sym} 1580 0 0 0 {name=p25 lab=iref}
C {devices/lab_pin.sym} 1620 30 0 1 {name=p26 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=p27 lab=vss}
T {95 um2 unit matched to input sink} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MS3 l=1.4u w=68u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=p28 lab=sink}
C {devices/lab_pin.sym} 1980 0 0 0 {name=p29 lab=iref}
C {devices/lab_pin.sym} 2020 30 0 1 {name=p30 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=p31 lab=vss}
T {95 um2 unit matched to input sink} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MS4 l=1.4u w=68u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=p32 lab=sink}
C {devices/lab_pin.sym} -20 300 0 0 {name=p33 lab=iref}
C {devices/lab_pin.sym} 20 330 0 1 {name=p34 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=p35 lab=vss}
T {95 um2 unit matched to input sink} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MC0 l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=p36 lab=base}
C {devices/lab_pin.sym} 380 300 0 0 {name=p37 lab=cascode}
C {devices/lab_pin.sym} 420 330 0 1 {name=p38 lab=sink}
C {devices/lab_pin.sym} 420 300 0 1 {name=p39 lab=vss}
T {400 uA at the sink density of 1 um/uA} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MA0 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=p52 lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=p53 lab=bias_p}
C {devices/lab_pin.sym} 2020 330 0 1 {name=p54 lab=amp_tail}
C {devices/lab_pin.sym} 2020 300 0 1 {name=p55 lab=vdd}
T {10 uA tail} 2060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MA1 l=0.4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=p56 lab=amp_tail}
C {devices/lab_pin.sym} -20 600 0 0 {name=p57 lab=sink_sense}
C {devices/lab_pin.sym} 20 630 0 1 {name=p58 lab=amp_mirror}
C {devices/lab_pin.sym} 20 600 0 1 {name=p59 lab=amp_tail}
T {senses the baseline sink drain, 6.4 um2 for 1 mV offset} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MA2 l=0.4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=p60 lab=amp_tail}
C {devices/lab_pin.sym} 380 600 0 0 {name=p61 lab=in}
C {devices/lab_pin.sym} 420 630 0 1 {name=p62 lab=stage}
C {devices/lab_pin.sym} 420 600 0 1 {name=p63 lab=amp_tail}
T {input reference, 6.4 um2} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MA3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=p64 lab=amp_mirror}
C {devices/lab_pin.sym} 780 600 0 0 {name=p65 lab=amp_mirror}
C {devices/lab_pin.sym} 820 630 0 1 {name=p66 lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=p67 lab=vss}
T {long L for low systematic offset} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MA4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=p68 lab=stage}
C {devices/lab_pin.sym} 1180 600 0 0 {name=p69 lab=amp_mirror}
C {devices/lab_pin.sym} 1220 630 0 1 {name=p70 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=p71 lab=vss}
T {long L for low systematic offset} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MR3 l=1.4u w=6.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=p72 lab=bias_p}
C {devices/lab_pin.sym} 1580 600 0 0 {name=p73 lab=iref}
C {devices/lab_pin.sym} 1620 630 0 1 {name=p74 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 1 {name=p75 lab=vss}
T {10 uA into PMOS diode} 1660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MR4 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=p76 lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=p77 lab=bias_p}
C {devices/lab_pin.sym} 2020 630 0 1 {name=p78 lab=bias_p}
C {devices/lab_pin.sym} 2020 600 0 1 {name=p79 lab=vdd}
T {5 uA per finger} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MD0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=p80 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=p81 lab=bias_p}
C {devices/lab_pin.sym} 20 930 0 1 {name=p82 lab=detect}
C {devices/lab_pin.sym} 20 900 0 1 {name=p83 lab=vdd}
T {5 uA detector load} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MD1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=p84 lab=detect}
C {devices/lab_pin.sym} 380 900 0 0 {name=p85 lab=gate}
C {devices/lab_pin.sym} 420 930 0 1 {name=p86 lab=vss}
C {devices/lab_pin.sym} 420 900 0 1 {name=p87 lab=vss}
T {trips near Vth, below normal gate} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=p88 lab=enable_n}
C {devices/lab_pin.sym} 780 900 0 0 {name=p89 lab=detect}
C {devices/lab_pin.sym} 820 930 0 1 {name=p90 lab=vss}
C {devices/lab_pin.sym} 820 900 0 1 {name=p91 lab=vss}
T {inverter} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=p92 lab=vdd}
C {devices/lab_pin.sym} 1180 900 0 0 {name=p93 lab=detect}
C {devices/lab_pin.sym} 1220 930 0 1 {name=p94 lab=enable_n}
C {devices/lab_pin.sym} 1220 900 0 1 {name=p95 lab=vdd}
T {inverter} 1260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MO0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=p96 lab=vdd}
C {devices/lab_pin.sym} 1580 900 0 0 {name=p97 lab=enable_n}
C {devices/lab_pin.sym} 1620 930 0 1 {name=p98 lab=overflow}
C {devices/lab_pin.sym} 1620 900 0 1 {name=p99 lab=vdd}
T {follower current in overload} 1660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 1 {name=p100 lab=overflow}
C {devices/lab_pin.sym} 1980 900 0 0 {name=p101 lab=enable_n}
C {devices/lab_pin.sym} 2020 930 0 1 {name=p102 lab=vss}
C {devices/lab_pin.sym} 2020 900 0 1 {name=p103 lab=vss}
T {holds overflow gate at vss} 2060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MO2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=p104 lab=overflow}
C {devices/lab_pin.sym} -20 1200 0 0 {name=p105 lab=in}
C {devices/lab_pin.sym} 20 1230 0 1 {name=p106 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=p107 lab=overflow}
T {gate follows in plus Vsg} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MO3 l=0.13u w=32u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=p108 lab=in}
C {devices/lab_pin.sym} 380 1200 0 0 {name=p109 lab=overflow}
C {devices/lab_pin.sym} 420 1230 0 1 {name=p110 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 1 {name=p111 lab=vss}
T {10 mA in overload, short L for low leakage} 460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=p112 lab=iref}
C {devices/lab_pin.sym} 800 1230 0 1 {name=p113 lab=vss}
T {wire load estimate} 860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=p114 lab=cascode}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=p115 lab=vss}
T {wire load estimate} 1260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1200 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=p116 lab=gate}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=p117 lab=vss}
T {wire load estimate} 1660 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1200 0 0 {name=CW4 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 2000 1170 0 1 {name=p118 lab=base}
C {devices/lab_pin.sym} 2000 1230 0 1 {name=p119 lab=vss}
T {wire load estimate} 2060 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RS w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 270 0 1 {name=p90 lab=sink}
C {devices/lab_pin.sym} 1200 330 0 1 {name=p91 lab=sink_sense}
T {sense line, the loop bench injects here} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MA5 l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=p120 lab=cascode}
C {devices/lab_pin.sym} 2380 600 0 0 {name=p121 lab=stage}
C {devices/lab_pin.sym} 2420 630 0 1 {name=p122 lab=vss}
C {devices/lab_pin.sym} 2420 600 0 1 {name=p123 lab=vss}
T {second stage, four MA3 units so the first stage balances at zero input} 2460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MA6 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 1 {name=p124 lab=vdd}
C {devices/lab_pin.sym} 2380 300 0 0 {name=p125 lab=bias_p}
C {devices/lab_pin.sym} 2420 330 0 1 {name=p126 lab=cascode}
C {devices/lab_pin.sym} 2420 300 0 1 {name=p127 lab=vdd}
T {20 uA load, output reaches vdd - 0.15 V} 2460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 900 0 0 {name=CC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 870 0 1 {name=p128 lab=cascode}
C {devices/lab_pin.sym} 2400 930 0 1 {name=p129 lab=stage_c}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=RZ w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 1170 0 1 {name=p130 lab=stage_c}
C {devices/lab_pin.sym} 2400 1230 0 1 {name=p131 lab=stage}
T {Miller 1.9 pF, 3 kOhm moves the zero into the left half plane} 2460 940 0 0 0.2 0.2 {}
