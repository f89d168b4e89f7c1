# Drawn input stage of the datasheet cases
name = "input_stage"

[[bench]]
name = "sinks"
deck = "benches/sinks.sp"

[[spec]]
name = "sinks_offset_mean"
figure = "sinks.mean_pe"
min = -0.1
max = 0.1
unit = "p.e."
about = "Baseline-sink current against four input sinks without mismatch, every corner"
