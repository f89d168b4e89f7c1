* Retriggering on noise

.include benches/probed.spice
.include benches/code.spice
.param code=1
.param noise_sigma=0
* A charge tolerance of 1 fC lets the step shrink before the comparator
* switches. The transients use KLU, as in the channel bench; the noise
* analysis takes the default solver, because this ngspice refuses .noise
* with KLU.
.option method=gear reltol=1e-4 chgtol=1e-15

* Input current noise from a seeded random source, held for 2 ns. Its
* standard deviation noise_sigma is set at each code so that the current
* noise it gives at the comparator input equals the .noise integral of the
* whole channel there (1 kHz to 1 GHz) at this corner and code. hsense turns
* the comparator input current into a voltage for .noise and loads nothing.
vdd vdd 0 {vdd}
inoise 0 in dc 0 ac 1 trrandom(2 2n 0 {noise_sigma} 0)
hsense sense 0 vprobe 1
rsense sense 0 1meg

* five single cells, 300 ns apart
xsipm in cathode cell sipm_cells nf=1 n=3600
iavalanche cathode cell pwl(0 0
+ 0.5u 0 0.50005u 0.6336m 0.50025u 0   0.8u 0 0.80005u 0.6336m 0.80025u 0
+ 1.1u 0 1.10005u 0.6336m 1.10025u 0   1.4u 0 1.40005u 0.6336m 1.40025u 0
+ 1.7u 0 1.70005u 0.6336m 1.70025u 0)

.control
save v(out) v(vdd)
* codes 1, 2 and 4 in turn (0.25, 0.5 and 1 p.e.)
foreach code 1 2 4
  alterparam code = $code
  alterparam noise_sigma = 0
  reset
  destroy all
  option sparse
  noise v(sense) inoise dec 20 1k 1g
  let irms_na = onoise_total * 1e9
  set irms_na = "$&irms_na"
  * the held source's one-sided density is 2 sigma^2 T sinc^2(pi f T), T = 2 ns;
  * its power at the comparator input per unit sigma^2 is the integral of that
  * shape times the channel's gain |H|^2 = (onoise / inoise)^2
  setplot previous
  let f = frequency
  let nf = length(f)
  let x = pi * f * 2n
  let shape = 2 * 2n * (sin(x) / x) ^ 2 * (onoise_spectrum / inoise_spectrum) ^ 2
  let slices = (shape[1,nf-1] + shape[0,nf-2]) / 2 * (f[1,nf-1] - f[0,nf-2])
  let gain2 = mean(slices) * length(slices)
  let sigma_na = $irms_na / sqrt(gain2)
  let sigma = sigma_na * 1e-9
  echo "noise_irms_na_c$code = $irms_na"
  echo "noise_sigma_na_c$code = $&sigma_na"
  alterparam noise_sigma = $&sigma
  reset
  destroy all
  option klu
  tran 0.2n 2u 0 1n

  * per event: missed (no edge), extra edges and an output still high at the
  * end of the window; elsewhere: false fires
  let high = v(out) gt (0.5 * v(vdd))
  let n = length(high)
  let rising = (high[1,n-1] - high[0,n-2]) gt 0
  let t = time[1,n-1]
  * counters start from the data, so that a missing output prints no figure
  let windows = 0 * t
  let missed = 0 * n
  let extra = 0 * n
  let stuck = 0 * n
  let e = 0
  while e < 5
    let start = 0.5u + e * 0.3u
    let window = (t ge start) * (t lt (start + 150n))
    let edges = floor(mean(rising * window) * length(rising) + 0.5)
    let missed = missed + (edges eq 0)
    let extra = extra + (edges gt 1) * (edges - 1)
    let closing = (t ge (start + 145n)) * (t lt (start + 150n))
    let stuck = stuck + (vecmax(high[1,n-1] * closing) gt 0)
    let windows = windows + window
    let e = e + 1
  end
  let elsewhere = floor(mean(rising * (1 - windows)) * length(rising) + 0.5)
  echo "missed_c$code = $&missed"
  echo "extra_pulses_c$code = $&extra"
  echo "stuck_c$code = $&stuck"
  echo "false_fires_c$code = $&elsewhere"
end
.endc
.end
