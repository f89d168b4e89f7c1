* Saturation bench case for ngspice, kit devices with fixed terminal voltages
.subckt pair vdd vss gn gp dn dn_low dp dp_low
XMN[1] dn gn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMN[2] vss gn dn vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMT dn_low gn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMP[1] dp gp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMP[2] vdd gp dp vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMQ dp_low gp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1
.ends pair
