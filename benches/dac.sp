* Threshold DAC step and linearity in the channel

.include benches/probed.spice
.option method=gear reltol=1e-4

* A short transient takes the single-cell peak at code 6 (1.5 p.e.), where
* the comparator stays quiet with its input near the working point. A second
* one, from the same start, walks the code from 0 to 63, 50 ns a code, and
* each code's current is the mean over the last 15 ns of its step. A DC
* sweep of the codes needed gmin stepping at every point on the extracted
* front end.
vdd vdd 0 {vdd}
xsipm in cathode sipm nf=1 t0=20n
vcode code 0 pwl(0 6 250n 6 300n -0.5 3.5u 63.5)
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

* every code in one transient
tran 0.1n 3.5u 0 2n
let probe = i(vprobe)

* mean current of each code over the end of its step
let current = vector(64) * 0
let codes_taken = 0
let k = 0
while k < 64
  let from = 300n + k * 50n + 33n
  let to = from + 15n
  meas tran code_a avg probe from=$&from to=$&to
  let current[k] = code_a
  let codes_taken = codes_taken + 1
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
end

* Write the code sweep for the datasheet
set source = $curplot
setplot new
let code = vector(64)
setscale code
let current = {$source}.current
set wr_singlescale
set wr_vecnames
wrdata dac_codes.txt current
.endc
.end
