v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -950 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 500 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -300 0 0 {name=p3 lab=sense}
C {devices/ipin.sym} -300 -400 0 0 {name=p4 lab=vref}
C {devices/opin.sym} 2600 -450 0 0 {name=p5 lab=gate}
C {devices/ipin.sym} -300 100 0 0 {name=p6 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 250 0 0 {name=MB0 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MB1 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=MB2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -800 0 0 {name=MB3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 250 0 0 {name=MB4 l=2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=MB5 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -800 0 0 {name=MB6 l=0.2u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -620 0 0 {name=MP0 l=0.5u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -400 0 0 {name=MP1 l=0.2u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 1 {name=MP2 l=0.2u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 250 0 1 {name=MN1 l=2u w=224u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=MN2 l=2u w=224u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -250 0 1 {name=MN3 l=0.35u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -250 0 0 {name=MN4 l=0.35u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -800 0 1 {name=MP3 l=0.85u w=104u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -800 0 0 {name=MP4 l=0.85u w=104u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -620 0 1 {name=MP5 l=0.25u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -620 0 0 {name=MP6 l=0.25u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2200 -300 0 0 {name=RZ w=2u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2200 -100 0 0 {name=CC model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 -300 0 0 {name=CO model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2050 -300 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 -100 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 600 -100 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_wire.sym} 60 100 0 0 {name=l7 lab=iref}
C {devices/lab_wire.sym} 320 -500 1 0 {name=l8 lab=vbp}
C {devices/lab_wire.sym} 520 -500 1 0 {name=l9 lab=vbpc}
C {devices/lab_wire.sym} 720 -100 1 0 {name=l10 lab=vbnc}
C {devices/lab_pin.sym} 960 -620 0 0 {name=l11 lab=vbp}
C {devices/lab_wire.sym} 980 -480 0 0 {name=l12 lab=tail}
C {devices/lab_pin.sym} 1300 -620 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1620 -620 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1300 -250 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l16 lab=vss}
C {devices/lab_wire.sym} 1520 -620 0 0 {name=l17 lab=vbpc}
C {devices/lab_wire.sym} 1520 -250 0 0 {name=l18 lab=vbnc}
C {devices/lab_wire.sym} 1520 250 0 0 {name=l19 lab=iref}
C {devices/lab_wire.sym} 1430 -800 0 0 {name=l20 lab=mirror}
C {devices/lab_wire.sym} 1300 40 1 0 {name=l21 lab=fold_a}
C {devices/lab_wire.sym} 1620 40 1 0 {name=l22 lab=fold_b}
C {devices/lab_wire.sym} 1300 -710 1 0 {name=l23 lab=top_a}
C {devices/lab_wire.sym} 1620 -710 1 0 {name=l24 lab=top_b}
C {devices/lab_wire.sym} 2200 -200 1 0 {name=l25 lab=lead}
N -300 100 0 100 {}
N 0 100 60 100 {}
N 120 100 120 170 {}
N 120 170 120 220 {}
N 60 170 60 250 {}
N 60 250 80 250 {}
N 120 250 120 280 {}
N 120 280 120 500 {}
N 260 170 260 250 {}
N 260 250 280 250 {}
N 320 250 320 280 {}
N 320 280 320 500 {}
N 460 170 460 250 {}
N 460 250 480 250 {}
N 520 250 520 280 {}
N 520 280 520 500 {}
N 60 170 120 170 {}
N 120 170 260 170 {}
N 260 170 460 170 {}
N 0 100 0 170 {}
N 0 230 0 500 {}
N 320 -800 320 -830 {}
N 320 -830 320 -950 {}
N 720 -800 720 -830 {}
N 720 -830 720 -950 {}
N 520 -800 520 -830 {}
N 520 -830 520 -950 {}
N 260 -880 260 -800 {}
N 260 -800 280 -800 {}
N 660 -880 660 -800 {}
N 660 -800 680 -800 {}
N 260 -880 660 -880 {}
N 320 -770 320 -740 {}
N 320 -740 320 -500 {}
N 320 -740 260 -740 {}
N 260 -740 260 -800 {}
N 520 -770 520 -740 {}
N 520 -740 520 -500 {}
N 520 -740 460 -740 {}
N 460 -740 460 -800 {}
N 460 -800 480 -800 {}
N 720 -770 720 -200 {}
N 720 180 720 220 {}
N 720 180 660 180 {}
N 660 180 660 250 {}
N 660 250 680 250 {}
N 720 250 720 280 {}
N 720 280 720 500 {}
N 520 -200 600 -200 {}
N 600 -200 600 -130 {}
N 600 -70 600 500 {}
N 720 -200 800 -200 {}
N 800 -200 800 -130 {}
N 800 -70 800 500 {}
N 1040 -620 1040 -650 {}
N 1040 -650 1040 -950 {}
N 1000 -620 960 -620 {}
N 1040 -590 1040 -480 {}
N 900 -400 900 -430 {}
N 900 -430 900 -480 {}
N 900 -480 980 -480 {}
N 1040 -480 1180 -480 {}
N 1180 -480 1180 -430 {}
N 1180 -400 1180 -430 {}
N -300 -400 860 -400 {}
N -300 -300 1260 -300 {}
N 1260 -300 1260 -400 {}
N 1260 -400 1220 -400 {}
N 1300 -800 1300 -830 {}
N 1300 -830 1300 -950 {}
N 1620 -800 1620 -830 {}
N 1620 -830 1620 -950 {}
N 1300 250 1300 280 {}
N 1300 280 1300 500 {}
N 1620 250 1620 280 {}
N 1620 280 1620 500 {}
N 1340 -800 1360 -800 {}
N 1460 -800 1580 -800 {}
N 1340 -620 1460 -620 {}
N 1460 -620 1520 -620 {}
N 1340 -250 1460 -250 {}
N 1460 -250 1520 -250 {}
N 1340 250 1460 250 {}
N 1460 250 1520 250 {}
N 1300 -770 1300 -710 {}
N 1300 -590 1300 -450 {}
N 1300 -450 1300 -280 {}
N 1300 -220 1300 0 {}
N 1300 0 1300 40 {}
N 1620 -770 1620 -710 {}
N 1620 -590 1620 -450 {}
N 1620 -450 1620 -280 {}
N 1620 -220 1620 40 {}
N 1620 80 1620 220 {}
N 1360 -800 1360 -450 {}
N 1360 -450 1300 -450 {}
N 900 -370 900 0 {}
N 900 0 1300 0 {}
N 1180 -370 1180 80 {}
N 1180 80 1620 80 {}
N 1620 -450 1900 -450 {}
N 1900 -450 2050 -450 {}
N 2050 -450 2200 -450 {}
N 2200 -450 2600 -450 {}
N 1900 -450 1900 -330 {}
N 1900 -270 1900 500 {}
N 2050 -450 2050 -330 {}
N 2050 -270 2050 500 {}
N 2200 -450 2200 -330 {}
N 2200 -270 2200 -200 {}
N 2200 -70 2200 500 {}
N -300 -950 320 -950 {}
N -300 500 0 500 {}
N 60 100 120 100 {}
N 320 -500 320 220 {}
N 520 -200 520 220 {}
N 520 -500 520 -200 {}
N 720 -200 720 -100 {}
N 980 -480 1040 -480 {}
N 1430 -800 1460 -800 {}
N 1360 -800 1430 -800 {}
N 1520 -620 1580 -620 {}
N 1520 -250 1580 -250 {}
N 1520 250 1580 250 {}
N 1300 -710 1300 -650 {}
N 1300 40 1300 220 {}
N 1620 -710 1620 -650 {}
N 1620 40 1620 80 {}
N 2200 -200 2200 -130 {}
N 320 -950 520 -950 {}
N 1300 500 1620 500 {}
N 800 500 1300 500 {}
N 0 500 120 500 {}
N 720 -100 720 180 {}
N 720 -950 1040 -950 {}
N 520 -950 720 -950 {}
N 2050 500 2200 500 {}
N 1900 500 2050 500 {}
N 1620 500 1900 500 {}
N 600 500 720 500 {}
N 520 500 600 500 {}
N 120 500 320 500 {}
N 1620 -950 2500 -950 {}
N 1300 -950 1620 -950 {}
N 1040 -950 1300 -950 {}
N 2200 500 2500 500 {}
N 720 500 800 500 {}
N 320 500 520 500 {}
T {Input regulation amplifier (folded cascode)} -300 -1150 0 0 0.4 0.4 {}
T {Bias} 0 -1060 0 0 0.3 0.3 {}
T {10 uA reference
diode} 90 380 0 0 0.2 0.2 {}
T {20 uA into
tail diode} 290 380 0 0 0.2 0.2 {}
T {10 uA from PMOS
cascode diode} 490 380 0 0 0.2 0.2 {}
T {wire load
estimate} -120 190 0 0 0.2 0.2 {}
T {tail reference,
10 uA per finger} 190 -710 0 0 0.2 0.2 {}
T {short diode keeps the top
pair 35 mV out of triode} 540 -880 0 0 0.2 0.2 {}
T {10 uA to
cascode diode} 740 -700 0 0 0.2 0.2 {}
T {long, narrow diode keeps the
fold node up for MN1 at ss_cold} 690 380 0 0 0.2 0.2 {}
T {wire load
estimates} 620 -40 0 0 0.2 0.2 {}
T {Input pair} 900 -1060 0 0 0.3 0.3 {}
T {320 uA, 10 uA per
finger, low Vdsat} 1080 -720 0 0 0.2 0.2 {}
T {gm 3 mS at 160 uA
for low noise} 760 -520 0 0 0.2 0.2 {}
T {gm 3 mS at 160 uA
for low noise} 1060 -340 0 0 0.2 0.2 {}
T {Folded cascode} 1300 -1060 0 0 0.3 0.3 {}
T {Vdsat 0.12 V at ss_cold, gate
area puts the mirror pole where
it halves the pad-only loop gain} 1690 -880 0 0 0.2 0.2 {}
T {wide and short, saturated
at ff_hot under the mirror} 1690 -560 0 0 0.2 0.2 {}
T {short, for a small
fold-node capacitance} 1690 -190 0 0 0.2 0.2 {}
T {270 uA, leaves 90 uA
per cascode, long L} 1690 310 0 0 0.2 0.2 {}
T {Output and compensation} 1850 -1060 0 0 0.3 0.3 {}
T {rolls gain off
near 150 MHz} 1920 -200 0 0 0.2 0.2 {}
T {wire load
estimate} 2070 -200 0 0 0.2 0.2 {}
T {about 2.1 kOhm, lead
zero near 65 MHz} 2230 -400 0 0 0.2 0.2 {}
T {1.2 pF sets GBW with
pair gm, for the rise
at ss_cold} 2230 -40 0 0 0.2 0.2 {}
