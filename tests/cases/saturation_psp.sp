Saturation readings of kit devices at fixed voltages

* Drains 0.6 V from the source (saturated) or 0.05 V (triode), each polarity
* also with drain and source swapped
vdd vdd 0 1.2
vgn gn 0 0.7
vgp gp 0 0.5
vdn dn 0 0.6
vdn_low dn_low 0 0.05
vdp dp 0 0.6
vdp_low dp_low 0 1.15
xtop vdd 0 gn gp dn dn_low dp dp_low top

.subckt top vdd vss gn gp dn dn_low dp dp_low
xcell vdd vss gn gp dn dn_low dp dp_low pair
.ends top

.control
op
.endc
.end
