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
