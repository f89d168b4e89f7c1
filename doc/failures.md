# Design failures

Each entry is a failure met while the channel was designed, with its cause and the fix that was made. Figures in this log come from `signoff sim` runs of the named bench and corner on the schematic as it stood at that step, and are superseded by the README's results table.

## Whole channel

**Threshold 0.3 p.e. high at tt.** The first channel failed three of its nine decisions at tt. The baseline sink's drain sat 5 mV below the input, and at 0.3 V the sink units run so close to saturation that this is 0.5% of their current, 2.6 uA at the comparator. A replica bias cannot hold 1 mV across corners here. The baseline cascode gate is now driven by a two-stage amplifier that holds the sink drain at the input voltage, and its loop is opened through a small sense resistor in the loop bench. A single-stage amplifier was tried first and left 7.5 mV, because its gain is only about 10 with short input devices.

**DAC step of 0.30 p.e.** The first DAC used the planned 2.9 uA LSB, but the single-cell peak at the comparator input is 9.57 uA at tt, not 11.7 uA. The reference resistor was lengthened from 79 to 96.2 um, which gives 2.39 uA.

**Rise of 12.3 ns at ss_cold.** The single-cell rise missed the 10 ns row at ss_cold. An AC breakdown at ss_cold showed the front-end share at 26.5 MHz, the mirror at 54 MHz and the comparator node at 46 MHz. Three attempts were made, and the third met the row:
1. Mirror units cut from 40 to 30 um2 and the comparator's shunt resistor from 47 to 31 kOhm: 11.2 ns.
2. Mirror cascodes narrowed from 160 to 100 um: 10.9 ns.
3. Regulator lead capacitor cut from 1.9 to 1.35 pF with Rz raised to 2.1 kOhm, which lifts the front-end share to 34 MHz: 9.4 ns at ss_cold and 8.8 ns at ss_hot. The margin without a detector fell to 42 degrees at ff_cold, and a larger output capacitor (0.34 pF) did not bring it back but cost 0.4 ns of rise, so it was not kept.

**Threshold sigma of 0.42 p.e. at tt.** With 48 um2 sink units, a 1.6 um2 input pair in the cascode amplifier and 30 um2 mirror units (cut for the rise), the offset sigma over 30 samples reached 0.42 p.e. against the 0.5 limit. The sink units were grown to 95 um2 at the same overdrive (68u/1.4u) and the amplifier's input pair to 6.4 um2, which gives 0.34 p.e.

**Mean threshold of +0.40 p.e. at both fast corners.** The threshold bench divided the trip current by a photoelectron taken once from the typical pulse run (2.508 uA). At ff the DAC's reference resistor is low (bcs) and the single-cell peak is higher, so the constant no longer was a photoelectron there. The bench now measures the single-cell peak at the comparator input and the DC gain from the input in the same deck, and the mean reads +0.04 (ss_cold) to +0.16 p.e. (ff_cold) on the schematic (`signoff sim signoff/readout.toml threshold --samples 0` at each corner). The remaining +0.14 p.e. at tt is the same in the transient step bench, where code 12 fires at 1.14 cells.

**Phase margin without a detector, 41 degrees at ff_cold.** A fourth attempt swept the regulator's lead network at ff_cold (scratch copies of the regulator netlist, loop and pulse benches at ff_cold and ss_cold):
- Output capacitor from 0.21 to 0.6 pF: 41.4 to 42.8 degrees, with the margin with the detector falling from 58 to 56 degrees.
- Rz from 2.1 to 1.6 kOhm and Cc from 1.35 to 1.54 pF: 50.3 to 51.2 degrees without a detector and 58 to 60 degrees with it, but the single-cell rise at ss_cold grows from 9.2 to 10.0 ns on the schematic, which leaves nothing for the extracted wiring.
- 1 to 2 pF of on-chip capacitance at the input: 34 and 31 degrees, worse, because the input pole moves down into the crossing.

The rise row is binding and the margin without a detector is the project's own design target, so the Rz-Cc network was kept as it is, and the row stays listed with its best figure.

**Input spike of about 1.06 V in a 3000-cell event.** The fired cells' quench capacitors pass about 26 pC within the 250 ps avalanche edge, and at that speed the input sees only the detector's own high-frequency capacitance (about 36 pF), so the input jumps by about 0.73 V before any circuit can respond. Three attempts at ss_cold (overload bench on scratch netlists) show how far the row is out of reach:
1. Overflow NMOS four times wider (128 um): 1.082 V, unchanged, because the spike is over before the follower turns it on. The input settles within 50 mV in 96 ns instead of 125 ns.
2. 10 pF of MIM capacitance on the input: 0.99 V.
3. 48 pF of MIM capacitance on the input (180 x 180 um): 0.76 V, and the first single cell is seen only 0.5 us after the event.

