Gain mirror ratio error

* Single-cell peak at the comparator input at tt, from the pulse bench of
* the channel with both drawn blocks extracted (signoff sim
* signoff/readout.toml pulse --corner tt, 2026-12-23). Update it with the
* run that moves it.
.param photoelectron = 9.96u

vdd vdd 0 {vdd}
xdut vdd 0 in out iref gain_mirror

* common-gate bias current out of the input, sensed by a zero source
iin sense 0 100u
vin in sense 0

* cascode replica reference
iiref vdd iref 10u

* hold the output at the comparator node's working voltage
vout out 0 0.6

* error current in photoelectrons
bpe offset 0 v = (i(vout) - 4 * i(vin)) / {photoelectron}

.control
op
let in_ua = i(vin) * 1e6
let out_ua = i(vout) * 1e6
let offset_pe = v(offset)
echo "in_ua = $&in_ua"
echo "out_ua = $&out_ua"
echo "in_v = $&v(in)"
echo "offset_pe = $&offset_pe"
.endc
.end
