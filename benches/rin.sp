Input resistance of the regulated input

.include benches/fixture.spice
.include benches/code.spice
.include benches/nodeset.spice
* code 4 and the working point, as in the loop bench
.param code=4

vdd vdd 0 {vdd}
xsipm in cathode sipm nf=1 n=3600 amp=0

* drive a test current
itest 0 in dc 0 ac 1

.control
op
let vin_v = v(in)
let gate_v = v(xdut.xchannel.xfront_end.gate)
echo "vin_v = $&vin_v"
echo "gate_v = $&gate_v"
ac lin 1 1meg 1meg
let rin_ohm = mag(v(in))
echo "rin_ohm = $&rin_ohm"

* Sweep the impedance for the datasheet
ac dec 20 10k 1g
let impedance_ohm = mag(v(in))
let impedance_deg = 180 / pi * cph(v(in))
set wr_singlescale
set wr_vecnames
wrdata rin_sweep.txt impedance_ohm impedance_deg
.endc
.end