Holding 0.6 V would need about 80 pF on the input, which costs area, noise and the loop's stability. The design is unchanged, the row stays unmet with its best figure (1.08 V at ss_cold), and the new row overload_settle holds what the front end controls: the input is back within 50 mV of its idle level 97 to 125 ns after the event, before the first test cell at 0.2 us.

**Retriggering at 0.5 p.e. at the fast corners.** With 2 uA of hysteresis the retrigger bench saw one extra output pulse over five single-cell events at ff_cold and at ff_hot, where the node noise is highest. The hysteresis resistor was shortened from 250 to 156 kOhm, for about 3.5 uA, and the extra pulses are gone at both corners.

**Retriggering at 0.5 p.e. under the channel's own noise.** The retrigger bench drew its input noise from the input-referred density of the noise bench at 10 MHz at the typical corner (68 pA/rtHz, held 2 ns: 1.08 uA rms). It now sizes the held source at each corner and code so that the noise it gives at the comparator input equals the .noise integral of the whole channel there, from 1 kHz to 1 GHz, in the same deck: a standard deviation of 1.08 to 1.47 uA at code 2 (ss_cold to ff_hot; 1.28 uA at tt). With it the row retrigger_half_pe, met before, misses: 2 extra pulses over five events at tt, ff_cold and ff_hot and 1 at ss_hot, the same in two runs on two extractions (`signoff sim signoff/readout.toml retrigger --samples 0`, 2026-12-25). The output pulses between events at code 2, 1 to 3 at three corners with the fixed density, are none at all five corners with the sized noise, over 1.25 us of idle time a corner: a small sample of a random count, whose rate is the subject of the dark-rate estimate. The circuit is unchanged; retrigger_half_pe stands in `signoff/pending` with its figures.

## Input stage

**Sense line tapped at the common-gate source.** The regulator's sense rppd (XRSENSE) was redrawn in a copy of the layout with its `in` end strapped on Metal3 to the common-gate source bar, with the old tap removed and the `in` label left where the SiPM lands. DRC and LVS passed, and the rin bench was run on the rc extraction of both layouts with `signoff sim signoff/readout.toml rin --corner tt,ss_hot -j 2 --samples 0`.

| Sense tap | Input resistance at tt | Input resistance at ss_hot |
| --- | --- | --- |
| At the `in` label | 3.019 Ohm | 5.935 Ohm |
| At the common-gate source | 3.156 Ohm | 6.102 Ohm |

With the tap at the common-gate source, the wiring from the pad to that source lies outside the regulation loop and adds 0.14 Ohm at tt and 0.17 Ohm at ss_hot in series with the input. The tap stays at the `in` label, because there the loop holds the voltage at the point where the detector's current enters.

**Cascode amplifier pair 31 mV in triode at ff_hot.** The pair MA1/MA2's Vsd is 0.3 V plus its Vsg minus the Vgs of the NMOS loads MA3/MA4, which at 2u/4u run at 0.51 V. Resizing the pair alone (8u/0.8u) left it 17 mV from triode and took the margin from the tail. The loads were widened to 4u/4u, with MA5 at 16u/4u to stay four load units, and the pair has 85 mV or more at every corner with the baseline cascode loop's margin at 56 to 65 degrees.

