* Channel function from power-up

.include benches/fixture.spice
* A 1 TOhm shunt at every node lets the first cell pulse through at ss, 85 C,
* 1.32 V and ff, 85 C, 1.08 V, where the step otherwise collapses. A charge
* tolerance of 1 fC (10 fC by default) lets the truncation-error test see the
* comparator's internal nodes, whose charges are a few fC, so the step
* shrinks as the comparator nears its switching point; with the default the
* step stayed at its maximum up to that point, the Newton iterates of the
* next step ran away and the solution turned NaN, from which the simulator
* never recovers. Gear holds to at most second order. The 5 ns maximum step
* bounds the quiet stretches; the simulator takes its own short steps at
* every edge. KLU factors the extracted front end's matrix about five times
* faster than the default solver (the DAC bench at tt: 95 s down to 19 s).
.option method=gear reltol=1e-4 rshunt=1e12 maxord=2 chgtol=1e-15 klu

* supply ramp from zero through the source resistance
vsupply vdd_source 0 pwl(0 0 2u {vdd})
rsupply vdd_source vdd 0.5

* codes 2, 6 and 12 in turn (0.5, 1.5 and 3 p.e.), driven with 1 ns edges
* through the drivers' 1 kOhm
vthr0 thr0_source 0 0
vthr1 thr1_source 0 pwl(0 0 2u {vdd} 26u {vdd} 26.001u 0)
vthr2 thr2_source 0 pwl(0 0 22.5u 0 22.501u {vdd})
vthr3 thr3_source 0 pwl(0 0 26u 0 26.001u {vdd})
vthr4 thr4_source 0 0
vthr5 thr5_source 0 0
rthr0 thr0_source thr0 1k
rthr1 thr1_source thr1 1k
rthr2 thr2_source thr2 1k
rthr3 thr3_source thr3 1k
rthr4 thr4_source thr4 1k
rthr5 thr5_source thr5 1k

* pulses of 1, 2 and 4 cells at each code, 1 us apart, 0.6336 mA peak a cell
xsipm in cathode cell sipm_cells nf=4 n=3600
iavalanche cathode cell pwl(0 0
+ 20u 0 20.00005u 0.6336m 20.00025u 0     21u 0 21.00005u 1.2672m 21.00025u 0
+ 22u 0 22.00005u 2.5344m 22.00025u 0     23.5u 0 23.50005u 0.6336m 23.50025u 0
+ 24.5u 0 24.50005u 1.2672m 24.50025u 0   25.5u 0 25.50005u 2.5344m 25.50025u 0
+ 27u 0 27.00005u 0.6336m 27.00025u 0     28u 0 28.00005u 1.2672m 28.00025u 0
+ 29u 0 29.00005u 2.5344m 29.00025u 0)

.control
save v(out) v(vdd) v(in)
tran 0.2n 29.6u 0 5n

* count rising output edges in each 0.5 us window after a pulse, and an
* output that is already high just before it
let high = v(out) gt (0.5 * v(vdd))
let n = length(high)
let rising = (high[1,n-1] - high[0,n-2]) gt 0
let t = time[1,n-1]
compose starts values 20u 21u 22u 23.5u 24.5u 25.5u 27u 28u 29u
compose expected values 1 1 1 0 1 1 0 0 1
let misses = 0
let fires = 0
let k = 0
while k < 9
  let window = (t ge starts[k]) * (t lt (starts[k] + 0.5u))
  let edges = floor(mean(rising * window) * length(rising) + 0.5)
  let before = (t ge (starts[k] - 50n)) * (t lt starts[k])
  let idle_high = vecmax(high[1,n-1] * before)
  let misses = misses + abs(edges - expected[k]) + idle_high
  let fires = fires + edges
  let k = k + 1
end

* count edges outside the windows once the channel has settled
let quiet = (t ge 15u) * (1 - (t ge 20u) * (t lt 20.5u) - (t ge 21u) * (t lt 21.5u)
+ - (t ge 22u) * (t lt 22.5u) - (t ge 23.5u) * (t lt 24u) - (t ge 24.5u) * (t lt 25u)
+ - (t ge 25.5u) * (t lt 26u) - (t ge 27u) * (t lt 27.5u) - (t ge 28u) * (t lt 28.5u)
+ - (t ge 29u) * (t lt 29.5u))
let spurious = floor(mean(rising * quiet) * length(rising) + 0.5)
let errors = misses + spurious

* settled input before the first pulse
meas tran vin_settled_v find v(in) at=19.9u
echo "fires = $&fires"
echo "spurious = $&spurious"
echo "errors = $&errors"
.endc
.end
