Design review
=============

The plan of the channel was reviewed twice before circuit work, by reading
it against the specification and working concrete cases by hand or with
short numeric calculations. No circuit was simulated in either review. The tables keep each failing case, its
severity, the fix that the design carries and the bench or row that covers
it, with where that stands now. Figures name their run in the README's
results table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - Threshold offset at tt: 10 um2 sink units give 0.55 to 0.6 p.e. sigma against 0.5.
     - serious
     - NMOS sink units of 95 um2 and PMOS mirror units of 30 um2 (cut from 40 um2 for the rise at ss_cold).
     - ``make mc`` and the row threshold_offset (30 samples at tt), met with the front end extracted. ``make mc-split`` ran the same samples with mismatch only in the sinks (0.29 p.e.) and only in the mirror (0.22 p.e.) on the schematics, recorded in doc/mismatch_split.md.
   * - R2
     - Baseline sink drain at the comparator node and input sink drain at 0.3 V: the Early effect moves the mean threshold by 0.6 to 2.4 p.e.
     - serious
     - Baseline sink cascoded, with the cascode gate driven by a two-stage amplifier that holds the sink drain at the input voltage (a replica bias left 5 to 15 mV, which is 0.5 to 1.5% of the sink current in this kit).
     - Threshold bench, row threshold_mean at every corner; the amplifier's loop margin is printed by the loop bench (base_pm_deg).
   * - R3
     - A DAC reference that follows the beta multiplier misfires codes 6 and 12 at the temperature corners.
     - serious
     - The DAC reference is vref across an rppd resistor inside the DAC.
     - Channel bench (codes 10, 14 and 20, that is 0.5, 1.5 and 3 p.e. above the pedestal) at every corner, rows function_tt and function.
   * - R4
     - A DAC LSB sized from the slow part of the pulse gives a step of 0.17 p.e.
     - serious
     - The LSB is sized from the measured single-cell peak at the comparator input at tt.
     - Row dac_step; the pulse bench prints peak_ua at every corner.
   * - R5
     - A model tau_out from the input share alone leaves out the mirror pole.
     - serious
     - tau_out is taken from the step response of input stage and mirror together, loaded by the node: the one pole that gives the single-cell peak which the measured step response gives.
     - Model bench at every corner, row model_agreement (worst 4.5% at ff_cold in ``make model-corners``); the pytest case test_two_poles_reduce_to_one holds the extraction within 2% for two known poles. The one pole does not reproduce the rise, which stands in signoff/pending.
   * - R6
     - The bias had no output for the mirror's cascode bias, and the comparator had no reference port.
     - minor
     - The bias has the outputs iref_reg, iref_in, iref_mir and iref_dac, and the comparator biases itself.
     - Channel netlist; every bench of the whole channel.
   * - R7
     - A 511 keV event lifts the input by up to 0.8 V and blinds the channel for about 2 us.
     - serious
     - Overflow path from the input, switched on by a detector that sees the common-gate gate fall.
     - Overload bench, rows overload_input and overload_recovery. Recovery is met. The input still spikes to about 1.06 V for the first nanoseconds, which stands in signoff/pending.
   * - R8
     - With no detector the loop crosses near 0.75 GHz with 18 to 47 degrees of margin.
     - serious
     - Regulator gain rolled off by the output capacitor and the Rz-Cc lead network.
     - Loop bench, row phase_margin_no_detector (at least 45 degrees) at every corner, met (worst 45.13 degrees at ff_hot in the run of the README's results table). The crossing ff_hot_wcs reads 44.44 degrees in doc/crossings.md and is listed in signoff/pending. The controller has an enable bit, but no analog block powers down on it yet, which is listed there too.
   * - R9
     - Without hysteresis, noise on the pulse tail retriggers the comparator.
     - serious
     - About 2 uA of hysteresis switched in while the output is high.
     - Retrigger bench at codes 1, 2 and 4 with input noise sized from each corner's .noise integral, rows retrigger_half_pe, false_fires_half_pe and retrigger_one_pe. retrigger_half_pe is missed (2 extra pulses at tt and the ff corners in the run of the README's results table) and listed in signoff/pending.
   * - R10
     - The loop copies the regulator noise onto the input, so the SNR is 4.1 to 4.3, not 8.
     - serious
     - Regulator input noise target of 4 nV/rtHz and a node pole near 60 MHz.
     - Noise bench (estimate) at every corner, stretch row snr. The row is missed at ff_hot (3.4) in the run of the README's results table, because the regulator's noise is above the target.
   * - R11
     - CI time of the first plan came to 23 to 29 minutes before layout and flow.
     - minor
     - Threshold by a .dc sweep, DAC codes by operating points, faults on short benches.
     - Each bench's wall time in the CI log. With layout and extraction the whole CI took 42 minutes on a clean clone, and the bench times are in the README; the threshold bench's single-cell window was then cut from 250 to 70 ns.
   * - R12
     - The common-gate gate reaches 0.79 V at ss_cold, leaving 60 mV to the regulator's swing.
     - minor
     - Headroom table updated; the common gate is wide, so its gate stays at 0.74 V at ss_cold.
     - Rin and loop benches at ss_cold, and ``make crossings`` at ss, -40 C and both supplies (doc/crossings.md).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - S1
     - The DAC can only raise the threshold, so a channel with a positive offset above the wanted threshold cannot be trimmed.
     - serious
     - A pedestal sink of 8 LSB from the DAC's own reference, so code 8 is zero threshold and offsets of either sign can be trimmed.
     - Threshold bench at code 12 and channel bench at codes 10, 14 and 20. Replaced by the signed trim of entry P1 below.
   * - S2
     - Capacitance-only extraction hides wire and via resistance between the input pin and the sense tap, which adds directly to the input resistance.
     - serious
     - The regulator senses the input on a Kelvin line of its own, a port sense of the input stage with its rppd inside the cell, tapped at the pad where the SiPM lands. The wiring from the pad to the common-gate source then lies inside the loop and is divided by its gain. The input stage is extracted with resistance (corrected by entry L2 below: the first fix placed the tap at the common-gate source, which leaves that wiring outside the loop).
     - Row input_resistance on the rc-extracted input stage at every corner.
   * - S3
     - The photoelectron was measured ahead of the node pole, so the real step would be 0.28 p.e.
     - serious
     - The pulse and DAC benches measure the current that enters the comparator, after the node capacitance, at a code near the working point, and the LSB is sized from that peak.
     - Rows dac_step and rise_time, and the row dac_step_transient at tt, which scales a cell pulse until the output fires at codes 12 and 16.
   * - S4
     - No bench shows the stability of the DAC's voltage-to-current loop.
     - serious
     - Loop bench for that amplifier with the full gate load.
     - Bench dac_loop, row dac_loop_margin (at least 50 degrees) at every corner.