**A burst of output edges on one large event.** A 3000-cell event with every cell fired at once gave 5 rising output edges at tt (overload bench, extracted input stage), and LYSO-shaped events of 300 and 3000 cells gave 3 and 9 (scintillation bench), where exactly one is right. The overflow clamp was a switch: a detector on the common-gate gate turned a follower-driven NMOS fully on as the regulator pulled the gate down, and off as the gate rose. Fully on, the clamp pulled the input to 0.17 V, the regulator lifted the gate, the common gate over-conducted and released the comparator, and the clamp came back on while the SiPM current was still above the 100 uA input sink. The attempts ran on scratch copies of the overload and scintillation decks with the schematic netlists:
1. A behavioural clamp that conducts in proportion (20 to 80 mS) above vref plus 40 mV gave one edge in both decks at tt and an overload settle of 60 to 140 ns. With its onset at 0.38 V the settle took 220 ns, because below the onset only the input sink discharges the detector, so the onset must sit within a few tens of millivolts of vref.
2. The same clamp on transistors, a PMOS pair comparing in with vref whose vref side, less a fixed sink, was mirrored into the clamp, gave one edge at the five corners except at ss_hot, where the 300- and 3000-cell LYSO events gave two. While the input sat between vref and the onset, the regulator had wound the gate down to 0.09 V, and climbing back at a rate set by a few millivolts of error it let the input sink pull the input 10 mV below vref, which the common gate then returned with 48 uA of over-conduction. The fixed sink also left the clamp's gate at 0.17 to 0.33 V at idle, where it leaked 10 uA at ff_cold.
3. A floor under the gate was added: a replica of one common-gate finger at about 0.4 uA sets the gate voltage of about 3 uA of common-gate current, and an amplifier lifts the gate through a PMOS when it falls below that, so the common gate keeps conducting and the regulator never winds up. The clamp's drive became a 1.5 to 1 current comparison of the two sides of the pair, and a PMOS in series passes the excess only once its node passes a threshold, so the clamp's gate idles at vss (70 nA of leakage at ff_hot instead of 230 nA). Before the series PMOS, LYSO events of 120, 300, 1000 and 3000 cells and the prompt 3000-cell event each gave exactly one edge at the five corners, with the input at most 4 mV below vref. With it, `signoff sim` of the overload and scintillation benches on the schematic gave one edge for each event at every corner and an overload settle of 70 to 99 ns.

Two floors failed on the way. One drove its pull-up through an inverter whose threshold was referred to vss, so an input lifted to 0.38 V turned it on and held the gate high after the event. One with digital inverters switched every 4 to 5 ns at the fast corners and left the output high. The floor amplifier's tail then sat 24 to 98 mV in triode in the saturation bench at tt, ss_hot and ff_hot, because its 1 um input pair needed a large gate voltage; an 8 um pair and load in weak inversion left 63 mV or more at every corner.

## Threshold DAC

**Swapped PMOS drain and source.** The first DAC netlist had drain and source of every PMOS exchanged, because the schematic placed PMOS pins in source-first order. Reading the netlist device by device found it, and the pins were corrected.

**Amplifier tail out of saturation at ss_hot.** Body effect raised the PMOS input pair's source to 0.91 V, so the tail PMOS had 0.188 V across it against a 0.197 V Vdsat. The pair's bulk is now tied to its source and the tail was widened to 8u/2u.

**Loop could not be opened from outside the cell.** The voltage-to-current loop is closed inside the DAC, so a bench had no place to break it. A small rppd (R2) now sits between the sense node and the amplifier input, and the loop bench injects across it.

**DNL deck lost its vectors.** Vectors made after an `op` belong to that analysis's plot and vanish at the next one. The deck now keeps its results in the plot of the first analysis and copies each operating point into it.

**Hysteresis copy at 29% instead of half.** The first copies of half the threshold bits were NMOS devices of 1.5u/4u on the DAC's own drive gate, one eighth of the 12u/4u reference sink MN. At that width the narrow-width effect raises their threshold, and a DAC-alone bench at tt read 0.74 uA instead of 1.27 uA a copy, a ratio of 0.29 at every code. The copies now mirror a diode of two copies of their own size, fed by one DAC unit (MHP, MHR[1:0]), which gives 0.53 of the threshold current from code 1 to 63 and takes the copies' gates off the reference loop's drive node.

**Port order of the redrawn DAC.** After the trim and hysteresis were drawn, the netlister listed the ports in the order in which the pins stand in the file, so the subcircuit read `... iref out hyst trim0 ...` while the channel instantiated it as `... trim4 hold out hyst iref`. The DAC then gave no current, and a transient bench showed trip points near 0.1 p.e. at every code. netgen had matched the new netlist against the hand-written one by pin name, which hid it. The pins are now placed in the file in the order of the subcircuit.

**Timestep too small at every comparator flip.** The hysteresis switch first steered hyst_sum either into the comparator input or to vdd through an NMOS follower, which held hyst_sum at 0.79 V against 0.56 V at the comparator input (tt, extracted front end). Each time hold rose, that charge was pushed into the comparator input against its decision, and the channel bench (20.004 us, the first cell) and a slow-ramp bench (at the trip point of code 1) both stopped with "timestep too small". The path to vdd was removed, so that hyst_sum sits at vss while hold is low and closing the switch draws charge out of the comparator input, which helps the decision. The slow-ramp bench then passed the trip point.

