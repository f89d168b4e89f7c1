Overload recovery after a 3000-cell event

.include benches/probed.spice
.include benches/code.spice
.param code=2

vdd vdd 0 {vdd}

* fire one 3000-cell event and three single cells after it, with the
* threshold at 0.5 p.e.
xevent in cathode sipm nf=3000 n=3594 t0=20n amp=1
xcell1 in cathode sipm nf=1 n=2 t0=220n amp=1
xcell2 in cathode sipm nf=1 n=2 t0=520n amp=1
xcell3 in cathode sipm nf=1 n=2 t0=1020n amp=1

* use gear, because the 50 ps avalanche edge stalls trapezoidal steps, and
* KLU as in the channel bench
.option method=gear reltol=1e-4 klu
.control
save v(in) v(out) v(vdd)
tran 0.5n 1.1u
linearize v(in) v(out) v(vdd)
meas tran vin_peak max v(in)

* return of the input within 50 mV of its level before the event; a single
* cell moves the input by microvolts only
meas tran vin_before avg v(in) from=5n to=19n
let outside = abs(v(in) - vin_before) gt 0.05
let settle_ns = (vecmax(outside * time) - 20n) * 1e9

* rising output edges of the event itself, up to the first test cell, and
* in each test cell's window; exactly one is right in every window
let high = v(out) gt (0.5 * v(vdd))
let n = length(high)
let rising = (high[1,n-1] - high[0,n-2]) gt 0
let t = time[1,n-1]
let during = (t ge 20n) * (t lt 220n)
let event_edges = floor(mean(rising * during) * length(rising) + 0.5)
compose cells values 220n 520n 1020n
let edges = vector(3) + 0 * n
let k = 0
while k < 3
  let window = (t ge cells[k]) * (t lt (cells[k] + 80n))
  let edges[k] = floor(mean(rising * window) * length(rising) + 0.5)
  let k = k + 1
end

* take the first cell from which every cell gives exactly one edge, 2 if none does
let recovered_us = 2 + 0 * n
if edges[2] eq 1
  let recovered_us = 1
  if edges[1] eq 1
    let recovered_us = 0.5
    if edges[0] eq 1
      let recovered_us = 0.2
    end
  end
end
echo "vin_peak_v = $&vin_peak"
echo "settle_ns = $&settle_ns"
echo "event_edges = $&event_edges"
let edges_0u2 = edges[0]
let edges_0u5 = edges[1]
let edges_1u0 = edges[2]
echo "edges_0u2 = $&edges_0u2"
echo "edges_0u5 = $&edges_0u5"
echo "edges_1u0 = $&edges_1u0"
echo "recovered_us = $&recovered_us"
.endc
.end
