* Threshold DAC step and linearity in the channel

.include benches/fixture.spice
.include benches/code.spice
.param code=14
.option method=gear reltol=1e-4

* Some codes need more than the default 100 Newton iterations for their
* operating point. Without this, ngspice falls back to a transient start and
* returns a wrong current (code 50 at ss_cold read -139 uA).
.option itl1=400

* Code 14 (1.5 p.e.) keeps the comparator quiet through the single-cell
* pulse with its input near the working point, as in the pulse bench.
vdd vdd 0 {vdd}
xsipm in cathode sipm nf=1 t0=100n

.control
save v(out) v(vdd) i(v.xdut.xchannel.vprobe)

* single-cell peak of the current into the comparator
tran 0.02n 250n 0 0.2n
let probe = i(v.xdut.xchannel.vprobe)
meas tran baseline_a avg probe from=80n to=99n
meas tran lowest_a min probe from=100n to=200n
let peak_ua = (baseline_a - lowest_a) * 1e6
echo "peak_ua = $&peak_ua"

* every code by its bit drivers, one operating point each
set transient = $curplot
let current = vector(64)
let taken = 0
let code = 0
while code < 64
  let bit = code
  let k = 0
  while k < 6
    let level = (bit - 2 * floor(bit / 2)) * v(vdd)[0]
    alter vthr$&k dc = $&level
    let bit = floor(bit / 2)
    let k = k + 1
  end
  set sampled = none
  op
  let sample = i(v.xdut.xchannel.vprobe)
  set sampled = "$&sample"
  destroy $curplot
  setplot $transient
  let current[code] = $sampled
  let taken = taken + 1 + 0 * $sampled
  let code = code + 1
end

* step, linearity and range, only from a complete set of codes
if taken ne 64
  echo "dac bench: $&taken of 64 operating points were taken"
else
  let lsb = (current[63] - current[0]) / 63
  let steps = (current[1,63] - current[0,62]) / lsb - 1
  let dnl_lsb = vecmax(abs(steps))
  let ideal = current[0] + lsb * vector(64)
  let inl_lsb = vecmax(abs(current - ideal)) / abs(lsb)
  let lsb_ua = lsb * 1e6
  let full_scale_ua = (current[63] - current[0]) * 1e6
  let step_pe = lsb_ua / peak_ua
  echo "lsb_ua = $&lsb_ua"
  echo "full_scale_ua = $&full_scale_ua"
  echo "inl_lsb = $&inl_lsb"
  echo "dnl_lsb = $&dnl_lsb"
  echo "step_pe = $&step_pe"
end
.endc
.end
