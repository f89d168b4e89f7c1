# Channel controller

The channel controller is the digital part of one readout channel, and the eight-channel chip will carry one for each channel. It holds the channel's configuration (threshold code, enable and trigger mask) in a register that you write over a serial port, counts the comparator's fires for the offset-trim search, and passes the comparator output on to the chip's trigger. The RTL is `rtl/channel_ctrl.sv` (SystemVerilog), and it is synthesised from that file by the kit's stock OpenROAD flow.

The controller runs on the chip's 40 MHz reference clock, the rate at which a PET readout chip distributes its TDC reference and runs its configuration bus. Counting does not depend on this clock. Every comparator edge is caught ahead of the synchroniser by a small counter that the comparator output clocks itself, so pulses much shorter than the 25 ns clock period are counted, and so are two pulses within one period.

The channel's offset trim, trim[4:0], has no field in the configuration register yet, so the testbenches drive it at zero (the untrimmed channel). The enable bit is an output of the controller only. No analog block uses it yet, because the bias, regulator, DAC and comparator have no power-down input, so a disabled channel still draws its full current. It only stops counting and holds its hit output low.

## Ports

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

The chip shares clk, rst_n and sdi between its channels and gives each channel its own sen. Change sen and sdi on the falling edge of clk.

## Serial port

A frame is the bits shifted in while sen is high, most significant bit first. The controller keeps the last ten bits of a frame and executes them on the first rising edge of clk after sen falls. The ten bits are two command bits followed by eight data bits.

| Command | Bits 9:8 | Action |
|---|---|---|
| no operation | 00 | nothing |
| write | 01 | the data bits are written into the configuration register |
| read | 10 | the configuration register and the hit count are loaded into the 24-bit readout register |
| clear | 11 | the hit count is set to zero, and edges of the same clock cycle are kept |

To read, send a read frame, leave sen low across at least one rising edge of clk, and raise sen again for 24 clock periods with sdi low (which makes the trailing frame a no operation). sdo shows bit 23 of the readout register as soon as sen is high and moves on by one bit after each rising edge of clk, so sample it just before each rising edge.

## Registers

The configuration register is written by the write command.

| Bits | Name | Reset | Function |
|---|---|---|---|
| 7 | mask | 1 | removes the channel from the hit output (the channel is still counted) |
| 6 | enable | 0 | counts comparator edges while set, and drives the enable output |
| 5:0 | thr | 63 | threshold code, 0.25 p.e. a step from zero |

The reset state is the highest threshold (15.75 p.e.), disabled and masked, so that a channel that is enabled before it is configured cannot flood the trigger. For the offset-trim search, set enable and mask together. The channel then counts its fires without triggering the chip.

The readout register holds the word captured by the last read command.

| Bits | Content |
|---|---|
| 23:16 | configuration register, as in the table above |
| 15:0 | hit count, saturating at 65535 |

## Counting

The comparator's rising edge advances a three-bit Gray-code counter. A two-flip-flop synchroniser brings that count into the clk domain, where the difference from the previous clock cycle is added to the hit count while enable is set. Each edge changes one bit of the Gray code, so the synchroniser always reads a count that was valid at some instant, and up to seven edges in one clock period are counted exactly. The constraints hold the edge counter to edges 3.5 ns apart. An edge reaches the hit count within four clock periods, so end a measurement at least that long before the read frame ends.

A clear command and the edges of its own clock cycle are handled together, so no edge is lost or counted twice across a clear. The count saturates at 65535 instead of wrapping, and a trim search can therefore tell a full count from a small one.

## Verification

| Bench | What it runs | Figure | Row |
|---|---|---|---|
| logic | the self-checking testbench and the reset test in Icarus (`benches/logic/logic.sh`) | failures, unknown_outputs | logic_bench, logic_reset |
| flow | the stock OpenROAD flow on ihp-sg13g2 (`flow/flow.sh`) | setup_slack_ns, hold_slack_ns, route_violations | flow_setup, flow_hold, flow_route |
| cosim | the whole channel in ngspice with the controller in Icarus through d_cosim (`benches/cosim.sp`) | hit_errors | cosim_hits |