**A runt at every release.** With that change the channel bench at tt read two errors: after the 2- and 4-cell pulses at 0.5 p.e. the output fell, rose again 0.9 ns later for 0.5 ns and fell. The switch's channel charge, left on the comparator input as the switch opened, pushed the slowly falling input back over its trip point. A half-size dummy switch on hyst, driven by the opposite phase of hold, takes that charge back, and the channel bench reads no error at tt.

**hyst_sum left to the copies alone.** With only the copies pulling hyst_sum to vss while hold was low, the node had no conductance of its own, and every code of the DAC bench's DC sweep needed gmin stepping on the extracted front end (about 2000 s a run instead of about 80 s). A small NMOS switch now holds hyst_sum at vss while hold is low. Its gate comes from a third inverter after hold_buffer, so it closes only after the hysteresis switch has opened and never draws current out of the comparator input at a release. The DC sweep still stepped gmin at most codes, so the DAC bench now walks the codes in a transient, 50 ns a code, with the same step and DNL at tt (0.2497 p.e. and 0.0055 LSB, against 0.2498 and 0.0057 LSB from 100 ns a code), in about 180 s.

**DC sweeps of a comparator with hysteresis.** A bench that swept the input with `.dc` up and down at each code spent minutes at every point where the comparator flips, with gmin and source stepping and a transient operating point each time, and separate sweeps each started with gmin stepping on the extracted front end. The hysteresis bench now runs its cases as slow ramps (1 us up and 1 us down) in one transient.

**Threshold bench stalled at ss_cold.** In the first whole run after the hysteresis was added, the threshold bench's `.dc` sweep at ss_cold fell back to a transient operating point at the trip point and was still running after 26 minutes, where a run took about a minute before. The bench now ramps the input at 3 uA/us in a transient from the same start as its single-cell pulse, with the gain taken on the ramp below the trip point.

## Gain mirror

**Main devices near triode at ss_cold.** The first replica bias left the mirror's main devices at 0.12 V Vsd at ss_cold. The replica's main device was narrowed to 1.6u and the cascodes widened to 160u, which was taken to give 0.17 to 0.24 V across corners.

**Replica in triode, units 7 mV from it.** An operating-point reading of every device showed that the figures above were wrong: MR1 (1.6u/0.5u) sat 58 to 90 mV in triode at every corner and the main units only 7.5 mV out of it at ss_cold (idle channel, `show` of vds and vdss on the schematic). The units' Vsd is Vsg(MR1) minus Vsg(cascode), and MR1's own Vsd is Vsg(MR1) minus Vsg(MR2), so three attempts were needed:
1. MR1 narrowed at 0.5 um (1.2u, 1.0u, 0.8u): the units moved out of triode, but a narrow MR1 runs at a high overdrive, its Vsg grows toward ff_hot, and there the input cascode MC0 went 24 to 63 mV into triode. MR1 itself stayed in triode.
2. MR1 shortened to 0.2 um, where its higher threshold makes its Vsg follow the cascodes' over the corners (0.65u/0.2u).
3. MR2 widened to 48u in four fingers with its bulk on its own source in an n-well of its own, so that MR1 saturates, and the cascodes grown to 140u/0.35u for a lower Vdsat at ff_hot.

Every mirror device then has 42 mV or more of Vds - Vdsat at every corner (the saturation bench), mirror_systematic reads 0.070 p.e. at ff_cold instead of 0.126, and the rise at ss_cold fell from 9.52 to 9.37 ns. The old ratio error came from the 0.25 um cascodes passing about 2% of the 0.24 V between the input unit's drain and the node to the main drains, which the units, close to triode, turned into 0.31% of their current.

**Gain-stage PMOS drains on vdd.** A slip in the comparator schematic tied two PMOS drains to vdd. Reading the netlist found it before any result was taken.

## Comparator

**No node pole from a plain Traff comparator.** The classic comparator has a dead zone at zero current, so its input resistance there is very high and the 60 MHz pole at the node never forms. A 47 kOhm rppd (RF) from the input to the first inverter's output sets about 2.3 kOhm at balance and puts the decision exactly at zero current. A series resistor was rejected because the 93 uA at code 40 would lift the node above 0.78 V.

## Regulator

