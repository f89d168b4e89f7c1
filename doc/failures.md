# Design failures

Each entry is a failure met while the channel was designed, with its cause and the fix that was made.

## Threshold DAC

**Swapped PMOS drain and source.** The first DAC netlist had drain and source of every PMOS exchanged, because the schematic placed PMOS pins in source-first order. Reading the netlist device by device found it, and the pins were corrected.

**Amplifier tail out of saturation at ss_hot.** Body effect raised the PMOS input pair's source to 0.91 V, so the tail PMOS had 0.188 V across it against a 0.197 V Vdsat. The pair's bulk is now tied to its source and the tail was widened to 8u/2u.

**Loop could not be opened from outside the cell.** The voltage-to-current loop is closed inside the DAC, so a bench had no place to break it. A small rppd (R2) now sits between the sense node and the amplifier input, and the loop bench injects across it.

**DNL deck lost its vectors.** Vectors made after an `op` belong to that analysis's plot and vanish at the next one. The deck now keeps its results in the plot of the first analysis and copies each operating point into it.

## Gain mirror

**Main devices near triode at ss_cold.** The first replica bias left the mirror's main devices at 0.12 V Vsd at ss_cold. The replica's main device was narrowed to 1.6u and the cascodes widened to 160u, which gives 0.17 to 0.24 V across corners.

**Gain-stage PMOS drains on vdd.** A slip in the comparator schematic tied two PMOS drains to vdd. Reading the netlist found it before any result was taken.

## Comparator

**No node pole from a plain Traff comparator.** The classic comparator has a dead zone at zero current, so its input resistance there is very high and the 60 MHz pole at the node never forms. A 47 kOhm rppd (RF) from the input to the first inverter's output sets about 2.3 kOhm at balance and puts the decision exactly at zero current. A series resistor was rejected because the 93 uA at code 40 would lift the node above 0.78 V.

## Benches

**Redirection in control lines.** `let fired = out_max > 0.5` wrote a file named `0.5`, because ngspice reads `>` as redirection. Comparisons in control lines use `gt` and `lt`.

**Peak time at an exact sample.** `meas ... when sig=peak` failed when the maximum fell on a time point. The pulse bench takes the peak time as the midpoint of the two 99.9% crossings.

**Rounding in edge counts.** The edge count of the channel bench came out as 6.7e-16 instead of 0 for a correct waveform, because it is a mean times a length. Each count is now rounded to the nearest whole number.

**A measurement that printed a figure without its input.** With the comparator probe missing, the DAC bench still printed a DNL of 0, because a failed assignment left stale values. The bench now counts the operating points it really took and prints figures only from all 64.

**Inverted output passed the edge count.** An output that idles high and pulses low has rising edges in the same windows. The channel bench now also counts an output that is already high just before a pulse as an error.