The testbench wraps the controller around a behavioural model of the analog channel (`benches/logic/channel_model.sv`). The model turns each stimulus amplitude in photoelectrons into a pulse with 3 ns and 12 ns time constants at the comparator, about 25 ns above a 0.25 p.e. threshold for a single cell, and its comparator output is high while the pulse exceeds the threshold of the current code. The testbench writes configurations through the serial port, sends pulses, reads the counter back and holds it to the number of pulses above the threshold and to its own count of the model's comparator edges. It covers the reset state, write and read-back of every bit, a threshold sweep over 13 codes and 14 amplitudes, pulses shorter than a clock period, pairs of pulses 4 to 40 ns apart (from 12 ns on, the model makes two comparator pulses), a train of eight pulses 14 ns apart, enable, mask, clear and saturation. It prints each failure and a final `failures = N`, and it also counts as a failure any phase that did not run. The reset test holds two controllers in reset, one with every input at 0 and one with every input at 1, and counts every output bit that is X or Z before the first clock edge, during reset and for six clocks after it.

The cosim bench ramps the supply of the whole channel, writes code 14 (1.5 p.e.) through the serial port, clears the count, fires pulses of 1, 2 and 4 cells, and reads the count back. It then does the same at code 20 (3 p.e.). The clock and the serial port are driven from sources with 3 ns edges through 1 kOhm, the threshold code reaches the DAC from the controller through 1 kOhm into each pin, and the comparator output is the controller's input. `hit_errors` counts the difference between each count and the pulses above its threshold (2, then 1), and a read-back configuration that differs from the one written counts as one more error. The row holds at tt only, because the RTL has no corners and the rows function and function_tt hold the channel's fire decisions at every corner.

| Figure | Value | Command |
|---|---|---|
| failures | 0 | `signoff sim signoff/readout.toml logic --out build/logic/run` |
| unknown_outputs | 0 | same run |
| setup_slack_ns | 1.4843 | `signoff sim signoff/readout.toml flow --out build/flow/run` |
| hold_slack_ns | 0.0981 | same run |
| route_violations | 0 | same run |
| hit_errors (tt, on the schematic) | 0 | `signoff sim signoff/readout.toml cosim --corner tt --samples 0 --out build/cosim/run` |

## Layout flow

`flow/flow.sh` runs OpenROAD-flow-scripts to its final report in the run folder and prints the worst setup and hold slack over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners and the violations after detailed routing. It reads them from the flow's own reports and fails if a report is missing or a line cannot be read. The settings are in `flow/config.mk` and the constraints in `flow/channel_ctrl.sdc`.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | timing repair at both corners, not at one |
| derate | 5% early and late on every cell and net | set in the SDC |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair with some margin at the fast corner |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the cells' fanout limit of 8 binds the clock tree too |
| tracks | 0.48 um in x, 0.42 um in y, Metal1 to Metal5 | the platform's own tracks miss the cells' grid |
| global routing layer adjustment | 0.3 | set together with the tracks above |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells, and the fillers are placed before detailed routing |
| CORE_MARGIN | 25 um | keeps the pins clear of the power ring's via stacks |

The SDC times the serial port and the configuration outputs with 5 ns of external delay against clk, and clocks the edge counter from comp with a 3.5 ns period. The Gray-coded count into the synchroniser, and the synchronised reset into the edge counter, keep a 3.5 ns maximum delay without clock latency and no hold check. The reset input keeps a 5 ns bound and no hold check, because its release is synchronised inside. The path from the configuration registers to the hit output is bounded to 3 ns, while comp reaches hit through its own clock network, which the timer does not time as data.
