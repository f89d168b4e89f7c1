# gon_sipm_readout

gon_sipm_readout is one channel of silicon-photomultiplier timing readout for a PET detector-module chip on IHP SG13G2. A regulated common-gate current amplifier holds its input at 0.3 V with an input resistance of a few ohms, so a 3x3 mm, 3600-cell SiPM recovers from a single cell in about 30 ns. A PMOS mirror amplifies the current four times into a current-mode discriminator, whose threshold a 6-bit DAC sets in quarter photoelectrons from zero, with a signed 5-bit offset trim and a hysteresis of half the threshold. The channel works from 1.08 to 1.32 V and from -40 to 85 C.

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
  vref, thr[5:0], trim[4:0] --> threshold_dac -----+--> comparator --+--> out
                                  ^   hyst --------+                 |
                                  +------------------- hold ---------+
  bias (beta multiplier, start-up) --> reference currents for every block
```

## Results

The tables below are the whole sign-off runs, one for each configuration in `signoff/`, at the five corners of the specification (tt; ss at 1.08 V and -40 or 85 C; ff at 1.32 V and -40 or 85 C) and over 30 fixed-seed mismatch samples at tt where a row asks for them. The input stage and the gain mirror are drawn, and every bench simulates them from their extraction with wiring resistance and capacitance. The bias, regulator, DAC and comparator are still schematics with estimated wire loads, so a channel figure says "on the schematic" until every block is drawn. Rows that are not met, and parts that are not built, are listed in `signoff/pending` with their reasons.

The three runs below were made by `.ci/run` on a clean clone of commit bfae744 with an empty HOME, which passed: the input stage and the gain mirror PASS, and the channel OPEN, with its two unmet rows (overload_input and retrigger_half_pe) listed in `signoff/pending`. The whole CI run took 33 minutes on 8 cores with nothing else running. Summed over their runs, the run folders read dac 4047 s (35 runs), retrigger 2521 s (5), model 1645 s (5), threshold 1250 s (35), hysteresis 742 s (5), channel 568 s (5), pulse 526 s (5), noise 382 s (5), scintillation 311 s (5), step 271 s (1), overload 208 s (5) and every other bench under 200 s. The retrigger bench sizes its input noise at each corner and code from the .noise integral of the whole channel in the same deck. The transient benches use the KLU solver, which factors the extracted front end's matrix about five times faster than the default solver (the CI run of 1cb5f50, without it, took 68 minutes), and the benches that see the comparator switch run at a charge tolerance of 1 fC, which ended the simulator stops of earlier runs. The loop and rin benches run at code 4 and start from nodesets at the channel's working point of each process (ss, tt, ff), after the loop bench had found no operating point at some corners on some extractions (doc/failures.md, Benches). The datasheet, `doc/datasheet.md`, is generated from these runs and the model by `make datasheet`.

The channel, `signoff/readout.toml`:

<!-- results: made by tools/results_table.py from build/signoff/readout -->
Run: `signoff run signoff/readout.toml`, 2026-12-25 13:00 UTC, verdict OPEN. Worst is the worst corner or sample, Where names it, and the status says whether the figure comes from the schematic or the extracted layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wrong fire decisions of the whole channel from power-up, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong fire decisions of the whole channel from power-up | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Bias settled after the supply ramp, fast and slow ramps | at most 10 | 0 | us | tt | 0 | 0 | met on the schematic |
| Bias reference current after start-up, lowest of both ramps | at least 1 | 6.1457 | uA | ss_cold | 6.1457 | 15.249 | met on the schematic |
| Regulation-loop phase margin with the SiPM model attached | at least 50 | 52.164 | deg | ff_cold | 52.164 | 64.488 | met on the schematic |
| Input resistance at 1 MHz | at most 10 | 4.2879 | Ohm | ss_hot | 1.7988 | 4.2879 | met on the schematic |
| Single-cell 10 to 90% rise at the comparator input | at most 10 | 9.4804 | ns | ss_cold | 4.2819 | 9.4804 | met on the schematic |
| Single-cell 10 to 90% rise at the comparator input, stretch goal | at most 7 | 9.4804 | ns | ss_cold | 4.2819 | 9.4804 | missed on the schematic (stretch) |
| Single-cell 1/e recovery at the comparator input | at most 45 | 26.783 | ns | ss_hot | 17.578 | 26.783 | met on the schematic |
| Single-photoelectron peak over rms noise at the comparator input, estimate from .noise | at least 4 | 3.3819 |  | ff_hot | 3.3819 | 5.6304 | missed on the schematic (stretch) |
| Threshold offset before trim, sigma over mismatch samples | at most 0.5 | 0.3003 | p.e. | tt, sigma of 30 samples | 0.3003 | 0.3003 | met on the schematic |
| Threshold DAC step, 0.25 p.e. within 5% | at least 0.2375, at most 0.2625 | 0.24995 | p.e. | tt | 0.24995 | 0.24995 | met on the schematic |
| Threshold DAC differential nonlinearity, worst code | at most 0.5 | 0.030373 | LSB | ss_cold | 0.0042175 | 0.030373 | met on the schematic |
| Threshold DAC differential nonlinearity, worst code, every mismatch sample | at most 0.5 | 0.17412 | LSB | tt sample 15 | 0.01549 | 0.17412 | met on the schematic |
| Channel and bias power, idle, from a transient | at most 3 | 1.9792 | mW | tt | 1.9792 | 1.9792 | met on the schematic |
| Model against transistors, single-photoelectron peak at the comparator input | at most 10 | 4.3891 | % | ff_cold | 0.27053 | 4.3891 | met on the schematic |
| Self-checking logic bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Logic outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 1.4843 | ns | tt | 1.4843 | 1.4843 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.0981 | ns | tt | 0.0981 | 0.0981 | met |
| Routing violations after detailed route | at most 0 | 0 |  | tt | 0 | 0 | met |
| Threshold offset at code 4 (1 p.e.) without mismatch, every corner (baseline ratio error) | at least -0.5, at most 0.5 | 0.10651 | p.e. | ss_hot | 0.0085303 | 0.10651 | met on the schematic |
| Regulation-loop phase margin with 1 pF of pad in place of the detector | at least 45 | 45.129 | deg | ff_hot | 45.129 | 51.235 | met on the schematic |
| Threshold DAC step from the cell amplitudes that fire codes 4 and 8, transient | at least 0.2375, at most 0.2625 | 0.25195 | p.e. | tt | 0.25195 | 0.25195 | met on the schematic |
| Phase margin of the DAC's voltage-to-current loop with its full gate load | at least 50 | 54.202 | deg | ff_cold | 54.202 | 67.356 | met on the schematic |
| Highest input voltage during a 3000-cell event | at most 0.6 | 1.0945 | V | ss_cold | 1.0622 | 1.0945 | missed on the schematic |
| Input back within 50 mV of its idle level after a 3000-cell event, before the first test cell at 0.2 us | at most 200 | 103 | ns | ss_hot | 75 | 103 | met on the schematic |
| First single cell after a 3000-cell event from which each test cell gives exactly one output edge, code 2 (0.5 p.e.) | at most 1 | 0.5 | us | tt | 0.5 | 0.5 | met on the schematic |
| Rising output edges of a 3000-cell event with every cell fired at once, code 2 (0.5 p.e.) | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Rising output edges of a 300-cell scintillation event (0.5 ns rise, 40 ns decay), code 2 (0.5 p.e.) | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Rising output edges of a 3000-cell scintillation event (0.5 ns rise, 40 ns decay), code 2 (0.5 p.e.) | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Scintillation events after which the output is still high at the end of its window (1 us after the 300-cell event, 1.27 us after the 3000-cell one), code 2 (0.5 p.e.) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Extra output pulses over five single-cell events with input noise, code 2 (0.5 p.e.) | at most 0 | 2 |  | tt | 0 | 2 | missed on the schematic |
| Single-cell events missed with input noise, code 2 (0.5 p.e.) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Output pulses between events with input noise, code 2 (0.5 p.e.) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Single-cell events after which the output is still high 150 ns on, with input noise, code 2 (0.5 p.e.) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Single-cell events after which the output is still high 150 ns on, with input noise, code 4 (1 p.e.) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Single-cell events after which the output is still high 150 ns on, with input noise, code 1 (0.25 p.e.), printed only because noise alone crosses 0.25 p.e. | at most 0 | 1 |  | ss_cold | 0 | 1 | missed on the schematic (stretch) |
| Extra output pulses over five single-cell events with input noise, code 4 (1 p.e., where about half the events fire) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Extra output pulses over five single-cell events with input noise, code 1 (0.25 p.e.), printed only because noise alone crosses 0.25 p.e. | at most 0 | 9 |  | ff_cold | 1 | 9 | missed on the schematic (stretch) |
| Comparator release point as a share of its trip point, lowest over codes 1, 2, 4, 12 and 32 and code 16 at trim -16, 0 and 15 | at least 25 | 29.253 | % | ff_cold | 29.253 | 30.5 | met on the schematic |
| Comparator release point as a share of its trip point, highest over codes 1, 2, 4, 12 and 32 and code 16 at trim -16, 0 and 15 | at most 80 | 61.663 | % | ff_hot | 55.586 | 61.663 | met on the schematic |
| Threshold shift at trim 15, at least three times the threshold offset sigma before trim (0.300 p.e. at tt over 30 samples) | at least 0.9 | 0.94112 | p.e. | tt | 0.94112 | 0.94112 | met on the schematic |
| Threshold shift at trim -16, at least three times the threshold offset sigma before trim (0.300 p.e. at tt over 30 samples) | at least 0.9 | 0.96321 | p.e. | tt | 0.96321 | 0.96321 | met on the schematic |
| Phase margin of the baseline-sink cascode amplifier loop | at least 50 | 55.999 | deg | ff_hot | 55.999 | 65.198 | met on the schematic |
| Hits counted by the controller against the pulses above the threshold that it set, whole channel through d_cosim, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Least Vds - Vdsat over the devices whose saturation the design relies on (sinks, common gate, mirror, regulator output branch, DAC sources, overflow comparator and floor amplifier), idle channel | at least 20 | 33.976 | mV | ff_hot | 33.976 | 51.412 | met on the schematic |
<!-- end of results -->

The drawn input stage alone, `signoff/input_stage.toml`:

<!-- results: made by tools/results_table.py from build/signoff/input_stage -->
Run: `signoff run signoff/input_stage.toml`, 2026-12-25 13:00 UTC, verdict PASS. Worst is the worst corner or sample, Where names it, and the status says whether the figure comes from the schematic or the extracted layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Baseline-sink current against four input sinks, extracted input stage alone, in photoelectrons at the comparator node, sigma over mismatch samples (its share of the threshold offset row) | at most 0.5 | 0.25519 | p.e. | tt, sigma of 30 samples | 0.25519 | 0.25519 | met |
| Baseline-sink current against four input sinks without mismatch, extracted input stage alone, every corner | at least -0.1, at most 0.1 | -0.0234 | p.e. | ff_hot | -0.0234 | 0.0051348 | met |
<!-- end of results -->

The drawn gain mirror alone, `signoff/gain_mirror.toml`:

<!-- results: made by tools/results_table.py from build/signoff/gain_mirror -->
Run: `signoff run signoff/gain_mirror.toml`, 2026-12-25 13:00 UTC, verdict PASS. Worst is the worst corner or sample, Where names it, and the status says whether the figure comes from the schematic or the extracted layout.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output current against four times the input current, extracted gain mirror alone, in photoelectrons at the comparator node, sigma over mismatch samples (its share of the threshold offset row) | at most 0.5 | 0.21604 | p.e. | tt, sigma of 30 samples | 0.21604 | 0.21604 | met |
| Output current against four times the input current without mismatch, extracted gain mirror alone, every corner | at least -0.1, at most 0.1 | 0.075461 | p.e. | ff_hot | -0.033602 | 0.075461 | met |
<!-- end of results -->

Runs that are too long for CI are make targets, and each writes its record under `doc/`: `make crossings` runs each block's shortest bench at seven crossings of the ranges beyond the sign-off corners (doc/crossings.md), `make mc-split` splits the threshold offset between the sinks and the mirror (doc/mismatch_split.md), and `make pex-max` extracts both drawn blocks with the kit's maximum wiring resistance (doc/max_resistance.md).

## Getting started

You need the IHP SG13G2 PDK under `PDK_ROOT`, xschem, ngspice 45, Magic, Netgen, KLayout's Python module (for the layout plots), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with NumPy, SciPy and Matplotlib (`/usr/bin/python3` here) and `signoff`, the sign-off tool that the project needs. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`.

