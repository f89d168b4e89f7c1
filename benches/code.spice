* Threshold code from static drivers

* The deck sets the parameter code. Each bit reaches the DAC through the
* 1 kOhm output resistance of its driver.
vthr0 thr0_source 0 {vdd * (floor(code) - 2 * floor(code / 2))}
vthr1 thr1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vthr2 thr2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vthr3 thr3_source 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vthr4 thr4_source 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vthr5 thr5_source 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
rthr0 thr0_source thr0 1k
rthr1 thr1_source thr1 1k
rthr2 thr2_source thr2 1k
rthr3 thr3_source thr3 1k
rthr4 thr4_source thr4 1k
rthr5 thr5_source thr5 1k
