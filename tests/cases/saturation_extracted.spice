* Saturation bench case, extraction style with split nets
* Taken: input stage X2 X4 X13 X19 X24 X30 X31 X33 X34 X36, gain mirror X3 X5 X6
* X7 X10 X52 X68.
* Drain and source come in either order, and one piece of a net keeps the
* bare name (replica).

* input_stage, extracted by Magic
.subckt input_stage vdd vss in sense gate drain base iref
X0 cascode__a_n6064_6720t1 bias_p__a_n8034_1820t7 vdd__label1xt4 vdd__label1xt0 sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 base__label4xt10 cascode__a_n6064_6720t19 sink__a_n9338_n680t4 vss__label0xt23 sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X3 vss__label0xt11 overflow__w_n10492_6210t10 in__label5xt16 vss__label0xt152 sg13_lv_nmos ad=0.608p pd=3.58u as=0.608p ps=3.58u w=3.2u l=0.13u pre_layout=0
X4 vss__label0xt60 iref__label6xt51 sink__a_n9338_n680t19 vss__label0xt59 sg13_lv_nmos ad=1.292p pd=7.18u as=2.312p ps=14.28u w=6.8u l=1.4u pre_layout=0
X13 in__label5xt11 iref__label6xt22 vss__label0xt92 vss__label0xt109 sg13_lv_nmos ad=2.312p pd=14.28u as=1.292p ps=7.18u w=6.8u l=1.4u pre_layout=0
X19 drain__label3xt3 gate__label2xt4 in__label5xt13 vss__label0xt144 sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.3u pre_layout=0
X24 in__label5xt12 gate__label2xt7 drain__label3xt2 vss__label0xt141 sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.3u pre_layout=0
X85 vss__label0xt140 gate__label2xt8 detect__a_n10114_2400t0 vss__label0xt139 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X30 vdd__label1xt40 bias_p__a_n8034_1820t9 ov_tail__a_n2100_3400t0 vdd__label1xt41 sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X31 ov_tail__a_n2100_3400t3 in__label5xt30 ov_a__a_n2400_1200t0 ov_tail__a_n2100_3400t4 sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.2u pre_layout=0
X32 ov_y__a_n1900_1200t1 ov_a__a_n2400_1200t2 vss__label0xt170 vss__label0xt171 sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X33 fo__a_4100_2200t0 rr__a_3800_1000t1 ftail__a_4000_900t0 vss__label0xt172 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X34 vss__label0xt173 iref__label6xt60 ftail__a_4000_900t2 vss__label0xt174 sg13_lv_nmos ad=1.292p pd=7.18u as=1.292p ps=7.18u w=6.8u l=1.4u pre_layout=0
X36 rr__a_3800_1000t4 rref__a_3500_3300t1 vdd__label1xt42 vdd__label1xt43 sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X35 in__label5xt31 ov_x__a_n1500_n900t0 vss__label0xt175 vss__label0xt176 sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.13u pre_layout=0
X122 vss__label0xt68 iref__label6xt0 iref__label6xt1 vss__label0xt67 sg13_lv_nmos ad=2.312p pd=14.28u as=2.312p ps=14.28u w=6.8u l=1.4u pre_layout=0
Rw0 drain drain__label3xn0 10.7559
Rw1 drain drain__label3xt3 2792.56
Cw2 amp_mirror__a_n6886_2226n1 bias_p__a_n8034_1820n2 2.01735e-16
Rfloat0 net_21_31_10_5 0 1e15
.ends input_stage

* gain_mirror, extracted by Magic
.subckt gain_mirror vdd vss in out iref
X1 vdd__label0xt87 vdd__label0xt89 vdd__label0xt87 vdd__label0xt76 sg13_lv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=0.25u pre_layout=0
X3 vdd__label0xt35 in__label2xt21 s0__a_2620_n981t0 vdd__label0xt4 sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X5 in__label2xt3 vcas__a_n597_n1055t34 s0__a_2620_n981t3 vdd__label0xt16 sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.25u pre_layout=0
X6 net_21_3_n4_905__a_4260_n981t6 vcas__a_n597_n1055t19 out__label3xt5 vdd__label0xt7 sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.25u pre_layout=0
X7 net_n3_3_n4_905__a_n660_n981t1 in__label2xt32 vdd__label0xt38 vdd__label0xt1 sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X10 vcas__a_n597_n1055t2 vcas__a_n597_n1055t1 replica__a_8454_n981t1 vdd__label0xt27 sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.25u pre_layout=0
X52 vdd__label0xt28 vcas__a_n597_n1055t4 replica vdd__label0xt27 sg13_lv_pmos ad=0.544p pd=3.88u as=0.544p ps=3.88u w=1.6u l=0.5u pre_layout=0
X68 replica__a_8454_n981t0 vcas__a_n597_n1055t3 vcas__a_n597_n1055t2 vdd__label0xt26 sg13_lv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.25u pre_layout=0
X79 vss__label1xt1 iref__label4xt2 vcas__a_n597_n1055t0 vss__label1xt0 sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X80 iref__label4xt1 iref__label4xt0 vss__label1xt3 vss__label1xt2 sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
Rw600 replica replica__a_8454_n981n1 7.51375
.ends gain_mirror