Run the sign-off of every configuration (netlists every schematic and draws both layouts first):

    make signoff

Draw the input stage and the gain mirror, check them against their schematics and extract them:

    make layout lvs pex

Run the tests of the bench measurements:

    make test

Predict the pulse at the comparator input from the model of the loaded SiPM, and print the threshold error budget, from the project's root (from another folder, put the checkout on PYTHONPATH, as in `PYTHONPATH=/path/to/gon_sipm_readout`):

    /usr/bin/python3 -m gon_sipm_readout.model pulse --cells 4 --corner ff --temp 85 [--csv FILE] [--png FILE]
    /usr/bin/python3 -m gon_sipm_readout.model budget

Write the datasheet from the last whole sign-off run:

    make datasheet

`bash .ci/run` installs the Debian packages that the tests and plots use, then runs the tests, the sign-off of every configuration and the datasheet. `make help` lists the other targets. `make bench CORNER=ss VDD=1.08 TEMP=-40 CELLS=1` runs the whole channel on transistors at one process, supply and temperature, first the function bench and then the pulse of CELLS fired cells, and `make mc` runs the threshold over 30 mismatch samples. `make model-corners` refreshes the model's corner files from the model bench at the five corners, `make nodeset` rewrites the working-point nodesets of the loop and rin benches (`benches/nodeset.spice`, one block for each process) after a change to the circuit, `make logic` runs the controller's Icarus benches and `make flow` takes the controller through the stock OpenROAD flow.

