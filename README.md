# gon_sipm_readout

gon_sipm_readout is one channel of silicon-photomultiplier timing readout for a PET detector-module chip on IHP SG13G2. A regulated common-gate current amplifier holds its input at 0.3 V with an input resistance of a few ohms, so a 3x3 mm, 3600-cell SiPM recovers from a single cell in about 30 ns. A PMOS mirror amplifies the current four times into a current-mode discriminator, whose threshold a 6-bit DAC sets in quarter photoelectrons. The channel works from 1.08 to 1.32 V and from -40 to 85 C.

```
            vref (0.3 V)
               |
          +----v------+
          | regulator |---- gate ----+
          +----^------+              |
               | sense          +----v--------+   drain   +-------------+
  SiPM --- in -+----------------| input_stage |---------->| gain_mirror |
                                | CG, sinks,  |           |   1 : 4     |
                                | overflow    |           |             |
                                +-----+-------+           +------+------+
                                      | base (sinks 4 Ib)        | out (sources 4 (Ib - isig))
                                      +------------+-------------+
                                                   | node
  vref, thr[5:0] --> threshold_dac ----------------+--> comparator --> out
  bias (beta multiplier, start-up) --> reference currents for every block
```

## Results

The table below is the whole sign-off run on the schematic, with estimated wire loads, at the five corners of the specification (tt; ss at 1.08 V and -40 or 85 C; ff at 1.32 V and -40 or 85 C) and over 30 fixed-seed mismatch samples at tt where a row asks for them. No block is drawn yet, so no figure is from an extracted layout. Rows that are not met, and parts that are not built, are listed in `signoff/pending` with their reasons.

<!-- results: made by tools/results_table.py from build/signoff/readout -->
Run: `signoff run signoff/readout.toml`, 2026-12-22 23:11 UTC, verdict OPEN. Worst is the worst corner or sample, Where names it, and the status says whether the figure comes from the schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wrong fire decisions of the whole channel from power-up, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong fire decisions of the whole channel from power-up | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bias settled after the supply ramp, fast and slow ramps | at most 10 | 0 | us | tt | 0 | 0 | met on the schematic |
| Bias reference current after start-up, lowest of both ramps | at least 1 | 6.1457 | uA | ss_cold | 6.1457 | 15.249 | met on the schematic |
| Regulation-loop phase margin with the SiPM model attached | at least 50 | 58.328 | deg | ff_cold | 58.328 | 66.105 | met on the schematic |
| Input resistance at 1 MHz | at most 10 | 5.9056 | Ohm | ss_hot | 1.7796 | 5.9056 | met on the schematic |
| Single-cell 10 to 90% rise at the comparator input | at most 10 | 9.1867 | ns | ss_cold | 4.1215 | 9.1867 | met on the schematic |
| Single-cell 10 to 90% rise at the comparator input, stretch goal | at most 7 | 9.1867 | ns | ss_cold | 4.1215 | 9.1867 | missed on the schematic (stretch) |
| Single-cell 1/e recovery at the comparator input | at most 45 | 28.284 | ns | ss_hot | 19.187 | 28.284 | met on the schematic |
| Single-photoelectron peak over rms noise at the comparator input, estimate from .noise | at least 4 | 3.3876 |  | ff_hot | 3.3876 | 5.7952 | missed on the schematic (stretch) |
| Threshold offset before trim, sigma over mismatch samples | at most 0.5 | 0.3399 | p.e. | tt, sigma of 30 samples | 0.3399 | 0.3399 | met on the schematic |
| Threshold DAC step, 0.25 p.e. within 5% | at least 0.2375, at most 0.2625 | 0.24909 | p.e. | tt | 0.24909 | 0.24909 | met on the schematic |
| Threshold DAC differential nonlinearity, worst code | at most 0.5 | 0.032149 | LSB | ss_cold | 0.027274 | 0.032149 | met on the schematic |
| Threshold DAC differential nonlinearity, worst code, every mismatch sample | at most 0.5 | 0.18873 | LSB | tt sample 5 | 0.026396 | 0.18873 | met on the schematic |
| Channel and bias power, idle, from a transient | at most 3 | 1.7983 | mW | tt | 1.7983 | 1.7983 | met on the schematic |
| Model against transistors, single-photoelectron peak at the comparator input | at most 10 |  | % |  |  |  | not measured |
| Self-checking logic bench failures | at most 0 |  |  |  |  |  | not measured |
| Logic outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations after detailed route | at most 0 |  |  |  |  |  | not measured |
| Threshold offset at code 12 without mismatch, every corner (baseline ratio error) | at least -0.5, at most 0.5 | 0.39753 | p.e. | ff_cold | -0.064992 | 0.39753 | met on the schematic |
| Regulation-loop phase margin with 1 pF of pad in place of the detector | at least 45 | 41.277 | deg | ff_cold | 41.277 | 65.361 | missed on the schematic |
| Phase margin of the DAC's voltage-to-current loop with its full gate load | at least 50 | 59.32 | deg | ff_cold | 59.32 | 71.02 | met on the schematic |
| Highest input voltage during a 3000-cell event | at most 0.6 | 1.0823 | V | ss_cold | 1.0519 | 1.0823 | missed on the schematic |
| First single cell detected again after a 3000-cell event | at most 1 | 0.2 | us | tt | 0.2 | 0.2 | met on the schematic |
| Extra output pulses over five single-cell events with input noise, code 10 (0.5 p.e.) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Single-cell events missed with input noise, code 10 (0.5 p.e.) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Output pulses between events with input noise, code 10 (0.5 p.e.) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Extra output pulses over five single-cell events with input noise, code 12 (1 p.e., where about half the events fire) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Extra output pulses over five single-cell events with input noise, code 9 (0.25 p.e.), printed only because noise alone crosses 0.25 p.e. | at most 0 | 3 |  | ss_hot | 0 | 3 | missed on the schematic (stretch) |
| Phase margin of the baseline-sink cascode amplifier loop | at least 50 | 57.255 | deg | tt | 57.255 | 60.855 | met on the schematic |
<!-- end of results -->

