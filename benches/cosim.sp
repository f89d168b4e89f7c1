* Channel hits counted by the controller through d_cosim

.include benches/fixture.spice
* A charge tolerance of 1 fC lets the step shrink before the comparator
* switches, and KLU, as in the channel bench
.option method=gear reltol=1e-4 chgtol=1e-15 klu

* supply ramp from zero through the source resistance
vsupply vdd_source 0 pwl(0 0 1u {vdd})
rsupply vdd_source vdd 0.5

* 40 MHz clock, reset and serial port, from drivers with 3 ns edges and 1 kOhm.
* Frames change on falling edges: write code 6 (mask 0, enable 1) at 1.04 us,
* clear at 1.36 us, read at 2.16 us with the word shifted out from 2.46 us,
* write code 12 at 3.09 us, clear at 3.41 us, read at 4.21 us and 4.51 us.
vclk clk_source 0 pulse(0 {vdd} 0 3n 3n 9.5n 25n)
vrst rst_source 0 pwl(0 0 0.9u 0 0.903u {vdd})
vsen sen_source 0 pwl(0 0 1037.5n 0 1040.5n {vdd} 1287.5n {vdd} 1290.5n 0
+ 1362.5n 0 1365.5n {vdd} 1612.5n {vdd} 1615.5n 0 2162.5n 0 2165.5n {vdd} 2412.5n {vdd} 2415.5n 0
+ 2462.5n 0 2465.5n {vdd} 3062.5n {vdd} 3065.5n 0 3087.5n 0 3090.5n {vdd} 3337.5n {vdd} 3340.5n 0
+ 3412.5n 0 3415.5n {vdd} 3662.5n {vdd} 3665.5n 0 4212.5n 0 4215.5n {vdd} 4462.5n {vdd} 4465.5n 0
+ 4512.5n 0 4515.5n {vdd} 5112.5n {vdd} 5115.5n 0)
vsdi sdi_source 0 pwl(0 0 1062.5n 0 1065.5n {vdd} 1087.5n {vdd} 1090.5n 0
+ 1112.5n 0 1115.5n {vdd} 1137.5n {vdd} 1140.5n 0 1212.5n 0 1215.5n {vdd} 1262.5n {vdd} 1265.5n 0
+ 1362.5n 0 1365.5n {vdd} 1412.5n {vdd} 1415.5n 0 2162.5n 0 2165.5n {vdd} 2187.5n {vdd} 2190.5n 0
+ 3112.5n 0 3115.5n {vdd} 3137.5n {vdd} 3140.5n 0 3162.5n 0 3165.5n {vdd} 3187.5n {vdd} 3190.5n 0
+ 3237.5n 0 3240.5n {vdd} 3287.5n {vdd} 3290.5n 0
+ 3412.5n 0 3415.5n {vdd} 3462.5n {vdd} 3465.5n 0 4212.5n 0 4215.5n {vdd} 4237.5n {vdd} 4240.5n 0)
rclk clk_source clk 1k
rrst rst_source rst_n 1k
rsen sen_source sen 1k
rsdi sdi_source sdi 1k
cclk clk 0 20f
crst rst_n 0 20f
csen sen 0 20f
csdi sdi 0 20f

* controller, compiled from the RTL into the run folder by the control block
aports_in [clk rst_n sen sdi out] [clk_d rst_n_d sen_d sdi_d comp_d] pins_in
acontroller [clk_d rst_n_d sen_d sdi_d comp_d]
+ [thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d enable_d hit_d sdo_d] controller
aports_out [thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d sdo_d]
+ [thr5_drive thr4_drive thr3_drive thr2_drive thr1_drive thr0_drive sdo_drive] pins_out
.model pins_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}
.model controller d_cosim simulation="ivlng" sim_args=["channel_ctrl_cosim.vvp"]
.model pins_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* threshold code to the DAC and serial output, each through the 1 kOhm of its
* output driver into its wire; enable and hit stay digital, because no analog
* block has an enable input yet
rthr0 thr0_drive thr0 1k
rthr1 thr1_drive thr1 1k
rthr2 thr2_drive thr2 1k
rthr3 thr3_drive thr3 1k
rthr4 thr4_drive thr4 1k
rthr5 thr5_drive thr5 1k
cthr0 thr0 0 20f
cthr1 thr1 0 20f
cthr2 thr2 0 20f
cthr3 thr3 0 20f
cthr4 thr4 0 20f
cthr5 thr5 0 20f
rsdo sdo_drive sdo 1k
csdo sdo 0 50f

* pulses of 1, 2 and 4 cells at each code, 150 ns apart, 0.6336 mA peak a cell
xsipm in cathode cell sipm_cells nf=4 n=3600
iavalanche cathode cell pwl(0 0
+ 1.7u 0 1.70005u 0.6336m 1.70025u 0     1.85u 0 1.85005u 1.2672m 1.85025u 0
+ 2.0u 0 2.00005u 2.5344m 2.00025u 0     3.75u 0 3.75005u 0.6336m 3.75025u 0
+ 3.9u 0 3.90005u 1.2672m 3.90025u 0     4.05u 0 4.05005u 2.5344m 4.05025u 0)

.control
shell iverilog -g2012 -o channel_ctrl_cosim.vvp $ROOT/benches/cosim/channel_ctrl_cosim.sv $ROOT/rtl/channel_ctrl.sv
* keep trtol at 7 as in the other channel benches; ngspice would cut it to 1
* for the XSPICE devices, which took 45% more time points
set xtrtol=7
save v(sdo) v(vdd)
tran 0.2n 5.12u 0 2n

* read each 24-bit word 2 ns before the rising clock edges: configuration,
* then count; code 6 counts the 2- and 4-cell pulses, code 12 the 4-cell one
compose first_bit values 2474.5n 4524.5n
compose written values 70 76
compose expected values 2 1
let sdo_level = v(sdo)
let points = length(sdo_level)
let half = 0.5 * vecmax(v(vdd))
let hit_errors = 0 * points
let word_index = 0
while word_index < 2
  let word = 0
  let bit_index = 0
  while bit_index < 24
    let sample_time = first_bit[word_index] + bit_index * 25n
    let index = points - floor(mean(time ge sample_time) * points + 0.5)
    let word = 2 * word + (sdo_level[index] gt half)
    let bit_index = bit_index + 1
  end
  let settings = floor(word / 65536)
  let hits = word - 65536 * settings
  echo "word $&word_index: configuration $&settings, hits $&hits"
  let hit_errors = hit_errors + abs(hits - expected[word_index]) + (settings ne written[word_index])
  let word_index = word_index + 1
end
echo "hit_errors = $&hit_errors"
.endc
.end
