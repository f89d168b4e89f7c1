# Readout channel of the datasheet cases: corners and rows
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 50
unit = "deg"
about = "Regulation-loop phase margin with the SiPM model attached"

[[spec]]
name = "input_resistance"
figure = "rin.rin_ohm"
max = 10
unit = "Ohm"
about = "Input resistance at 1 MHz"

[[spec]]
name = "rise_time"
figure = "pulse.rise_ns"
max = 10
unit = "ns"
about = "Single-cell 10 to 90% rise at the comparator input"

[[spec]]
name = "threshold_offset"
figure = "threshold.offset_pe"
max = 0.5
unit = "p.e."
samples = 4
statistic = "sigma"
about = "Threshold offset before trim, sigma over mismatch samples"

[[spec]]
name = "dnl"
figure = "dac.dnl_lsb"
max = 0.5
unit = "LSB"
about = "Threshold DAC differential nonlinearity, worst code"

[[spec]]
name = "model_agreement"
figure = "model.peak_error_pct"
max = 10
unit = "%"
about = "Model against transistors, single-photoelectron peak at the comparator input"
