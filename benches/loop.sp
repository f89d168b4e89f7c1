* Regulation loop stability

.include benches/fixture.spice
.include benches/code.spice
.include benches/nodeset.spice
* Code 4 (1 p.e.) keeps the comparator idle, off its decision point, and the
* nodesets start the solver at the working point of its process. At code 0
* without them, gmin and source stepping failed on some extractions after the
* first Newton iterations turned NaN.
.param code=4

* The loop is opened at the regulator's sense line. The source shorts the
* line's resistor and injects in series, which is exact here because the
* regulator side is only a MOS gate: T = -v(in) / v(sense). The input is
* a port of the channel, so its flattened name is the top-level in.
vdd vdd 0 {vdd}
vinject xdut.xchannel.xfront_end.sense in dc 0 ac {1 - base_injection}

* The baseline cascode loop is opened the same way at its sense resistor.
.param base_injection=0
vinject_base xdut.xchannel.xfront_end.xinput_stage.sink_sense xdut.xchannel.xfront_end.xinput_stage.sink
+ dc 0 ac {base_injection}

* dark detector, or 1 pF of pad in its place
.param detector=1
xsipm in_sipm cathode sipm nf=1 n=3600 amp=0
rsipm in_sipm in {detector ? 1m : 1t}
cpad in 0 {detector ? 1f : 1p}

.control
save v(in) v(xdut.xchannel.xfront_end.sense) v(xdut.xchannel.xfront_end.xinput_stage.sink)
+ v(xdut.xchannel.xfront_end.xinput_stage.sink_sense)
* Each analysis starts with no plot, so one whose operating point fails
* prints no figure rather than the one before it.
foreach attached 1 0
  alterparam detector = $attached
  reset
  destroy all
  ac dec 40 10k 10g
  let loop = -v(in) / v(xdut.xchannel.xfront_end.sense)
  let magnitude = abs(loop)
  let phase = 180 / pi * cph(loop)
  meas ac ugf when magnitude=1 fall=1
  meas ac phase_ugf find phase when magnitude=1 fall=1
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf / 1e6
  if $attached eq 1
    let gain_db = db(magnitude[0])
    echo "gain_10k_db = $&gain_db"
    echo "pm_deg = $&pm"
    echo "ugf_mhz = $&ugf_mhz"
    set wr_singlescale
    set wr_vecnames
    wrdata loop_detector.txt magnitude phase
  else
    echo "pm_nodet_deg = $&pm"
    echo "ugf_nodet_mhz = $&ugf_mhz"
    set wr_singlescale
    set wr_vecnames
    wrdata loop_pad.txt magnitude phase
  end
end

* baseline cascode loop, regulation loop quiet
alterparam base_injection = 1
alterparam detector = 1
reset
destroy all
ac dec 40 10k 10g
let loop = -v(xdut.xchannel.xfront_end.xinput_stage.sink) / v(xdut.xchannel.xfront_end.xinput_stage.sink_sense)
let magnitude = abs(loop)
let phase = 180 / pi * cph(loop)
meas ac ugf when magnitude=1 fall=1
meas ac phase_ugf find phase when magnitude=1 fall=1
let base_pm_deg = 180 + phase_ugf
let base_ugf_mhz = ugf / 1e6
echo "base_pm_deg = $&base_pm_deg"
echo "base_ugf_mhz = $&base_ugf_mhz"
.endc
.end
