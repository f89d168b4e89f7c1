Overload recovery after a 3000-cell event

.include benches/probed.spice
.include benches/code.spice
.param code=8

vdd vdd 0 {vdd}

* fire one 3000-cell event and three single cells after it
.param event=1 single=1
xevent in cathode sipm nf=3000 n=3594 t0=20n amp={event}
xcell1 in cathode sipm nf=1 n=2 t0=220n amp={single}
xcell2 in cathode sipm nf=1 n=2 t0=520n amp={single}
xcell3 in cathode sipm nf=1 n=2 t0=1020n amp={single}

* use gear, because the 50 ps avalanche edge stalls trapezoidal steps
.option method=gear reltol=1e-4
.control
save v(in) i(vprobe)

* run the event with the cells, the event alone, the cells alone
tran 0.5n 1.1u
linearize v(in) i(vprobe)
meas tran vin_peak max v(in)
set vin_peak_v = "$&vin_peak"
alterparam single = 0
reset
tran 0.5n 1.1u
linearize v(in) i(vprobe)

* return of the input within 50 mV of its level before the event alone
meas tran vin_before avg v(in) from=5n to=19n
let outside = abs(v(in) - vin_before) gt 0.05
let settle_ns = (vecmax(outside * time) - 20n) * 1e9
set settle = "$&settle_ns"
alterparam event = 0
alterparam single = 1
reset
tran 0.5n 1.1u
linearize i(vprobe)

* compare each cell with and without the event, in the current the comparator takes
let both = tran2.i(vprobe)
let alone = tran4.i(vprobe)
let response = abs(both - alone)
let reference = abs(i(vprobe) - i(vprobe)[0])
meas tran seen1 max response from=220n to=250n
meas tran ref1 max reference from=220n to=250n
meas tran seen2 max response from=520n to=550n
meas tran ref2 max reference from=520n to=550n
meas tran seen3 max response from=1020n to=1050n
meas tran ref3 max reference from=1020n to=1050n
let ratio1 = seen1 / ref1
let ratio2 = seen2 / ref2
let ratio3 = seen3 / ref3
* take the first cell seen at half to twice its size alone, 2 if none is
let recovered_us = 2
if ratio3 gt 0.5 and ratio3 lt 2
  let recovered_us = 1
end
if ratio2 gt 0.5 and ratio2 lt 2
  let recovered_us = 0.5
end
if ratio1 gt 0.5 and ratio1 lt 2
  let recovered_us = 0.2
end
echo "vin_peak_v = $vin_peak_v"
echo "settle_ns = $settle"
echo "cell_0u2_ratio = $&ratio1"
echo "cell_0u5_ratio = $&ratio2"
echo "cell_1u0_ratio = $&ratio3"
echo "recovered_us = $&recovered_us"
.endc
.end
