* Offset trim from static drivers

* The deck may set the parameter trim, -16 to 15, which reaches the DAC in
* two's complement. Each bit comes through the 1 kOhm output resistance of
* its driver.
.param trim=0
.param trim_code='trim + 32 * (trim < 0)'
vtrim0 trim0_source 0 {vdd * (floor(trim_code) - 2 * floor(trim_code / 2))}
vtrim1 trim1_source 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim2 trim2_source 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim3 trim3_source 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim4 trim4_source 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k
