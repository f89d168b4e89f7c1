Idle operating point for the saturation margins

.include benches/probed.spice
.include benches/code.spice
.param code=6

vdd vdd 0 {vdd}
xsipm in cathode sipm nf=1 amp=0

* benches/saturation.py adds a show line for every device that it checks
* after the operating point, so this deck does not run on its own.
.control
op
.endc
.end
