# Drawn gain mirror of the datasheet cases
name = "gain_mirror"

[[bench]]
name = "mirror"
deck = "benches/mirror.sp"

[[spec]]
name = "mirror_systematic"
figure = "mirror.mean_pe"
min = -0.1
max = 0.1
unit = "p.e."
about = "Output current against four times the input current without mismatch, every corner"
