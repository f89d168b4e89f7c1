Single-cell pulse at the comparator input

.include benches/probed.spice
.include benches/code.spice
.param code=6
.param cells=1

* Code 6 sets the threshold at 1.5 p.e., so one cell does
* not fire while the comparator input sits near its working point.
vdd vdd 0 {vdd}
xsipm in cathode sipm nf={cells} n=3600 t0=300n amp=1

* KLU, as in the channel bench
.option method=gear reltol=1e-4 klu
.control
save vprobe#branch v(out)
tran 20p 550n 0 50p

* Take the baseline in two windows before the pulse
let probe = vprobe#branch
meas tran early avg probe from=150n to=200n
meas tran late avg probe from=250n to=295n
let drift_ua = abs(late - early) * 1e6
echo "drift_ua = $&drift_ua"

* Pick the larger excursion, so the probe orientation does not matter
let down = late - probe
let up = probe - late
meas tran down_max max down from=300n to=550n
meas tran up_max max up from=300n to=550n
if up_max gt down_max
  let signal = up
else
  let signal = down
end
meas tran peak max signal from=300n to=550n

* Find the peak time from the 99.9 % crossings on both sides
let level_peak = 0.999 * peak
let level_10 = 0.1 * peak
let level_90 = 0.9 * peak
let level_e = peak / exp(1)
meas tran peak_start when signal=level_peak rise=1
meas tran peak_end when signal=level_peak fall=1
meas tran t10 when signal=level_10 rise=1
meas tran t90 when signal=level_90 rise=1
meas tran te when signal=level_e fall=1
let peak_time = (peak_start + peak_end) / 2
let rise_ns = (t90 - t10) * 1e9
let recovery_ns = (te - peak_time) * 1e9
let peak_ua = peak * 1e6

* Print the pulse figures only from a settled baseline
if drift_ua lt 0.05
  echo "rise_ns = $&rise_ns"
  echo "recovery_ns = $&recovery_ns"
  echo "peak_ua = $&peak_ua"
else
  echo "pulse: baseline drifted by $&drift_ua uA before the pulse, no figures"
end

* Flag a comparator that fired on one cell
meas tran out_max max v(out) from=150n to=550n
let fired = out_max gt 0.5
echo "fired = $&fired"

* Write the pulse for the datasheet on a 0.25 ns grid
set source = $curplot
setplot new
let time = 290e-9 + 0.25e-9 * vector(441)
setscale time
let current_a = interpolate({$source}.signal)
set wr_singlescale
set wr_vecnames
wrdata pulse_wave.txt current_a
.endc
.end
