* Channel bench fixture

.include benches/sources.spice

* channel, with the controller's input as the load of out
xdut vdd 0 in vref thr0 thr1 thr2 thr3 thr4 thr5 trim0 trim1 trim2 trim3 trim4 out readout
cout out 0 10f
