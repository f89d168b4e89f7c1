* Threshold trip point at 1 p.e.

.include benches/probed.spice
* A 1 TOhm shunt at every node, and a charge tolerance of 1 fC that lets the
* step shrink before the comparator flips, and KLU, as in the channel bench
.option method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-15 klu

* The photoelectron is taken in this deck: the single-cell peak at the
* comparator input at code 6 (1.5 p.e.), where the comparator stays quiet,
* over the DC gain from the input. A second transient from the same start
* sets code 4 (1 p.e.) at 250 ns, steps the input to -2 uA, ramps it to
* -1 uA for the gain and then on past the trip point at 3 uA/us, slow
* against the comparator's few nanoseconds of delay. A DC sweep stalled at
* the trip point at ss_cold.
vdd vdd 0 {vdd}
xsipm in cathode sipm nf=1 t0=20n
iinject 0 in pwl(0 0 300n 0 310n -2u 1.3u -1u 3.3u 5u)

* code drivers with their 1 kOhm output resistance: code 6 (bits 1 and 2),
* then code 4 from 251 ns, with a 1 ns edge
vthr0 thr0_source 0 0
vthr1 thr1_source 0 pwl(0 {vdd} 250n {vdd} 251n 0)
vthr2 thr2_source 0 {vdd}
vthr3 thr3_source 0 0
vthr4 thr4_source 0 0
vthr5 thr5_source 0 0
rthr0 thr0_source thr0 1k
rthr1 thr1_source thr1 1k
rthr2 thr2_source thr2 1k
rthr3 thr3_source thr3 1k
rthr4 thr4_source thr4 1k
rthr5 thr5_source thr5 1k

.control
save v(out) v(vdd) i(vprobe) @iinject[current]

* single-cell peak of the current into the comparator
tran 0.02n 70n 0 0.2n
let probe = i(vprobe)
meas tran baseline_a avg probe from=10n to=19n
meas tran lowest_a min probe from=20n to=70n
let peak_value = baseline_a - lowest_a
set peak = "$&peak_value"
destroy $curplot

* gain below the trip point, then the trip point of code 4
tran 0.1n 3.3u 0 2n
let injected = @iinject[current]
meas tran probe_low find i(vprobe) at=0.5u
meas tran probe_high find i(vprobe) at=1.25u
meas tran input_low find injected at=0.5u
meas tran input_high find injected at=1.25u
let gain = (probe_low - probe_high) / (input_high - input_low)
let mid = 0.5 * v(vdd)[0]
meas tran trip_a find injected when v(out)=$&mid rise=1 from=1.3u to=3.3u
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
