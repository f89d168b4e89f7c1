# Test corner for the model's corner-file reader, written by hand
corner = "tt"
process = "tt"
vdd = 1.2
temp = 27
rin_ohm = 3.0
cin_pf = 0.4
gain = 4.0
tau_out_ns = 3.5
source = "hand-written test corner"
