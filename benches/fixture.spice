* Channel bench fixture

.include spice/readout.spice
.include benches/sipm.spice

* reference through its source resistance
vvref vref_source 0 {vref}
rvref vref_source vref 1k
cvref vref 0 10p

* detector bias supply with its filter
vcathode cathode_source 0 {vref + 24.88}
rcathode cathode_source cathode 1k
ccathode cathode 0 100n

* channel, with the controller's input as the load of out
xdut vdd 0 in vref thr0 thr1 thr2 thr3 thr4 thr5 out readout
cout out 0 10f
