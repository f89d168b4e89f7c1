* Threshold trip point at a mid code

.include benches/fixture.spice
.include benches/code.spice
.param code=12
.option method=gear reltol=1e-4

* One photoelectron is 2.508 uA of steady input current: the single-cell
* peak at the comparator at the typical corner (10.03 uA, pulse bench)
* divided by the mirror gain of 4. Code 12 asks for 1 p.e. above the
* code-8 pedestal.
vdd vdd 0 {vdd}
xsipm in cathode sipm nf=1 amp=0
iinject 0 in 0

.control
save v(out) v(in) v(vdd)
dc iinject -3u 8u 0.01u
let mid = 0.5 * v(vdd)[0]
meas dc trip_a when v(out)=$&mid rise=1
let offset_pe = trip_a / 2.508e-6 - 1
let trip_ua = trip_a * 1e6
echo "trip_ua = $&trip_ua"
echo "offset_pe = $&offset_pe"
.endc
.end