**Top PMOS pair in triode at every corner.** The output mirror MP3/MP4 (64u/0.8u) sat 16 to 85 mV in triode (Vsd 0.106 to 0.194 V), so the loop gain at 10 kHz was 40 dB at ss_hot and the input resistance at 1 MHz was set by the DC gain (5.94 Ohm at ss_hot). Widening the pair with the old cascode bias put MP5 and MP6 into triode at ff_hot instead (-69 and -116 mV). Two bias schemes that should track failed: a replica (a diode over a triode device) still let the margin grow by about 45 mV from ss_hot to ff_hot, because the bias current and the branch current scale differently over the corners, and a scaled copy of the whole folded branch amplified the copies' ratio errors (-24 to +77 mV). A small mirror (64u/0.5u) lost the margin without a detector (27 to 30 degrees at ff_cold), because the old triode pair's low mirror pole had been holding it up, and a sweep of the mirror area from 96u to 160u traded that margin against the rise at ss_cold (112u/0.9u: 45 degrees everywhere, but 9.97 ns). The kept design is a 104u/0.85u pair, MP5/MP6 at 192u/0.25u for a lower Vdsat, the cascode bias MB6 at 0.75u/0.2u, MN3/MN4 at 64u/0.35u for less capacitance at the folding node (MB4 at 1.2u to keep MN1 saturated at ss_cold) and Cc at 28 x 28 um to win back the rise. Every regulator device then has 34 mV or more (the saturation bench), the input resistance at ss_hot is 4.30 Ohm and the margin without a detector is 45.3 degrees or more (`signoff sim signoff/readout.toml rin loop noise pulse --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` on the schematic regulator). The pair's Vdsat is 0.116 V at ss_cold, the corner of the headroom plan, and 0.16 to 0.21 V at the other corners, where the model keeps it near four to five kT/q above the weak-inversion value whatever the width (a 512u/0.5u pair still reads 0.137 V at ss_hot).

**Planted tail fault no longer caught.** With the new pair the tail at half width gives 4.6 Ohm at tt and 7.7 Ohm at ss_hot, which meets input_resistance, so the planted fault draws the tail at a quarter width. It reads 12.1 and 15.3 Ohm at ss_cold and ss_hot.

## Benches

**Channel bench stopped at two crossings.** At ss, 85 C, 1.32 V and at ff, 85 C, 1.08 V the channel bench stopped with 'timestep too small' at node vref, 0.67 ns into the first cell pulse (20 us) and into the sixth (25.5 us). The same circuit run only to 20.3 us passed the first pulse, which points to the step control and not to the circuit. A shunt of 1 TOhm at every node (`rshunt=1e12`, about 1 pA at the supply) lets both crossings through with no error and no change at ss_cold (262 s instead of 322 s); a maximum step of 1 ns instead of 2 ns also passed but took 60% longer, so the shunt was kept.

**Code drivers that stepped with no edge.** The DAC, threshold and hysteresis benches made their bit drivers from behavioural sources with `floor()` of a code voltage, so each bit jumped with no edge and no breakpoint for the simulator. In a whole run the code walk of the DAC bench stopped with 'timestep too small' at ff_cold (2.898 us) and in mismatch sample 2 (0.900 us), and the hysteresis bench at tt (5.098 us), each within 2 ns before a code change. Every driver is now a piecewise-linear or pulse source with 1 ns edges, and the input ramp of the hysteresis bench is piecewise linear too; all three benches ran through at tt after the change.

**Figures from a transient that stopped.** The hysteresis bench above still printed its figures (a trim step of 3055 p.e.), because a failed measurement left the value of the case before it, and the DAC bench would have taken stale codes the same way. The hysteresis bench now prints figures only when the transient reached its end and all 19 crossings were found; the DAC bench takes only the codes whose window lies inside the transient and prints nothing from fewer than 64. A known-answer test of the hysteresis measurement checks both.

