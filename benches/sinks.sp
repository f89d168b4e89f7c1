Baseline sink against four input sinks

* Single-cell peak at the comparator input at tt, from the pulse bench of
* the channel with both drawn blocks extracted (signoff sim
* signoff/readout.toml pulse --corner tt, 2026-12-23). Update it with the
* run that moves it.
.param photoelectron = 9.96u
.csparam photoelectron = {photoelectron}

vdd vdd 0 {vdd}
xdut vdd 0 in sense gate drain base iref vref input_stage

* hold the input at vref, and the common-gate gate near its working voltage,
* above the floor that the replica sets
vin in 0 {vref}
vvref vref 0 {vref}
vgate gate 0 0.65

* hold the drain at the mirror input and the base at the comparator node
vdrain drain 0 0.6
vbase base 0 0.6

* feed the sink bias reference
iiref 0 iref 10u

.control
op

* take the input sink from the currents into in and drain, the baseline from base
let sink_a = -i(vin) - i(vdrain)
let base_a = -i(vbase)
let offset_pe = (base_a - 4 * sink_a) / photoelectron
let sink_ua = sink_a * 1e6
let base_ua = base_a * 1e6
echo "sink_ua = $&sink_ua"
echo "base_ua = $&base_ua"
echo "overflow_v = $&v(xdut.ov_x)"
echo "offset_pe = $&offset_pe"
.endc
.end
