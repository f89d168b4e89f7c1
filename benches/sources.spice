* Channel bench sources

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

* offset trim, at zero unless the deck sets it
.include benches/trim.spice