**Channel bench stopped at tt.** After the threshold code, trim and hysteresis went into the DAC, the channel bench stopped at tt 3.9 ns into the first cell pulse, 'timestep too small' at vref, with the 1 TOhm shunt in place; the other four corners passed. The same deck passed at tt with no shunt, and with the shunt and gear held to at most second order (`maxord=2`), which then passed at all five corners (`signoff sim signoff/readout.toml channel --samples 0`). In the next CI run on a clean clone, whose new extraction of the same layout names the parasitic nodes differently, the same deck stopped at ss_cold 49 ns into the sixth pulse, where the comparator releases; with a 10 ns step the threshold bench had stopped at its trip point in two of 30 mismatch samples. On copies of the two channel decks that stopped every time, the KLU solver, a relative tolerance of 1e-3, larger absolute tolerances and 50 iterations a step stopped at the same point, while a truncation tolerance of 20 (`trtol`, 7 by default), a charge tolerance of 1 pC and trapezoidal integration each ran through; this was read as a collapse on the truncation-error test, which the entry below corrects. The channel, threshold and hysteresis benches then ran with `trtol=20` (since replaced, next entry), and so did the DAC bench, whose mismatch sample 17 then stopped at 281 ns in the following CI run, between two codes. In the CI run after that, the retrigger bench stopped at ff_hot (3.905 us) as the comparator switched on noise, and it took `trtol=20` too; a copy of that run folder with it ran through, with 0 missed events, extra pulses and stuck outputs at code 2 and one false fire, the case that `signoff/pending` lists at tt. At the crossings of the ranges the channel bench still stopped at four of seven (ss_hot_hv, ff_cold_lv, ff_hot_wcs and ss_cold_bcs) and the hysteresis bench at ff_cold_lv; these were listed in `signoff/pending` until the stop itself was found (next entry). An attempt that replaced the comparator's rppd feedback resistor, whose model warns of a voltage past its vmax there, by an NMOS in triode ran through one of the two decks but stopped in a third run at tt, and moved the single-cell peak from 10.37 to 10.97 uA (DAC step 0.236 p.e.), so the rppd stays.

**The stop itself: a step onto the comparator's switching point.** With ngspice's debug output on (`set ngdebug`), a copy of the channel deck that stopped at ss_cold in a clean-clone CI run (2.045 us, where the comparator releases after start-up) and a copy of the ff_hot_wcs crossing deck (22.069 us) both print 'non-convergence, node vref is nan' before the stop: the solution itself turned NaN. The saved waveform shows why. Up to the switching point the comparator's decision node ramped for about 20 ns at the 5 ns maximum step, because the truncation-error test ignores charges below the charge tolerance (10 fC by default) and the comparator's internal nodes hold only a few fC; the next step jumped onto the point where the hysteresis loop switches, where the linearised circuit is likely close to singular, and its Newton iterates ran away (not traced iterate by iterate). A lone PMOS started from 10 kV in a transient gives the same NaN, and in ngspice's transient loop, as read in its source, a smaller retry starts from the last failed iterate, so the run never recovered; vref is only the first node that the convergence test reads. With a 2 ns maximum step the same ss_cold deck switched in steps of 20 to 30 ps and ran through. A charge tolerance of 1 fC (`chgtol=1e-15`) lets the test see those nodes, so the step shrinks before the switching point: with it and the default truncation tolerance of 7, the ss_cold deck, the four channel crossings that had stopped (ss_hot_hv, ff_cold_lv, ff_hot_wcs, ss_cold_bcs; 0 errors each) and the hysteresis crossing ff_cold_lv (releases 30.6 to 56.9%) all ran through on their own extractions; a tolerance of 0.1 fC with a truncation tolerance of 20 ran the ss_cold deck and the four channel crossings through as well, but took the DAC bench at tt to 342 s. The KLU solver still stopped three of the four channel crossings. The channel, threshold, hysteresis, DAC, retrigger, co-simulation and power benches now run with `chgtol=1e-15` and the default truncation tolerance; at tt, on one extraction, this took the channel bench from 184 to 231 s, the DAC bench from 144 to 243 s, the threshold bench from 66 to 84 s and the hysteresis bench from 236 to 318 s (run-folder copies, eight at once on eight cores). The pulse, step and overload benches keep steps of at most 50 ps to 0.5 ns through the switching and were left as they are. In the clean-clone CI run of the README's results no bench stopped, and the crossing sweep (doc/crossings.md) ran all seven crossings through. The tighter step moved the trim shifts at tt from 0.924 and 0.946 to 0.940 and 0.963 p.e. and the least release share from 29.9 to 29.6%, most likely the time-step error that the looser test had left in those figures (not checked by a run at a still tighter tolerance).

