# Readout channel of the datasheet cases
include = "tests/cases/datasheet_configs/readout.limits.toml"
name = "readout"

[[cell]]
name = "input_stage"
layout = "build/layout/input_stage.gds"
parasitics = "rc"

[[cell]]
name = "gain_mirror"
layout = "build/layout/gain_mirror.gds"
parasitics = "rc"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "rin"
deck = "benches/rin.sp"

[[bench]]
name = "pulse"
deck = "benches/pulse.sp"

[[bench]]
name = "threshold"
deck = "benches/threshold.sp"

[[bench]]
name = "dac"
deck = "benches/dac.sp"

[[spec]]
name = "phase_margin_no_detector"
figure = "loop.pm_nodet_deg"
min = 45
unit = "deg"
about = "Regulation-loop phase margin with 1 pF of pad in place of the detector"
