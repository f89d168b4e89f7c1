* Readout channel

* Everything up to the comparator node. The regulator senses the input on
* the input stage's own Kelvin line, so the tap is drawn at the pad. The
* hysteresis current leaves through hyst, which the channel joins to the
* node on the comparator's side.
.subckt front_end vdd vss in vref thr0 thr1 thr2 thr3 thr4 thr5
+ trim0 trim1 trim2 trim3 trim4 hold node hyst iref_reg iref_in iref_mir iref_dac

* input regulation loop
xregulator vdd vss sense vref gate iref_reg regulator
xinput_stage vdd vss in sense gate drain node iref_in vref input_stage

* gain and threshold at the comparator node
xgain_mirror vdd vss drain node iref_mir gain_mirror
xthreshold_dac vdd vss vref thr0 thr1 thr2 thr3 thr4 thr5 trim0 trim1 trim2 trim3 trim4
+ hold node hyst iref_dac threshold_dac

* wire loads of the nets that join blocks
xwire_gate gate vss cparasitic C=15f
xwire_drain drain vss cparasitic C=10f
xwire_node node vss cparasitic C=25f
xwire_in in vss cparasitic C=20f
xwire_sense sense vss cparasitic C=5f
xwire_hold hold vss cparasitic C=5f
.ends front_end

.subckt channel vdd vss in vref thr0 thr1 thr2 thr3 thr4 thr5
+ trim0 trim1 trim2 trim3 trim4 out iref_reg iref_in iref_mir iref_dac
xfront_end vdd vss in vref thr0 thr1 thr2 thr3 thr4 thr5 trim0 trim1 trim2 trim3 trim4
+ hold node node iref_reg iref_in iref_mir iref_dac front_end
xcomparator vdd vss node out hold comparator
.ends channel
