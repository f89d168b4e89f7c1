Bias start-up from a supply ramp

* Ramp the supply through a source resistance
.param tramp=1u
vramp supply 0 pwl(0 0 {tramp} {vdd})
rsource supply vdd 10

* Load each output with a diode, as in the blocks
xbias vdd 0 reg in mir dac bias
vreg reg dreg 0
vin in din 0
vmir mir dmir 0
vdac dac ddac 0
xload_reg dreg dreg 0 0 sg13_lv_nmos w=2u l=1u
xload_in din din 0 0 sg13_lv_nmos w=2u l=1u
xload_mir dmir dmir 0 0 sg13_lv_nmos w=2u l=1u
xload_dac ddac ddac 0 0 sg13_lv_nmos w=2u l=1u

.control
let ramps = vector(2)
let ramps[0] = 1e-6
let ramps[1] = 100e-6
let start_worst = 0
let bias_low = 1
let run = 0
while run < 2
  let ramp = ramps[run]
  let tstop = ramp + 20e-6
  alterparam tramp = $&ramp
  reset
  tran 10n $&tstop
  echo "ramp $&ramp s done"

  * Take the settled value at the end of the run
  let final_in = i(vin)[length(time) - 1]
  let final_low = final_in
  foreach pin vreg vmir vdac
    let last = i($pin)[length(time) - 1]
    if last lt final_low
      let final_low = last
    end
  end
  if final_low lt bias_low
    let bias_low = final_low
  end

  * Measure from the end of the ramp until iref_in stays within 5 percent
  if final_in lt 1e-6
    let start = 1e-3
  else
    let outside = abs(i(vin) - final_in) gt 0.05*final_in
    let start = vecmax(outside*time) - ramp
  end
  if start lt 0
    let start = 0
  end
  if start gt start_worst
    let start_worst = start
  end
  let run = run + 1
end

* Count a bias that settled before the ramp ended as 0 us
let start_us = start_worst*1e6
let bias_ua = bias_low*1e6
echo "start_us = $&start_us"
echo "bias_ua = $&bias_ua"
.endc
.end