**Loop bench without an operating point on one extraction.** In the clean-clone CI run of 6b8ca90, whose extraction named the parasitic nodes anew, the loop bench's operating point failed at ff_cold in both analyses with the detector attached (the regulation loop's and the baseline cascode's) and at ss_cold in the one with the pad in its place: dynamic and true gmin stepping, source stepping and the transient operating point each failed, the last with 'timestep too small' and NaN at every node. The same bench had solved at all five corners in the two runs before, on other extractions. Where an analysis failed after one that had run, the bench printed that one's figure again: 46.56 deg as the baseline cascode's margin at ff_cold and 58.54 deg as the margin without the detector at ss_cold. Each analysis of the loop bench now starts with no plot (`destroy all`), so a failed one prints nothing (checked at tt: 59.7, 48.0 and 61.6 deg, as before). On copies of the two decks with `set ngdebug`, the very first Newton iterations from the cold start already turn NaN at every node, and the outcome after them changes from deck to deck with no pattern: at code 0 with the detector, ff_cold failed every method, but solved directly once the deck gained nothing more than a 1 TOhm resistor from the detector's anode to ground; at code 4 the detector case at ff_cold solved directly, the pad case only by the transient operating point. An earlier note here that code 6 failed at ss_cold was wrong: that copy had been stopped while its transient operating point was still running. The loop and rin benches now run at code 4 (1 p.e.), where the comparator is idle and off its decision point, and start from nodesets at the channel's working point at tt (`benches/nodeset.spice`, written by `make nodeset`, 94 named nets, with those above 0.6 V given from vdd). The first iterations still turn NaN, and gmin stepping then solves. On copies of the loop deck from both extractions at hand (the 6b8ca90 run and an earlier one), all ten corner runs solved every analysis in 10 to 49 s, against 22 to 45 s where code 0 solved at all, and the margins moved by at most 1.6 deg, most likely because the threshold current lifts the comparator input, by 17 mV at ff_cold (60.10, 48.06 and 61.63 deg at tt against 59.75, 48.00 and 61.59; the regulation loop's margin at ff_hot 55.73 against 57.33 deg, and the one without a detector there 45.55 against 45.29 deg). Where the NaN first arises was not traced.

**Loop bench without an operating point at ss_cold on another machine.** The CI run of 9ec41f8 on the project's CI machine failed: the loop bench found no operating point at ss_cold, so the rows phase_margin, phase_margin_no_detector and base_cascode_margin had no value there. The same commit had passed on a clean clone here. The tt nodesets left the solver a threshold voltage away at ss, -40 C (the common-gate gate at 0.51 V against 0.715 V), the first Newton run failed at both ss corners, and gmin stepping then found the point or not: over 21 copies of the ss_cold deck with the temperature moved by 0.05 C steps from -40.5 to -39.5 C, 2 failed every method, and a second extraction of the same layout, whose parasitic nodes came out in another order, failed at -40 C itself. More Newton iterations (`itl1`, `itl2`), a gmin of 1e-11, a gmin step factor of 3, a 1e10 or 1e12 Ohm shunt at every node and 100 source steps did not help; 100 spice3 gmin steps passed, but mostly through source stepping and the transient operating point. A temperature sweep of the solved point from -40.4 to -39.9 C moved the point smoothly, so the start, not the point, was at fault. The nodesets now hold one working point for each process, ss, tt and ff, picked by the kit's corner parameter, with every node given from the rail that it follows at tt. The loop and rin benches then solved directly, with no gmin stepping, at all five corners and all seven crossings, with the same figures as before, and in 28 of 28 temperature-shifted copies of the ss_cold and ss_hot decks.

**Whole run over its time aim.** The clean-clone CI run of the README's results took 68 minutes, most of it in the DAC bench's 35 runs, the retrigger bench's five and the threshold bench's 35. A profile of the DAC run at tt (`rusage`) spent 95 of its 171 s factoring the matrix of the extracted front end and 65 s loading it, over 5448 accepted and 1704 rejected time points. The KLU solver (`.option klu`) took the factoring to 19 s and the run to 77 s. Copies of every corner's run folder of the CI run of 6b8ca90, run with KLU six to eight at once on eight cores, took 81 s for the channel bench (227 s on average in that run), 312 to 403 s for the retrigger bench (973 s), 21 to 27 s for the threshold bench (88 s), 120 to 128 s for the hysteresis bench (381 s), 208 s for the step bench (701 s) and 141 s for the co-simulation (357 s). Every printed figure agreed within 0.1%, except the DAC's linearity (DNL 0.0063 against 0.0057 LSB and INL 0.0852 against 0.0853 LSB at tt, INL 0.186 against 0.192 LSB at ss_cold). The transient benches now use KLU. The noise bench keeps the default solver, because ngspice 45 refuses `.noise` with KLU, and so do the short AC and operating-point benches.

**Benches bounded by their maximum step.** The channel, hysteresis and threshold benches spent most of their time points on their 2 ns maximum step (14,800 of 15,889 points in the channel bench at tt), not on their edges. The channel bench now takes at most 5 ns and the DAC code walk 5 ns. In `signoff sim signoff/readout.toml channel dac --corner tt --samples 0`, against the whole run before the change, the channel bench took 7169 points and 202 s with no error, and the DAC bench gave a step of 0.24968 against 0.24966 p.e. and a DNL of 0.0076 against 0.0055 LSB. The hysteresis and threshold benches keep 2 ns, because a longer step stopped them where the comparator trips: the hysteresis bench with 5 ns at tt at 5.83 us, and with gear of at most second order at ss_hot at 3.76 us (and where it ran through, at tt, its least release share moved from 30.02 to 30.93%); the threshold bench with 10 ns in mismatch samples 6 and 21 of a CI run on a clean clone, 'timestep too small' at vref.

