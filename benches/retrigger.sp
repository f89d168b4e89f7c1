* Retriggering on noise

.include benches/fixture.spice
.param noise_pa=68
* A charge tolerance of 1 fC lets the step shrink before the comparator
* switches, and KLU, as in the channel bench
.option method=gear reltol=1e-4 chgtol=1e-15 klu

* Input current noise from a seeded random source, held for 2 ns, whose
* density matches the input-referred density of the noise bench at 10 MHz
* (noise_pa, typical corner); its rms is noise_pa / sqrt(2 * 2 ns).
vdd vdd 0 {vdd}
inoise 0 in trrandom(2 2n 0 {noise_pa * 1e-12 / sqrt(4e-9)} 0)

* codes 1, 2 and 4 in turn (0.25, 0.5 and 1 p.e.)
vthr0 thr0_source 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0)
vthr1 thr1_source 0 pwl(0 0 2.5u 0 2.501u {vdd} 4.5u {vdd} 4.501u 0)
vthr2 thr2_source 0 pwl(0 0 4.5u 0 4.501u {vdd})
vthr3 thr3_source 0 0
vthr4 thr4_source 0 0
vthr5 thr5_source 0 0
rthr0 thr0_source thr0 1k
rthr1 thr1_source thr1 1k
rthr2 thr2_source thr2 1k
rthr3 thr3_source thr3 1k
rthr4 thr4_source thr4 1k
rthr5 thr5_source thr5 1k

* five single cells at each code, 300 ns apart
xsipm in cathode cell sipm_cells nf=1 n=3600
iavalanche cathode cell pwl(0 0
+ 1.0u 0 1.00005u 0.6336m 1.00025u 0   1.3u 0 1.30005u 0.6336m 1.30025u 0
+ 1.6u 0 1.60005u 0.6336m 1.60025u 0   1.9u 0 1.90005u 0.6336m 1.90025u 0
+ 2.2u 0 2.20005u 0.6336m 2.20025u 0   3.0u 0 3.00005u 0.6336m 3.00025u 0
+ 3.3u 0 3.30005u 0.6336m 3.30025u 0   3.6u 0 3.60005u 0.6336m 3.60025u 0
+ 3.9u 0 3.90005u 0.6336m 3.90025u 0   4.2u 0 4.20005u 0.6336m 4.20025u 0
+ 5.0u 0 5.00005u 0.6336m 5.00025u 0   5.3u 0 5.30005u 0.6336m 5.30025u 0
+ 5.6u 0 5.60005u 0.6336m 5.60025u 0   5.9u 0 5.90005u 0.6336m 5.90025u 0
+ 6.2u 0 6.20005u 0.6336m 6.20025u 0)

.control
save v(out) v(vdd)
tran 0.2n 6.5u 0 1n

* per event: missed (no edge), extra edges and an output still high at the
* end of the window; elsewhere: false fires
let high = v(out) gt (0.5 * v(vdd))
let n = length(high)
let rising = (high[1,n-1] - high[0,n-2]) gt 0
let t = time[1,n-1]
compose first values 1.0u 3.0u 5.0u
compose span_start values 0.5u 2.5u 4.5u
compose span_end values 2.5u 4.5u 6.5u
compose codes values 1 2 4
let k = 0
while k < 3
  * counters start from the data, so that a missing output prints no figure
  let windows = 0 * t
  let missed = 0 * n
  let extra = 0 * n
  let stuck = 0 * n
  let e = 0
  while e < 5
    let start = first[k] + e * 0.3u
    let window = (t ge start) * (t lt (start + 150n))
    let edges = floor(mean(rising * window) * length(rising) + 0.5)
    let missed = missed + (edges eq 0)
    let extra = extra + (edges gt 1) * (edges - 1)
    let closing = (t ge (start + 145n)) * (t lt (start + 150n))
    let stuck = stuck + (vecmax(high[1,n-1] * closing) gt 0)
    let windows = windows + window
    let e = e + 1
  end
  let span = (t ge span_start[k]) * (t lt span_end[k])
  let elsewhere = floor(mean(rising * span * (1 - windows)) * length(rising) + 0.5)
  let code = codes[k]
  echo "missed_c$&code = $&missed"
  echo "extra_pulses_c$&code = $&extra"
  echo "stuck_c$&code = $&stuck"
  echo "false_fires_c$&code = $&elsewhere"
  let k = k + 1
end
.endc
.end