## Design

| cell | function | ports |
|---|---|---|
| bias | beta multiplier with an rppd resistor and a self-disabling start-up, 10 uA to each block | vdd vss iref_reg iref_in iref_mir iref_dac |
| regulator | folded-cascode OTA with a PMOS input pair and an Rz-Cc lead network, drives the common-gate gate | vdd vss sense vref gate iref |
| input_stage | common-gate NMOS, 100 uA input sink, 400 uA baseline sink with a regulated cascode, overflow clamp referenced to vref, floor under the common-gate gate, Kelvin sense line from the pad | vdd vss in sense gate drain base iref vref |
| gain_mirror | low-voltage cascode PMOS mirror 1:4 from five equal units | vdd vss in out iref |
| threshold_dac | vref across rppd as the reference, six binary-weighted PMOS sources steered by their own inverters, a two's complement trim of quarter-LSB sources and a 4-LSB sink, and NMOS copies of half the threshold bits steered into hyst while hold is high | vdd vss vref thr0 .. thr5 trim0 .. trim4 hold out hyst iref |
| comparator | Traff current comparator with a shunt resistor for a defined input resistance, output buffer, and a separate buffer that gives its decision to the DAC as hold | vdd vss in out hold |

The leaf cells are xschem schematics in `xschem/`, with the reason for each size beside its device. `spice/channel.spice` joins them into the channel (the front end up to the comparator node, then the comparator) and `spice/readout.spice` adds the bias. The regulator senses the input on the input stage's own sense line, which is tapped at the pad where the SiPM lands, so the wiring from the pad to the common-gate source lies inside the loop. An event whose current exceeds the input sink cuts the common gate off. Its excess is then taken by an overflow clamp, which a current comparison of in against vref turns on only once the input is above vref, so it never pulls the input below vref. A replica of one common-gate finger sets a floor under the gate, so the common gate keeps a few microamperes through the event and the regulator does not wind the gate down. When the event ends, the loop takes the input back from the clamp without undershoot, and every event gives one output edge. The benches in `benches/` are plain ngspice decks that `signoff` runs at every corner. `benches/sipm.spice` is the bench model of the SiPM, with a fired and a quiet branch and the specification's cell values.

