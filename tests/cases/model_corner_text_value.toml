# Test corner whose gain is a word
corner = "tt"
process = "tt"
vdd = 1.2
temp = 27
rin_ohm = 3.0
cin_pf = 0.4
gain = "four"
tau_out_ns = 3.5
