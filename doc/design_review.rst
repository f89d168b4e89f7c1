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
     - ``make mc`` and the row threshold_offset (30 samples at tt), met on the schematic. The runs with mismatch only in the sinks and only in the mirror are not made yet and stand in signoff/pending.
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
     - tau_out is to be fitted to the step response of input stage and mirror together.
     - Not built yet: the model and its bench stand in signoff/pending.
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
     - Loop bench, row phase_margin_no_detector (at least 45 degrees) at every corner.
   * - R9
     - Without hysteresis, noise on the pulse tail retriggers the comparator.
     - serious
     - About 2 uA of hysteresis switched in while the output is high.
     - Retrigger bench at codes 9, 10 and 12, rows retrigger_half_pe, false_fires_half_pe and retrigger_one_pe.
   * - R10
     - The loop copies the regulator noise onto the input, so the SNR is 4.1 to 4.3, not 8.
     - serious
     - Regulator input noise target of 4 nV/rtHz and a node pole near 60 MHz.
     - Noise bench (estimate) at every corner, stretch row snr. The row is missed at ff_hot (3.4) in the run of the README's results table, because the regulator's noise is above the target.
   * - R11
     - CI time of the first plan came to 23 to 29 minutes before layout and flow.
     - minor
     - Threshold by a .dc sweep, DAC codes by operating points, faults on short benches.
     - Each bench's wall time in the CI log.
   * - R12
     - The common-gate gate reaches 0.79 V at ss_cold, leaving 60 mV to the regulator's swing.
     - minor
     - Headroom table updated; the common gate is wide, so its gate stays at 0.74 V at ss_cold.
     - Rin and loop benches at ss_cold; the crossing runs are not made yet and stand in signoff/pending.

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
     - Threshold bench at code 12 and channel bench at codes 10, 14 and 20. Fixed.
   * - S2
     - Capacitance-only extraction hides wire and via resistance between the input pin and the sense tap, which adds directly to the input resistance.
     - serious
     - The regulator senses the input on its own line (a separate net with its own resistor in the channel), so the layout can take the tap at the common-gate source. The extraction must include resistance on the input, sense and sink-ground nets.
     - Not built yet: the layout and its extraction stand in signoff/pending with this rule.
   * - S3
     - The photoelectron was measured ahead of the node pole, so the real step would be 0.28 p.e.
     - serious
     - The pulse and DAC benches measure the current that enters the comparator, after the node capacitance, at a code near the working point, and the LSB is sized from that peak.
     - Rows dac_step and rise_time. The confirmation in transient (scaling a cell pulse until the output fires at two codes) is not made yet and stands in signoff/pending.
   * - S4
     - No bench shows the stability of the DAC's voltage-to-current loop.
     - serious
     - Loop bench for that amplifier with the full gate load.
     - Bench dac_loop, row dac_loop_margin (at least 50 degrees) at every corner.
