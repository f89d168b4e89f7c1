Scintillation events of 300 and 3000 cells

.include benches/probed.spice
.include benches/code.spice
.param code=2

vdd vdd 0 {vdd}

* fire 300 cells spread over a LYSO pulse, then 3000 cells 1 us later, with
* the threshold at 0.5 p.e.; each branch holds its own fired cells and the
* two add up to the 3600 cells of the sensor
xsmall in cathode sipm_scintillation nf=300 n=598 t0=20n trise=0.5n tdecay=40n
xlarge in cathode sipm_scintillation nf=3000 n=3002 t0=1020n trise=0.5n tdecay=40n

* use gear and KLU as in the overload bench
.option method=gear reltol=1e-4 klu
.control
save v(in) v(out) v(vdd)
tran 0.5n 2.3u
linearize v(in) v(out) v(vdd)
meas tran vin_peak max v(in)

* rising output edges in each event's window, where exactly one is right, and
* an output still high at the end of a window
let high = v(out) gt (0.5 * v(vdd))
let n = length(high)
let rising = (high[1,n-1] - high[0,n-2]) gt 0
let t = time[1,n-1]
let small = (t ge 20n) * (t lt 1020n)
let large = t ge 1020n
let edges_300 = floor(mean(rising * small) * length(rising) + 0.5)
let edges_3000 = floor(mean(rising * large) * length(rising) + 0.5)
let closing = ((t ge 1010n) * (t lt 1020n) + (t ge 2290n)) gt 0
let stuck = floor(mean(high[1,n-1] * closing) * length(rising) + 0.5) gt 0
echo "vin_peak_v = $&vin_peak"
echo "edges_300 = $&edges_300"
echo "edges_3000 = $&edges_3000"
echo "stuck = $&stuck"
.endc
.end