## Getting started

You need the IHP SG13G2 PDK under `PDK_ROOT`, xschem, ngspice 45 and `signoff`, the sign-off tool that the project needs. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`.

Run the sign-off of the whole channel (netlists every schematic first):

    make signoff

Run the tests of the bench measurements:

    make test

`bash .ci/run` installs the Debian packages that the tests use and runs both. `make help` lists the other targets. `make bench CORNER=ss VDD=1.08 TEMP=-40 CELLS=1` runs the whole channel on transistors at one process, supply and temperature, first the function bench and then the pulse of CELLS fired cells, and `make mc` runs the threshold over 30 mismatch samples.

## Design

| cell | function | ports |
|---|---|---|
| bias | beta multiplier with an rppd resistor and a self-disabling start-up, 10 uA to each block | vdd vss iref_reg iref_in iref_mir iref_dac |
| regulator | folded-cascode OTA with a PMOS input pair and an Rz-Cc lead network, drives the common-gate gate | vdd vss sense vref gate iref |
| input_stage | common-gate NMOS, 100 uA input sink, 400 uA baseline sink with a regulated cascode, overflow path | vdd vss in gate drain base iref |
| gain_mirror | low-voltage cascode PMOS mirror 1:4 from five equal units | vdd vss in out iref |
| threshold_dac | vref across rppd as the reference, six binary-weighted PMOS sources steered by their own inverters, 8-LSB pedestal sink | vdd vss vref thr0 .. thr5 out iref |
| comparator | Traff current comparator with a shunt resistor for a defined input resistance, about 3.5 uA of hysteresis while the output is high, buffer | vdd vss in out |

The leaf cells are xschem schematics in `xschem/`, with the reason for each size beside its device. `spice/channel.spice` joins them into the channel and `spice/readout.spice` adds the bias. The benches in `benches/` are plain ngspice decks that `signoff` runs at every corner. `benches/sipm.spice` is the bench model of the SiPM, with a fired and a quiet branch and the specification's cell values.

The threshold is set by the code on thr[5:0]. Code 8 is zero threshold, because the DAC sinks a pedestal of 8 LSB from its own reference, and each code above it adds 0.25 photoelectron (one LSB, 2.51 uA at the comparator at tt, a quarter of the measured single-cell peak). Offsets of either sign can therefore be trimmed out. The comparator output goes high while four times the input signal exceeds the threshold current.

The design review of the plan is in `doc/design_review.rst` and the failures met while designing are in `doc/failures.md`.
