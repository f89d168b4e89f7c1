Front-end input resistance and capacitance for the model

.include benches/fixture.spice
.include benches/code.spice
.param code=0
.param detector=1

* Rin is read as the rin bench reads it, with the dark detector attached.
* Cin is taken without the detector at 1 and 2 GHz, where the susceptance is
* w Cin - K / w, so the loop's inductive part K / w drops out of the pair.
vdd vdd 0 {vdd}
xsipm in_sipm cathode sipm nf=1 n=3600 amp=0
rsipm in_sipm in {detector ? 1m : 1t}
itest 0 in dc 0 ac 1

.control
op
ac lin 1 1meg 1meg
let rin_ohm = mag(v(in))
echo "rin_ohm = $&rin_ohm"

* input capacitance without the detector
alterparam detector = 0
reset
ac lin 11 1g 2g
let susceptance = imag(1 / v(in))
let w = 2 * pi * real(frequency)
let cin_pf = (susceptance[10] * w[10] - susceptance[0] * w[0]) / (w[10] * w[10] - w[0] * w[0]) * 1e12
echo "cin_pf = $&cin_pf"
.endc
.end
