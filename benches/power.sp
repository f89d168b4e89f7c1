* Idle power after start-up

.include benches/fixture.spice
.include benches/code.spice
.param code=4
* A charge tolerance of 1 fC lets the step shrink before the comparator
* releases after start-up, and KLU, as in the channel bench
.option method=gear reltol=1e-4 chgtol=1e-15 klu

vsupply vdd 0 pwl(0 0 2u {vdd})
xsipm in cathode sipm nf=1 amp=0

.control
save v(vdd) i(vsupply)
tran 1n 20u 0 20n

* average over the last microsecond; the settling check compares two halves
meas tran late_a avg i(vsupply) from=19u to=20u
meas tran early_a avg i(vsupply) from=18u to=18.5u
let power_mw = -late_a * v(vdd)[length(v(vdd)) - 1] * 1000
let settled_pct = 100 * abs(late_a - early_a) / abs(late_a)
let supply_ua = -late_a * 1e6
echo "supply_ua = $&supply_ua"
echo "settled_pct = $&settled_pct"
echo "power_mw = $&power_mw"
.endc
.end
