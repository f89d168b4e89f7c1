* Saturation bench case, schematic style
* Taken: input stage XMCG XMS0 XMS[2] XMS[1] XMC0 XMS2 XMOT XMOA XMOB XMPR XMFT
* XMFA XMFB, gain mirror XMA0 XMA[1]
* XMC0 XMC[1] XMR1 XMR2, regulator XMP0..XMP6 XMN1..XMN4, DAC XMR[2] XMR[1]
* XMU0 XMU1[1] XMU1[0] XMN[1] XMP[1]. The others share a gate net or a
* polarity with a taken device but are not taken.

.subckt input_stage vdd vss in sense gate drain base iref
*.PININFO vdd:B vss:B in:B sense:B gate:I drain:B base:B iref:I
XMCG drain gate in vss sg13_lv_nmos w=80u l=0.3u ng=8 m=1
XMR0 iref iref vss vss sg13_lv_nmos w=6.8u l=1.4u ng=1 m=1
XMS0 in iref vss vss sg13_lv_nmos w=68u l=1.4u ng=10 m=1
XMS[2] sink iref vss vss sg13_lv_nmos w=68u l=1.4u ng=10 m=1
XMS[1] sink iref vss vss
+ sg13_lv_nmos w=68u l=1.4u ng=10 m=1
XMC0 base cascode sink vss sg13_lv_nmos w=400u l=0.5u ng=40 m=1
XMR3 bias_p iref vss vss sg13_lv_nmos w=6.8u l=1.4u ng=1 m=1
XMD1 detect gate vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XMA5 cascode stage vss vss sg13_lv_nmos w=8u l=4u ng=4 m=1
XMA6 cascode bias_p vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=1
XMO2 vss in overflow overflow sg13_lv_pmos w=20u l=0.13u ng=4 m=1
XMOT ov_tail bias_p vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=1
XMOA ov_a in ov_tail ov_tail sg13_lv_pmos w=16u l=0.2u ng=4 m=1
XMOB ov_y vref ov_tail ov_tail sg13_lv_pmos w=16u l=0.2u ng=4 m=1
XMOF ov_y ov_a vss vss sg13_lv_nmos w=48u l=1u ng=6 m=1
XMOX ov_x vss ov_y ov_y sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMO3 in ov_x vss vss sg13_lv_nmos w=48u l=0.13u ng=6 m=1
XMPD rref rref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1
XMPR rr rref vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1
XMS1 rref iref vss vss sg13_lv_nmos w=1.7u l=14u ng=1 m=1
XMS2 in iref vss vss sg13_lv_nmos w=1.7u l=14u ng=1 m=1
XMFT ftail iref vss vss sg13_lv_nmos w=13.6u l=1.4u ng=2 m=1
XMFA fo rr ftail vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMFB fm gate ftail vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMFO fo fm vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMPU gate fo vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XRS sink sink_sense vss rppd w=1e-6 l=4e-6 m=1 b=0
.ends

.subckt gain_mirror vdd vss in out iref
*.PININFO vdd:B vss:B in:I out:O iref:I
XMA0 s0 in vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6 m=1
XMA[1] s[1] in vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6 m=1
XMC0 in vcas s0 vdd sg13_lv_pmos w=100u l=0.25u ng=10 m=1
XMC[1] out vcas s[1] vdd sg13_lv_pmos w=100u l=0.25u ng=10 m=1
XMB0 iref iref vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XMB1 vcas iref vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XMR1 replica vcas vdd vdd sg13_lv_pmos w=1.6u l=0.5u ng=1 m=1
XMR2 vcas vcas replica vdd sg13_lv_pmos w=10u l=0.25u ng=2 m=1
.ends

.subckt regulator vdd vss sense vref gate iref
*.PININFO vdd:B vss:B sense:I vref:I gate:O iref:I
XMB0 iref iref vss vss sg13_lv_nmos w=8u l=2u ng=1 m=1
XMB1 vbp iref vss vss sg13_lv_nmos w=16u l=2u ng=2 m=1
XMB2 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XMB3 vbnc vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMB4 vbnc vbnc vss vss sg13_lv_nmos w=1.5u l=2u ng=1 m=1
XMB5 vbpc iref vss vss sg13_lv_nmos w=8u l=2u ng=1 m=1
XMB6 vbpc vbpc vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMP0 tail vbp vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32 m=1
XMP1 fold_a vref tail tail sg13_lv_pmos w=120u l=0.2u ng=24 m=1
XMP2 fold_b sense tail tail sg13_lv_pmos w=120u l=0.2u ng=24 m=1
XMN1 fold_a iref vss vss sg13_lv_nmos w=224u l=2u ng=28 m=1
XMN2 fold_b iref vss vss sg13_lv_nmos w=224u l=2u ng=28 m=1
XMN3 mirror vbnc fold_a vss sg13_lv_nmos w=96u l=0.5u ng=8 m=1
XMN4 gate vbnc fold_b vss sg13_lv_nmos w=96u l=0.5u ng=8 m=1
XMP3 top_a mirror vdd vdd sg13_lv_pmos w=64u l=0.8u ng=8 m=1
XMP4 top_b mirror vdd vdd sg13_lv_pmos w=64u l=0.8u ng=8 m=1
XMP5 mirror vbpc top_a vdd sg13_lv_pmos w=32u l=0.4u ng=4 m=1
XMP6 gate vbpc top_b vdd sg13_lv_pmos w=32u l=0.4u ng=4 m=1
XCO gate vss cap_cmim w=12u l=12u m=1
XCW2 gate vss cparasitic C=30f
.ends

.subckt threshold_dac vdd vss vref thr0 thr1 thr2 thr3 thr4 thr5 trim0 trim1 trim2 trim3 trim4 hold out hyst iref
*.PININFO vdd:B vss:B vref:I thr0:I thr1:I thr2:I thr3:I thr4:I thr5:I trim0:I trim1:I trim2:I trim3:I trim4:I
*+ hold:I out:O hyst:O iref:I
XMB[1] iref iref vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XMA4 drive mirror vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMN[1] bias drive vss vss sg13_lv_nmos w=12u l=4u ng=1 m=1
XMD[2] bias bias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XMD[1] bias bias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XMR[2] sense bias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XMR[1] sense bias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XMT4 trim_sink drive vss vss sg13_lv_nmos w=12u l=4u ng=1 m=1
XMHP hyst_bias bias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XMHR[1] hyst_bias hyst_bias vss vss sg13_lv_nmos w=1.5u l=4u ng=1 m=1
XMH1[0] hyst_sink1 hyst_bias vss vss sg13_lv_nmos w=1.5u l=4u ng=1 m=1
XMU0 source0 bias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XMS0A out out_gate0 source0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMU1[1] source1 bias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XMU1[0] source1 bias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
XMS1B vss dump_gate1 source1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XR1 sense vss vss rppd w=2e-6 l=90.7e-6 m=1 b=0
.ends
