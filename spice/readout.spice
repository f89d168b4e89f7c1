* Readout top level

.include spice/channel.spice

.subckt readout vdd vss in vref thr0 thr1 thr2 thr3 thr4 thr5 trim0 trim1 trim2 trim3 trim4 out
xbias vdd vss iref_reg iref_in iref_mir iref_dac bias
xchannel vdd vss in vref thr0 thr1 thr2 thr3 thr4 thr5 trim0 trim1 trim2 trim3 trim4 out
+ iref_reg iref_in iref_mir iref_dac channel

* reference lines to the channel
xwire_reg iref_reg vss cparasitic C=20f
xwire_in iref_in vss cparasitic C=20f
xwire_mir iref_mir vss cparasitic C=20f
xwire_dac iref_dac vss cparasitic C=20f
.ends readout
