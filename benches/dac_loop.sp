Threshold DAC reference loop gain

* Feed supplies, reference and code 42
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 1k
ireference vdd iref 10u
vout out 0 0.6
vthr0 thr0_source 0 0
vthr1 thr1_source 0 {vdd}
vthr2 thr2_source 0 0
vthr3 thr3_source 0 {vdd}
vthr4 thr4_source 0 0
vthr5 thr5_source 0 {vdd}
rthr0 thr0_source thr0 1k
rthr1 thr1_source thr1 1k
rthr2 thr2_source thr2 1k
rthr3 thr3_source thr3 1k
rthr4 thr4_source thr4 1k
rthr5 thr5_source thr5 1k
* trim at zero, comparator low, hysteresis output held at the node voltage
vtrim trim 0 0
vhold hold 0 0
vhyst hyst 0 0.6
xdac vdd 0 vref thr0 thr1 thr2 thr3 thr4 thr5 trim trim trim trim trim hold out hyst iref threshold_dac

* Inject a voltage across the loop-break resistor R2 (Middlebrook). The source shorts R2,
* so the break is loaded only by the amplifier's gate and T = -v(sense)/v(feedback).
vprobe xdac.feedback xdac.sense dc 0 ac 1

.control
op
let sense_mv = v(xdac.sense)*1e3
echo "sense voltage $&sense_mv mV"

* Sweep the loop gain
ac dec 40 1k 1g
let loop = -v(xdac.sense)/v(xdac.feedback)
let magnitude = abs(loop)
let phase = 180/pi*cph(loop)
meas ac ugf when magnitude=1 fall=1
meas ac phase_ugf find phase when magnitude=1 fall=1
let dc_gain_db = 20*log10(magnitude[0])
echo "loop gain at 1 kHz $&dc_gain_db dB"

* Report margin and crossover
let dac_pm_deg = 180 + phase_ugf
let dac_ugf_mhz = ugf/1e6
echo "dac_pm_deg = $&dac_pm_deg"
echo "dac_ugf_mhz = $&dac_ugf_mhz"
.endc
.end