The threshold is set by the code on thr[5:0] in steps of 0.25 photoelectron from zero (one LSB, 2.589 uA at the comparator at tt, a quarter of the measured single-cell peak of 10.36 uA, both from the dac bench in the channel's run of the results table), so the threshold in photoelectrons is code / 4. The comparator output goes high while four times the input signal exceeds the threshold current. The offset trim on trim[4:0] is a two's complement number from -16 to 15 in quarter LSB, which the DAC adds to the threshold with quarter- and half-LSB sources, one and two DAC units and a 4-LSB sink for the sign bit. Trim 0 is the untrimmed channel, and the benches drive it there. While the comparator's output is high, the comparator asserts hold, and the DAC sinks a copy of half the code's threshold current from the comparator input through hyst, so the output is released near half the threshold at every code and there is no hysteresis at code 0. The benches join hyst on the comparator's side of their ammeter, so the dac bench measures the rising threshold alone.

## Model

`gon_sipm_readout/model.py` is the closed-form response of the loaded SiPM after D. Marano et al., "New Improved Model and Accurate Analytical Response of SiPMs Coupled to Read-Out Electronics" (sections on the transfer function and the current response), with the front end as one pole: F(s) = G (1 + s tau_z) / ((1 + s tau_p1)(1 + s tau_p2)(1 + s tau_out)), where tau_p1 = Rq (Cd + Cq) + Rin (Cin + N Cd). The corner files in `gon_sipm_readout/corners/` hold Rin, Cin, G and tau_out of each corner. The model bench (`benches/model/corner.py`) writes them from block simulations at that corner: an AC run for Rin and Cin, and a current step into the input with the dark detector attached, whose settled ratio is G. tau_out is the one pole for which the model gives the single-cell peak that the measured step response gives for the cell's own current. The same bench runs the pulse bench again and prints the model's peak error (row model_agreement).

The one-pole front end passes the fast charge through Cq at once, so the model's peak and area match the transistors but its rise does not: 0.20 to 0.61 ns from `model pulse --cells 1` at the five corners on the committed corner files, against 4.3 to 9.5 ns from the pulse bench in the channel's run of the results table, and it is linear in the number of fired cells. Use the pulse bench for the rise and recovery. `budget` reads the committed record `gon_sipm_readout/signoff_record.csv` of a whole sign-off run, which names that run, or a run folder given with `--run`.

## Channel controller

`rtl/channel_ctrl.sv` is the digital part of the channel. It holds the threshold code, enable and trigger mask in a configuration register written over a serial port, counts the comparator's fires for the offset-trim search, and passes the comparator output to the chip's trigger. It runs on a 40 MHz reference clock, the rate at which a PET readout chip distributes its TDC reference and runs its configuration bus. Each comparator edge is caught by a three-bit Gray counter that the comparator clocks itself, so pulses shorter than a clock period and two pulses within one period are counted. The serial frames, the read sequence and the benches are described in `doc/controller.md`.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 40 MHz reference clock, whose rising edge clocks every register except the edge counter |
| rst_n | input | 1 | reset, active low, asserted asynchronously and released through two flip-flops on clk |
| sen | input | 1 | serial frame enable, one line for each channel |
| sdi | input | 1 | serial data in, sampled on the rising edge of clk while sen is high |
| sdo | output | 1 | serial data out, driven low while sen is low so that the chip can OR the eight sdo lines |
| comp | input | 1 | comparator output, asynchronous, high while the signal exceeds the threshold |
| thr | output | 6 | threshold code to the DAC, thr[5:0] |
| enable | output | 1 | channel enable, not used by any analog block yet |
| hit | output | 1 | comp gated by enable and by the mask, combinational, for the chip's trigger |

The configuration register resets to the highest threshold, disabled and masked:

| Bits | Name | Reset | Function |
|---|---|---|---|
| 7 | mask | 1 | removes the channel from the hit output (the channel is still counted) |
| 6 | enable | 0 | counts comparator edges while set, and drives the enable output |
| 5:0 | thr | 63 | threshold code, 0.25 p.e. a step from zero |

A read command loads the readout register, which is shifted out on sdo:

| Bits | Content |
|---|---|
| 23:16 | configuration register, as in the table above |
| 15:0 | hit count, saturating at 65535 |

The enable bit reaches no analog block yet, because the bias, regulator, DAC and comparator have no power-down input. A disabled channel still draws its full current, and this stands in `signoff/pending`.

## Layout

The input stage and the gain mirror are drawn by short Magic scripts in `layout/` on the kit's device generators. `make layout` writes their GDS into `build/layout/`, and `tools/layout_png.py` draws the plots below.

| cell | size | matching |
|---|---|---|
| input_stage | 109.8 x 101.1 um | five sink units in one row, input sink in the middle, dummies at both ends, each source on its own Metal5 strap of equal resistance to one vss point; the overflow comparator's mirror interleaved in the order F E E F F F F E E F between dummies, and its pair, the floor's pair, load and sinks side by side |
| gain_mirror | 69.7 x 33.0 um | five units in the order 1 2 0 3 4 with their cascodes below them, dummies at both ends, an equal via stack from each source to the vdd bus |

![input stage](doc/input_stage_layout.png)

![gain mirror](doc/gain_mirror_layout.png)

The design review of the plan is in `doc/design_review.rst` and the failures met while designing are in `doc/failures.md`.