**Maximum-resistance extraction without the nodesets' nets.** Since the loop and rin benches start from nodesets, `make pex-max` failed in the rin bench: Magic's own extraction names only the ports and the two probed nets, so the nodeset's inner nets (the gain mirror's replica first) did not exist, and ngspice refuses a nodeset on a missing node whose value is an expression of vdd with a syntax error. The extraction script now names every inner net of the nodesets, in the input stage by a device terminal on it and in the gain mirror, whose devices carry no terminal names, by the devices of one length (the cascodes' gate is vcas, the input cascode's source s0, the replica pair's body replica), and gives a net that extresist split entirely into pieces the bare name on its most used piece.

**Loop injected into a net of its own.** The first loop bench joined its injection source to `xdut.xchannel.in`, which is not a node, because the input is a port of the channel and keeps the top-level name `in`. The source floated and the bench divided by zero.

**DAC bench timed out on the extracted front end.** With the input stage and the gain mirror extracted with resistance, each of the 64 operating points of the DAC bench started from zero, failed its 400 Newton iterations and finished only by gmin stepping. A sample took up to 13 CPU minutes, the typical run passed the bench's 20 minutes, and six of the seven crossings gave no figure. The bench now drives the six bit drivers from one code voltage and sweeps it with `.dc` from 0 to 63, so each code starts from the solution of the one before (about 3 CPU minutes a corner, transient included, with the same step and DNL at tt: 0.2515 p.e. and 0.028 LSB).

**Transient step bench close to its time-out.** On the extracted front end each 110 ns trial of the step bench took about 2 minutes, and the 18 trials at two codes took over 40 minutes in the CI run of a clean clone. Each trial now runs 60 ns with the pulse at 20 ns, and the two runs that checked the window's ends were dropped, because the halving itself shows whether the comparator both fired and stayed quiet inside the window.

**A DNL of 104 LSB at ss_cold.** The operating point of code 50 at ss_cold did not converge in 100 iterations, and ngspice's fallback returned -139 uA instead of 95 uA. The DAC bench now allows 400 iterations (itl1), and every code converges.

**`reset` undid `alter`.** After `alter vinject acmag = 0` and a `reset`, both injections were active again, and the cascode loop read a gain of -2.2. Each injection's magnitude is now a parameter that `alterparam` sets before the `reset`.

**A bound that the bench could not meet by design.** The first retrigger row asked for one pulse per event at code 12, where the threshold equals the single-cell peak and about half the events fire by design. The bench now counts missed events and extra pulses apart, and code 12 is held only to no extra pulses.

**Redirection in control lines.** `let fired = out_max > 0.5` wrote a file named `0.5`, because ngspice reads `>` as redirection. Comparisons in control lines use `gt` and `lt`.

**Peak time at an exact sample.** `meas ... when sig=peak` failed when the maximum fell on a time point. The pulse bench takes the peak time as the midpoint of the two 99.9% crossings.

**Rounding in edge counts.** The edge count of the channel bench came out as 6.7e-16 instead of 0 for a correct waveform, because it is a mean times a length. Each count is now rounded to the nearest whole number.

**A measurement that printed a figure without its input.** With the comparator probe missing, the DAC bench still printed a DNL of 0, because a failed assignment left stale values. The bench now counts the operating points it really took and prints figures only from all 64.

**Inverted output passed the edge count.** An output that idles high and pulses low has rising edges in the same windows. The channel bench now also counts an output that is already high just before a pulse as an error.

## Channel controller

**Detailed route stalled at the clock pin.** With the stock core margin of the flow, one Metal3 spacing violation between the clk pin at the die edge and the VDD ring kept the detailed router busy for about 4 minutes. A core margin of 25 um moves the pins clear, and the route finishes in 1 min 15 s with no violation.

**Co-simulation bench too slow.** With the XSPICE bridges and the d_cosim instance in the deck, ngspice cut trtol to 1, and the whole-channel run took 8 min 39 s at tt. The deck sets `xtrtol=7`, and its schedule was shortened from 6.6 to 5.1 us, which brings it to about 4 minutes with the same counts.
