Input resistance of the regulated input
.include spice/readout.spice
.include benches/sipm.spice

* power the channel
vdd vdd 0 {vdd}
vss vss 0 0
vref vrefsrc 0 {vref}
rref vrefsrc vref 1k
cref vref 0 10p

* set threshold code 8
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {vdd}
vcode4 code4 0 0
vcode5 code5 0 0
rcode0 code0 thr0 1k
rcode1 code1 thr1 1k
rcode2 code2 thr2 1k
rcode3 code3 thr3 1k
rcode4 code4 thr4 1k
rcode5 code5 thr5 1k

* attach the dark detector
vbias sipm_supply 0 {vref + 24 + 0.88}
rbias sipm_supply cathode 1k
cbias cathode 0 100n
xsipm in cathode sipm nf=1 n=3600 amp=0

* drive a test current
itest 0 in dc 0 ac 1

xdut vdd vss in vref thr0 thr1 thr2 thr3 thr4 thr5 out readout

.control
op
let vin_v = v(in)
let gate_v = v(xdut.xchannel.gate)
echo "vin_v = $&vin_v"
echo "gate_v = $&gate_v"
ac lin 1 1meg 1meg
let rin_ohm = mag(v(in))
echo "rin_ohm = $&rin_ohm"
.endc
.end
