* Threshold trip point at a mid code

.include benches/probed.spice
.include benches/code.spice
.param code=6
.option method=gear reltol=1e-4

* The photoelectron is taken in this deck: the single-cell peak at the
* comparator input, at code 6 (1.5 p.e.) so that the comparator stays quiet,
* and the DC gain from the input to the comparator input. Code 4 then asks
* for 1 p.e., with the trim at zero.
vdd vdd 0 {vdd}
xsipm in cathode sipm nf=1 t0=20n
iinject 0 in 0

.control
save v(out) v(vdd) i(vprobe)

* single-cell peak of the current into the comparator
tran 0.02n 70n 0 0.2n
let probe = i(vprobe)
meas tran baseline_a avg probe from=10n to=19n
meas tran lowest_a min probe from=20n to=70n
let peak_a = baseline_a - lowest_a
set peak = "$&peak_a"

* code 4 by its bit drivers
alter vthr1 dc = 0

* trip point, and the gain below it
dc iinject -3u 8u 0.01u
let mid = 0.5 * v(vdd)[0]
meas dc trip_a when v(out)=$&mid rise=1
meas dc probe_low find i(vprobe) at=-2u
meas dc probe_high find i(vprobe) at=-1u
let gain = (probe_low - probe_high) / 1u
let photoelectron_a = $peak / gain
let offset_pe = trip_a / photoelectron_a - 1
let trip_ua = trip_a * 1e6
let photoelectron_ua = photoelectron_a * 1e6
echo "gain = $&gain"
echo "photoelectron_ua = $&photoelectron_ua"
echo "trip_ua = $&trip_ua"
echo "offset_pe = $&offset_pe"
.endc
.end
