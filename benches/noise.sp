* Noise at the comparator input, estimate

.include benches/probed.spice
.include benches/code.spice
.param code=6

* The figure is an estimate from .noise at the operating point, integrated
* from 1 kHz to 1 GHz. hsense turns the comparator input current into a
* voltage for .noise and loads nothing. The deck keeps the default solver,
* because this ngspice refuses .noise with KLU.
vdd vdd 0 {vdd}
xsipm in cathode sipm nf=1 t0=100n
iinject 0 in dc 0 ac 1
hsense sense 0 vprobe 1
rsense sense 0 1meg

.control
* single-cell peak of the current into the comparator
tran 0.02n 250n 0 0.2n
let probe = i(vprobe)
meas tran baseline_a avg probe from=80n to=99n
meas tran lowest_a min probe from=100n to=200n
let peak_ua = (baseline_a - lowest_a) * 1e6
set peak = "$&peak_ua"

* comparator input current noise, and its density referred to the input
noise v(sense) iinject dec 20 1k 1g
let irms_ua = onoise_total * 1e6
let snr = $peak / irms_ua
echo "peak_ua = $peak"
echo "irms_ua = $&irms_ua"
echo "snr = $&snr"

* density at point 80 of the spectrum, 10 MHz at 20 points a decade from 1 kHz
setplot previous
let input_density_pa = inoise_spectrum[80] * 1e12
let frequency_mhz = frequency[80] / 1e6
echo "density_frequency_mhz = $&frequency_mhz"
echo "input_density_pa = $&input_density_pa"
.endc
.end
