Front-end step response for the model

.include benches/probed.spice
.include benches/code.spice
.param code=6
.param step=2.5u

* The step lifts the node by about one cell's peak, and code 6 keeps the
* comparator quiet at that level as in the pulse bench. The dark detector
* stays across the input, because the share of the input current that
* reaches the common gate depends on the detector's impedance.
vdd vdd 0 {vdd}
xsipm in cathode sipm nf=1 n=3600 amp=0
istep 0 in pwl(0 0 40n 0 40.05n {step})

.control
save vprobe#branch @istep[current]
tran 20p 240n 0 50p

* baseline in two windows before the step
let probe = vprobe#branch
meas tran early avg probe from=10n to=20n
meas tran late avg probe from=25n to=39n
let drift_ua = abs(late - early) * 1e6
echo "drift_ua = $&drift_ua"
meas tran step_a avg @istep[current] from=100n to=240n
let step_ua = step_a * 1e6
echo "step_ua = $&step_ua"

* current out of the node, positive for current into the input
let signal = late - probe
wrdata step.txt signal
.endc
.end
