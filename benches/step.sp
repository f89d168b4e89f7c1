* Threshold step in transient

.include benches/fixture.spice
.include benches/code.spice
.param code=4
.param amp=1
* KLU, as in the channel bench
.option method=gear reltol=1e-4 klu

* A single-cell pulse is scaled until the comparator fires, at codes 4
* and 8 (1 and 2 p.e.). Seven halvings of a 1 p.e.
* window resolve each firing amplitude to 0.008 p.e. Each trial is kept to
* 60 ns, because the extracted front end makes every transient slow.
vdd vdd 0 {vdd}
xsipm in cathode sipm nf=1 t0=20n amp={amp}

.control
save v(out)
compose codes values 4 8
let firing = vector(2)
let bracketed = 0
let k = 0
while k < 2
  let code = codes[k]
  let low = code / 4 - 0.5
  let high = code / 4 + 0.5
  let fired_once = 0
  let quiet_once = 0
  alterparam code = $&code

  * halve the window around the firing amplitude
  let i = 0
  while i < 7
    let trial = (low + high) / 2
    alterparam amp = $&trial
    reset
    tran 50p 60n 0 50p
    meas tran out_max max v(out) from=20n to=60n
    let over = out_max gt 0.6
    set verdict = "$&over"
    destroy $curplot
    setplot const
    if $verdict eq 1
      let high = trial
      let fired_once = 1
    else
      let low = trial
      let quiet_once = 1
    end
    let i = i + 1
  end
  let firing[k] = (low + high) / 2
  let bracketed = bracketed + fired_once * quiet_once
  let amplitude = firing[k]
  echo "firing_c$&code = $&amplitude"
  let k = k + 1
end

* step from the two firing amplitudes, only where both codes fired inside their windows
if bracketed eq 2
  let step_pe = (firing[1] - firing[0]) / 4
  echo "step_pe = $&step_pe"
else
  let missing = 2 - bracketed
  echo "step: the firing amplitude left its window at $&missing of 2 codes, no figure"
end
.endc
.end
