* Comparator trip and release against the threshold code and trim

.include benches/probed.spice
* A 1 TOhm shunt at every node, and a charge tolerance of 1 fC that lets the
* step shrink before the comparator flips, and KLU, as in the channel bench
.option method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-15 klu

* The cases run as slow ramps in one transient, because a DC sweep stalls
* at every point where the comparator flips, and a second transient would
* start from an operating point that leaves the detector's bias filter
* charging. Every driver is a piecewise-linear source with 1 ns edges, whose
* corners the simulator steps on.
* Until 100 ns the code is 6 (1.5 p.e.) with no input, for the single-cell
* pulse. From 101 ns to 1.1 us the input goes from -2 to -1 uA at code 6,
* for the gain. Each segment k from 1.1 us + k * 2 us then sets code k of
* the list and ramps the input current from lo(code) up past the code's
* threshold to hi(code) in 1 us and back down in 1 us, slow against the
* comparator's few nanoseconds of delay. Segments 6 and 7 repeat code 16
* with the trim at -16 and +15, which the control block sets on the trim
* drivers. lsb_input, about one LSB at the input, only sets the ramp, which
* leaves room for every corner and trim.
.param lsb_input=0.63u
.func lo(c) {-0.3 * c * lsb_input - 0.5u}
.func hi(c) {1.5 * c * lsb_input + 0.5u}
vdd vdd 0 {vdd}
xsipm in cathode sipm nf=1 t0=20n
vlevel level 0 pwl(0 0 100n 0 101n -2u 1.1u -1u
+ 1.101u {lo(1)} 2.1u {hi(1)} 3.1u {lo(1)}
+ 3.101u {lo(2)} 4.1u {hi(2)} 5.1u {lo(2)}
+ 5.101u {lo(4)} 6.1u {hi(4)} 7.1u {lo(4)}
+ 7.101u {lo(12)} 8.1u {hi(12)} 9.1u {lo(12)}
+ 9.101u {lo(32)} 10.1u {hi(32)} 11.1u {lo(32)}
+ 11.101u {lo(16)} 12.1u {hi(16)} 13.1u {lo(16)}
+ 13.101u {lo(16)} 14.1u {hi(16)} 15.1u {lo(16)}
+ 15.101u {lo(16)} 16.1u {hi(16)} 17.1u {lo(16)})
binject 0 in i=v(level)

* code drivers with their 1 kOhm output resistance: code 6 until 1.1 us,
* then codes 1, 2, 4, 12, 32 and 16 for 2 us each, 16 to the end
vthr0 thr0_source 0 pwl(0 0 1.1u 0 1.101u {vdd} 3.1u {vdd} 3.101u 0)
vthr1 thr1_source 0 pwl(0 {vdd} 1.1u {vdd} 1.101u 0 3.1u 0 3.101u {vdd} 5.1u {vdd} 5.101u 0)
vthr2 thr2_source 0 pwl(0 {vdd} 1.1u {vdd} 1.101u 0 5.1u 0 5.101u {vdd} 9.1u {vdd} 9.101u 0)
vthr3 thr3_source 0 pwl(0 0 7.1u 0 7.101u {vdd} 9.1u {vdd} 9.101u 0)
vthr4 thr4_source 0 pwl(0 0 11.1u 0 11.101u {vdd})
vthr5 thr5_source 0 pwl(0 0 9.1u 0 9.101u {vdd} 11.1u {vdd} 11.101u 0)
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
* a transient that stopped early gives no figures
let end_time = time[length(time) - 1]
let complete = end_time ge 17.09u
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
let taken = 0
let k = 0
while k < cases
  let start = 1.1u + 2u * k
  let turn = start + 1u
  let stop = start + 2u
  * a measurement that finds no crossing leaves its zero, and is not taken
  let trip_a = 0
  let release_a = 0
  meas tran trip_a find v(level) when v(out)=$&mid rise=1 from=$&start to=$&turn
  meas tran release_a find v(level) when v(out)=$&mid fall=1 from=$&turn to=$&stop
  let trip[k] = trip_a
  let release[k] = release_a
  let taken = taken + (trip_a ne 0) + (release_a ne 0)
  if k ge 5
    let zero_a = 0
    meas tran zero_a find i(vprobe) when v(level)=0 rise=1 from=$&start to=$&turn
    let threshold[k - 5] = zero_a
    let taken = taken + (zero_a ne 0)
  end
  let k = k + 1
end

* photoelectron at the input, from the peak and the gain
let photoelectron_ua = photoelectron_a * 1e6
echo "gain = $&gain"
echo "photoelectron_ua = $&photoelectron_ua"

* release as a share of the trip point, in every case
let release_pct = 100 * release / (trip + (trip eq 0))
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
if complete * (taken eq (2 * cases + 3))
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
else
  echo "hysteresis bench: $&taken of the 19 crossings found, transient to $&end_time s of 17.1 us"
end
.endc
.end
