* Channel bench fixture with an ammeter at the comparator input

.include benches/sources.spice

* Build the readout from its parts, so that vprobe can sit between the
* comparator node and the comparator. The hysteresis current joins on the
* comparator's side, so vprobe sees the rising threshold alone. The
* reference lines carry the same wire loads as in the readout top level.
xbias vdd 0 iref_reg iref_in iref_mir iref_dac bias
xwire_reg iref_reg 0 cparasitic C=20f
xwire_in iref_in 0 cparasitic C=20f
xwire_mir iref_mir 0 cparasitic C=20f
xwire_dac iref_dac 0 cparasitic C=20f
xfront_end vdd 0 in vref thr0 thr1 thr2 thr3 thr4 thr5 trim0 trim1 trim2 trim3 trim4
+ hold node compin iref_reg iref_in iref_mir iref_dac front_end
vprobe node compin 0
xcomparator vdd 0 compin out hold comparator
cout out 0 10f
