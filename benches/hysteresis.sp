* Comparator trip and release against the threshold code and trim

.include benches/probed.spice
* A 1 TOhm shunt at every node lets the comparator flip through on the
* extracted front end, as in the channel bench
.option method=gear reltol=1e-4 rshunt=1e12

* The cases run as slow ramps in one transient, because a DC sweep stalls
* at every point where the comparator flips, and a second transient would
* start from an operating point that leaves the detector's bias filter
* charging. vsweep walks through the cases.
* Below -1.5 the code is 6 (1.5 p.e.) with no input, for the single-cell
* pulse. From -1 to 0 the input goes from -2 to -1 uA at code 6, for the
* gain. Each segment k (k <= v(sweep) < k + 1) then sets code k of the
* list and ramps the input current up past the code's threshold in 1 us and
* back down in 1 us, slow against the comparator's few nanoseconds of
* delay. Segments 6 and 7 repeat code 16 with the trim at -16 and +15,
* which the control block sets on the trim drivers. lsb_input, about one
* LSB at the input, only sets the ramp, which leaves room for every corner
* and trim.
.param lsb_input=0.63u
vdd vdd 0 {vdd}
xsipm in cathode sipm nf=1 t0=20n
vsweep sweep 0 pwl(0 -2 100n -2 101n -1 1.1u 0 17.1u 8)
bcode code 0 v=v(sweep) < 0 ? 6 : v(sweep) < 1 ? 1 : v(sweep) < 2 ? 2 : v(sweep) < 3 ? 4
+ : v(sweep) < 4 ? 12 : v(sweep) < 5 ? 32 : 16
blevel level 0 v=v(sweep) < -1.5 ? 0 : v(sweep) < 0 ? -2u + (v(sweep) + 1) * 1u
+ : -0.3 * v(code) * {lsb_input} - 0.5u + (1.8 * v(code) * {lsb_input} + 1u)
+ * (1 - abs(2 * (v(sweep) - floor(v(sweep))) - 1))
binject 0 in i=v(level)

* code drivers with their 1 kOhm output resistance
bthr0 thr0_source 0 v={vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bthr1 thr1_source 0 v={vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bthr2 thr2_source 0 v={vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bthr3 thr3_source 0 v={vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bthr4 thr4_source 0 v={vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bthr5 thr5_source 0 v={vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
rthr0 thr0_source thr0 1k
rthr1 thr1_source thr1 1k
rthr2 thr2_source thr2 1k
rthr3 thr3_source thr3 1k
rthr4 thr4_source thr4 1k
rthr5 thr5_source thr5 1k

.control
save v(out) v(vdd) i(vprobe) v(level)
compose codes values 1 2 4 12 32 16 16 16
compose trims values 0 0 0 0 0 0 (-16) 15
let cases = length(codes)
let trip = vector(cases)
let release = vector(cases)
let threshold = vector(3)

* trim at -16 (bit 4 alone) in segment 6, then at 15 (bits 0 to 3) in segment 7
let supply = @vdd[dc]
alter @vtrim4[pwl] = [ 0 0 13.1u 0 13.101u $&supply 15.1u $&supply 15.101u 0 ]
alter @vtrim0[pwl] = [ 0 0 15.1u 0 15.101u $&supply ]
alter @vtrim1[pwl] = [ 0 0 15.1u 0 15.101u $&supply ]
alter @vtrim2[pwl] = [ 0 0 15.1u 0 15.101u $&supply ]
alter @vtrim3[pwl] = [ 0 0 15.1u 0 15.101u $&supply ]

* one transient through every case
tran 1n 17.1u 0 2n
let probe = i(vprobe)
meas tran baseline_a avg probe from=10n to=19n
meas tran lowest_a min probe from=20n to=70n
let peak_a = baseline_a - lowest_a
meas tran probe_low find i(vprobe) at=0.3u
meas tran probe_high find i(vprobe) at=1.05u
meas tran level_low find v(level) at=0.3u
meas tran level_high find v(level) at=1.05u
let gain = (probe_low - probe_high) / (level_high - level_low)
let photoelectron_a = peak_a / gain
let mid = 0.5 * supply
let k = 0
while k < cases
  let start = 1.1u + 2u * k
  let turn = start + 1u
  let stop = start + 2u
  meas tran trip_a find v(level) when v(out)=$&mid rise=1 from=$&start to=$&turn
  meas tran release_a find v(level) when v(out)=$&mid fall=1 from=$&turn to=$&stop
  let trip[k] = trip_a
  let release[k] = release_a
  if k ge 5
    meas tran zero_a find i(vprobe) when v(level)=0 rise=1 from=$&start to=$&turn
    let threshold[k - 5] = zero_a
  end
  let k = k + 1
end

* photoelectron at the input, from the peak and the gain
let photoelectron_ua = photoelectron_a * 1e6
echo "gain = $&gain"
echo "photoelectron_ua = $&photoelectron_ua"

* release as a share of the trip point, in every case
let release_pct = 100 * release / trip
let k = 0
while k < cases
  let code = codes[k]
  let trim = trims[k]
  let trip_pe = trip[k] / photoelectron_a
  let release_pe = release[k] / photoelectron_a
  let share = release_pct[k]
  echo "code $&code, trim $&trim: trip at $&trip_pe p.e., release at $&release_pe p.e., $&share % of the trip"
  let k = k + 1
end
let release_min_pct = vecmin(release_pct)
let release_max_pct = vecmax(release_pct)
echo "release_min_pct = $&release_min_pct"
echo "release_max_pct = $&release_max_pct"

* trim step and range from the threshold current at code 16 with no input
let trim_step_pe = abs(threshold[2] - threshold[1]) / 31 / gain / photoelectron_a
let trim_up_pe = abs(threshold[2] - threshold[0]) / gain / photoelectron_a
let trim_down_pe = abs(threshold[0] - threshold[1]) / gain / photoelectron_a
echo "trim_step_pe = $&trim_step_pe"
echo "trim_up_pe = $&trim_up_pe"
echo "trim_down_pe = $&trim_down_pe"
.endc
.end