Review of the first landing and of the layout plan
--------------------------------------------------

The first landing (the channel on the schematic at the five corners) was
reviewed by reading every netlist and bench, by a whole CI run on a clean
clone, and by scratch runs at four crossings. The plan for the layout was
then read against the netlists, the kit's Magic extraction rules and the
sign-off tool's documented behaviour. Nothing was simulated in the second
reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - L1
     - The leaf schematics were grids of devices joined only by net labels, so no current path or mirror could be read from them.
     - serious for review and layout
     - Every schematic redrawn with wires, signal left to right, supplies at top and bottom, and unit arrays as vector instances (the DAC's units as MU5[31:0] and the like), with the same netlist.
     - A netgen comparison of each redrawn netlist against the one before, once, recorded in doc/failures.md.
   * - L2
     - With the sense tap at the common-gate source, the wiring from the pad lies outside the loop and adds to the input resistance directly (a single Via1 is 9 Ohm, 20 Ohm at wcs).
     - serious
     - The sense rppd moves into the input stage as a port sense of its own, drawn as a Kelvin line from the point where the SiPM lands. Via arrays on the input path, and every sink source at equal resistance to one vss point. The input stage is extracted with resistance.
     - Row input_resistance on the rc-extracted input stage at every corner. A scratch run with the tap at the common-gate end is recorded in doc/failures.md.
   * - L3
     - A 0 V source between the comparator node and the comparator sat in the product netlist.
     - minor
     - The channel is split into front_end and comparator. Benches that measure the comparator current build the readout from its parts with their own ammeter.
     - Every bench of the channel.
   * - L4
     - The threshold bench divided by a photoelectron taken once from the typical pulse run.
     - minor
     - The bench measures the single-cell peak and the DC gain in the same deck. The block benches keep a typical constant, with the run that made it named beside it.
     - Rows threshold_offset and threshold_mean.
   * - L5
     - The rise at ss_cold was 9.19 ns on the schematic against 10 ns on the extracted core.
     - serious risk
     - Compact mirror input and node, extraction before any other layout work.
     - Row rise_time on the extracted core at every corner.
   * - L6
     - threshold_mean read +0.40 p.e. at both fast corners.
     - serious risk
     - Cause found in L4's constant: at ff the reference resistor is low and the peak high. With the photoelectron from the same deck the mean is +0.04 to +0.16 p.e. on the schematic.
     - Row threshold_mean at every corner.
   * - L7
     - Once a block is drawn, a fault patched into its schematic changes no simulation, and LVS cannot see source and drain exchanged.
     - serious
     - The circuit fault sits in a block that stays schematic (the DAC's reference resistor), and the layout fault is a slip in the layout script (mirror units drawn at 0.45 um).
     - The faults checks of signoff/readout.toml (dac_step) and signoff/gain_mirror.toml (lvs).
   * - L8
     - The sign-off extracts each drawn block once with the kit's typical rules, so the slow corners never see Via1 at 20 Ohm or Metal1 at 135 mOhm a square.
     - serious
     - Written as a 'tool:' row in signoff/pending. `make pex-max` extracts both blocks with Magic's maximum-resistance style and runs rin and threshold at ss_hot on them.
     - doc/max_resistance.md, made by that target.
   * - L9
     - A sigma row removes the mean, so a systematic ground or supply drop is judged only by threshold_mean, and a capacitance-only mirror shows no supply resistance.
     - serious
     - Both blocks extracted with resistance. Each analog configuration adds a row on the block's share without mismatch at every corner, within 0.1 p.e.
     - Rows sinks_offset_mean and mirror_systematic.
   * - L10
     - The input stage's 36 x 36 um MIM capacitor exceeds the 30 um side that Magic's generator accepts through gencell.
     - minor
     - Drawn with cap_cmim_draw directly at its full size.
     - LVS of the input stage.

Review of the built specification and of the plan after it
-----------------------------------------------------------

The built specification was reviewed by a whole CI run on a clean clone,
by reading every netlist, bench and layout script, and by single-corner
runs of copies of the benches. The plan for the threshold edge was then
read against the landed netlists and the last run's figures. The entries
below are those that the threshold code, the trim, the hysteresis, the
saturation of the front end and the overflow path answer; the others wait for the power-down,
controller and noise work, and the figures of the status column come from
the whole run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - A2
     - The gain mirror's replica MR1 is in triode at every corner and the main units sit 7 mV from triode at ss_cold.
     - serious
     - MR1 at 0.65u/0.2u, MR2 at 48u with its bulk on its own source, cascodes at 140u/0.35u (three recorded attempts in doc/failures.md).
     - Bench saturation, row saturation_margin (at least 20 mV at every corner; worst 34 mV); row mirror_systematic of signoff/gain_mirror.toml, now met; row rise_time (worst 9.48 ns).
   * - A3
     - The regulator's top PMOS pair is in triode at every corner, so the input resistance is set by the DC gain; the cascode amplifier's pair in the input stage is 31 mV in triode at ff_hot.
     - serious
     - Regulator pair at 104u/0.85u with a new cascode bias and a smaller folding node; the amplifier's loads widened to 4u/4u.
     - Row saturation_margin; rows input_resistance (worst 4.29 Ohm), phase_margin (worst 52.2 deg), phase_margin_no_detector (now met, worst 45.1 deg) and base_cascode_margin (worst 56.0 deg) at every corner.
   * - A4
     - The comparator's fixed 3.5 uA hysteresis exceeds a 0.25 p.e. threshold, so the output can stay high after an event, and no row counts that.
     - serious
     - The comparator gives its decision as hold, and the DAC removes a copy of half the threshold current from the comparator input while hold is high. The retrigger bench counts an output still high 150 ns after an event.
     - Bench hysteresis, rows release_low and release_high (25 to 80% of the trip point at codes 1, 2, 4, 12, 32 and at trim -16 and 15, every corner; worst 29.3 and 61.7%); rows stuck_half_pe and stuck_one_pe (0 and 0).
   * - A5
     - The overload bench runs at zero threshold and never looks at the comparator output, so a comparator stuck after the event passes.
     - serious
     - The bench runs at code 2 (0.5 p.e.) and takes recovery from exactly one output edge in each test cell's window.
     - Row overload_recovery at every corner (worst 0.5 us).
   * - O1
     - One large event gave 3 to 9 output edges, as a switched overflow clamp and the regulator took turns.
     - serious
     - Clamp referenced 15 mV above vref; replica floor on the common gate.
     - Rows overload_event_edges and scintillation_edges (one edge, every corner).
   * - P1
     - A hysteresis copied from the code current follows the code, not the threshold, while the 8-LSB pedestal stands.
     - serious
     - Unsigned code thr[5:0] from zero and a signed trim trim[4:0] of quarter LSB (-16 to 15) in place of the pedestal; the copy is of the threshold bits alone.
     - Bench hysteresis, rows release_low, release_high, trim_range_up and trim_range_down (0.941 and 0.963 p.e. at tt, against 0.90).
   * - P2
     - A hysteresis current that joins the node ahead of the benches' ammeter would enter the DAC bench's step and DNL.
     - serious
     - The copy leaves the DAC through its own port hyst, which the benches join on the comparator's side of the ammeter.
     - Rows dac_step (0.2500 p.e. at tt), dnl and dnl_mismatch (worst 0.0304 and 0.174 LSB).

