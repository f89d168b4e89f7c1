* Threshold DAC step and linearity in the channel

.include benches/probed.spice
.option method=gear reltol=1e-4

* Every code by a DC sweep of one code voltage that sets the six bit drivers,
* so that each operating point starts from the one before. Separate operating
* points from zero needed gmin stepping on the extracted front end, about ten
* times slower. Code 6 (1.5 p.e.) stands during the single-cell pulse, where
* the comparator stays quiet with its input near the working point.
vdd vdd 0 {vdd}
xsipm in cathode sipm nf=1 t0=20n
vcode code 0 6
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
let peak_ua = (baseline_a - lowest_a) * 1e6
echo "peak_ua = $&peak_ua"
set peak = "$&peak_ua"

* every code in one sweep
dc vcode 0 63 1
let current = i(vprobe)

* step, linearity and range, only from a complete set of codes
let codes_taken = length(current)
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
set wr_singlescale
set wr_vecnames
wrdata dac_codes.txt current
.endc
.end
