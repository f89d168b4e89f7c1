* Readout channel

* The regulator senses the input on its own line, so the sense tap can be
* routed apart from the input pin in layout. The line's 80 Ohm rppd adds
* 1.2 nV/rtHz and gives the loop bench a place to inject. vprobe is a 0 V
* ammeter in series with the comparator input, so that benches see the
* current the comparator takes after the node capacitance.
.subckt channel vdd vss in vref thr0 thr1 thr2 thr3 thr4 thr5 out
+ iref_reg iref_in iref_mir iref_dac

* input regulation loop
xsense_line in sense vss rppd w=4e-6 l=1e-6 m=1 b=0
xregulator vdd vss sense vref gate iref_reg regulator
xinput_stage vdd vss in gate drain node iref_in input_stage

* gain and threshold at the comparator node
xgain_mirror vdd vss drain node iref_mir gain_mirror
xthreshold_dac vdd vss vref thr0 thr1 thr2 thr3 thr4 thr5 node iref_dac threshold_dac
vprobe node compin 0
xcomparator vdd vss compin out comparator

* wire loads of the nets that join blocks
xwire_gate gate vss cparasitic C=15f
xwire_drain drain vss cparasitic C=10f
xwire_node node vss cparasitic C=25f
xwire_in in vss cparasitic C=20f
.ends channel
