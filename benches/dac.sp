* Threshold DAC step and linearity in the channel

.include benches/probed.spice
* A charge tolerance of 1 fC lets the step shrink where the comparator can
* switch, as in the channel bench: at code 0, ahead of the walk, where the
* threshold is zero and one mismatch sample once stopped. KLU as in the
* channel bench.
.option method=gear reltol=1e-4 chgtol=1e-15 klu

* A short transient takes the single-cell peak at code 6 (1.5 p.e.), where
* the comparator stays quiet with its input near the working point. A second
* one, from the same start, walks the code from 0 to 63, 50 ns a code, and
* each code's current is the mean over the last 15 ns of its step. A DC
* sweep of the codes needed gmin stepping at every point on the extracted
* front end.
vdd vdd 0 {vdd}
xsipm in cathode sipm nf=1 t0=20n
* Code 6 until 250 ns, then code 0 from 251 ns; from 300 ns each bit is a
* square wave of its own period, so the code counts up by one every 50 ns.
* Edges of 1 ns, as from the controller's drivers.
vinit1 thr1_source thr1_walk pwl(0 {vdd} 250n {vdd} 251n 0)
vinit2 thr2_source thr2_walk pwl(0 {vdd} 250n {vdd} 251n 0)
vwalk0 thr0_source 0 pulse(0 {vdd} 350n 1n 1n 49n 100n)
vwalk1 thr1_walk 0 pulse(0 {vdd} 400n 1n 1n 99n 200n)
vwalk2 thr2_walk 0 pulse(0 {vdd} 500n 1n 1n 199n 400n)
vwalk3 thr3_source 0 pulse(0 {vdd} 700n 1n 1n 399n 800n)
vwalk4 thr4_source 0 pulse(0 {vdd} 1100n 1n 1n 799n 1600n)
vwalk5 thr5_source 0 pulse(0 {vdd} 1900n 1n 1n 1599n 3200n)
rthr0 thr0_source thr0 1k
rthr1 thr1_source thr1 1k
rthr2 thr2_source thr2 1k
rthr3 thr3_source thr3 1k
rthr4 thr4_source thr4 1k
rthr5 thr5_source thr5 1k

.control
save v(out) v(vdd) i(vprobe)

* single-cell peak of the current into the comparator
tran 0.02n 70n 0 0.2n
let probe = i(vprobe)
meas tran baseline_a avg probe from=10n to=19n
meas tran lowest_a min probe from=20n to=70n
let peak_value = (baseline_a - lowest_a) * 1e6
set peak = "$&peak_value"
echo "peak_ua = $peak"
destroy $curplot

* every code in one transient; the simulator steps on every edge and takes
* steps of up to 5 ns once a code has settled
tran 0.1n 3.5u 0 5n
let probe = i(vprobe)

* mean current of each code over the end of its step; a code whose window
* lies past the end of a transient that stopped early is not taken
let end_time = time[length(time) - 1]
let current = vector(64) * 0
let codes_taken = 0
let k = 0
while k < 64
  let from = 300n + k * 50n + 33n
  let to = from + 15n
  if to le end_time
    meas tran code_a avg probe from=$&from to=$&to
    let current[k] = code_a
    let codes_taken = codes_taken + 1
  end
  let k = k + 1
end

* step, linearity and range, only from a complete set of codes
if codes_taken ne 64
  echo "dac bench: the sweep gave $&codes_taken of 64 codes"
else
  let lsb = (current[63] - current[0]) / 63
  let steps = (current[1,63] - current[0,62]) / lsb - 1
  let dnl_lsb = vecmax(abs(steps))
  let ideal = current[0] + lsb * vector(64)
  let inl_lsb = vecmax(abs(current - ideal)) / abs(lsb)
  let lsb_ua = lsb * 1e6
  let full_scale_ua = (current[63] - current[0]) * 1e6
  let step_pe = lsb_ua / $peak
  echo "lsb_ua = $&lsb_ua"
  echo "full_scale_ua = $&full_scale_ua"
  echo "inl_lsb = $&inl_lsb"
  echo "dnl_lsb = $&dnl_lsb"
  echo "step_pe = $&step_pe"

  * write the code sweep for the datasheet
  set source = $curplot
  setplot new
  let code = vector(64)
  setscale code
  let current = {$source}.current
  set wr_singlescale
  set wr_vecnames
  wrdata dac_codes.txt current
end
.endc
.end
