# Test corner with a line that is not TOML
corner = "tt"
process = "tt"
vdd = 1.2
temp = 27
rin_ohm = 3.0 Ohm
cin_pf = 0.4
gain = 4.0
tau_out_ns = 3.5
