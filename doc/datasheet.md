# calmspike datasheet

calmspike is a time-to-first-spike readout channel for one photodiode, delivered as a hard macro on SKY130 with a 1.8 V supply. The channel resets a node of about 200 fF (the photodiode included) to 0.9 V, lets the photocurrent discharge it, and pulls an open-drain request low when the node crosses 0.4 V. The spike time is t = C·ΔV/Iph with ΔV = 0.5 V, so 1 nA gives about 100 us, 10 nA 10 us and 100 nA 1 us. A SystemVerilog sequencer, clocked at 10 MHz, wakes the channel, holds the reset, raises a request on the spike and powers the channel down once the request is acknowledged.

The channel's accuracy is stated against its own result at 1 nA, so a fixed charge (switch injection, the comparator's own charge, the junctions' nonlinearity, a systematic offset) cancels. What remains is the comparator's lag, the reset switch's drop under photocurrent and the node's leakage.

Iph is the photodiode's whole current, its own reverse current included, which the benches read from a replica of the bench junction held at 0.65 V; the error benches set gmin to 1e-14, since ngspice's default puts a few picoamperes of junction shunts on the node. Counted as the light alone, the bench junction's dark current enters the 1 nA reference, and the error at 100 nA then misses 5% at fast_hot (85 C; the other 85 C crossings were not run here): the spike bench at fast_hot on the macro of commit b050a33 (`signoff sim`, one corner) read 24.8 pA of dark current and 3.15% counted with it, which is 5.68% counted as the light alone.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 1 uA reference current into the pin |
| vreset | input | reset level, 0.9 V |
| vthreshold | input | threshold, 0.4 V, also the preamplifier's output common mode |
| pd | inout | photodiode cathode, anode at vss |
| vpark | input | rail for the parked photodiode |
| en | input | 1 powers the bias and the pixel; 0 also parks the photodiode and holds the node at vreset. Raise en only with reset high, and keep reset high for at least 1 us after it, because the waking comparator can set the latch |
| reset | input | 1 holds the node at vreset, makes spike transparent and releases req_n |
| sense | input | 1 puts the photodiode on the node, 0 parks it on vpark |
| spike | output | decision, transparent while reset is 1, else latched from the first crossing while sense is 1 |
| req_n | output | open-drain request, low while spike is 1, en is 1 and reset is 0 |

In scratch decks of the macro's extraction at typical (`signoff sim` at commit b050a33, decks not kept), en raised with reset low and sense high latched a false spike and pulled req_n low, with vreset at 0.9 V and with vreset at 0.42 V; raised with reset high, it did not.

The sequencer, tfs_sequencer, is synthesised from logic/tfs_sequencer.sv.

| Port | Direction | Function |
|---|---|---|
| clk | input | 10 MHz clock |
| rst_n | input | asynchronous reset, active low |
| start | input | a rising edge starts a frame; synchronous to clk |
| stop | input | ends a frame without a spike; synchronous to clk |
| spike | input | from the channel, asynchronous, through a two-flop synchroniser |
| ack | input | acknowledge from the receiver, asynchronous, through a two-flop synchroniser |
| en, reset, sense | output | to the channel |
| req | output | request to the receiver, four-phase handshake on levels |
| busy | output | 1 from the start of a frame until the receiver releases ack |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Reference current into ibias | | 1 | | uA |
| Reset level vreset | | 0.9 | | V |
| Threshold vthreshold | | 0.4 | | V |
| Photocurrent, specified accuracy | 0.0001 | | 0.1 | uA |
| Photocurrent, frame completes | | | 3 | uA |
| Photodiode capacitance at 0.65 V | | 40 | | fF |
| Request pull-up (off the macro) | | 50 kOhm to vdd, 200 fF | | |
| Sequencer clock | | 10 | | MHz |

Each figure below was simulated with the reset level through 1 kOhm, the threshold through 10 kOhm with 1 pF, and the logic inputs from sky130_fd_sc_hd__buf_2 drivers. Your reset and threshold sources must be at least as stiff. The reset line carries the photocurrent while reset is high, and up to the photocurrent again through the node clamp for the few nanoseconds after a bright spike. In a row of channels on shared references, a pixel that trips or powers down kicks both lines, so a row needs them from a buffer of about 50 Ohm with 10 pF.

Frames complete at every corner up to 3 uA, with the node at 0.171 V and the photodiode at -0.228 V or above (channel bench with iph=3u, `signoff sim` at each corner on the committed design of commit f901d70). At 1 uA the rows bright_frame, bright_node_floor and bright_photodiode_floor hold at every corner (.ci/run of commit f901d70). At 10 uA the frame completes at typical with the node at -0.079 V, and the simulation stops at slow_cold and fast_hot, so 10 uA is not a rated condition yet.

## Operation

A frame runs through six states. You start it with a rising edge on start. A start held high begins only one frame.

```
state    idle |   wake, 16 clocks   |     integrate      |  request  |  off  | idle
start   __/‾‾\_______________________________________________________________________
en      _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________
reset   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
sense   _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________
node    0.9 V ---------------------\__ falls at Iph/C __ 0.4 V, then held
spike   _______________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________
req_n   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
req     ___________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________
ack     ____________________________________________________/‾‾‾‾‾‾‾‾‾‾‾\_______________
busy    _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________
```

| Event | Timing |
|---|---|
| en, sense and busy rise | at the first clock edge after start rises |
| reset falls (integration starts) | 16 clocks (1.6 us) after en rises |
| req_n falls | t = C·ΔV/Iph after reset falls at the node, not quantised by the clock |
| req rises | at the third clock edge after spike rises |
| en and req fall, reset rises, sense falls | at the third clock edge after ack rises |
| busy falls | at the third clock edge after ack falls |

The spike time is measured in the analog domain, from reset falling at the channel to req_n falling through vdd/2. The latch sets on the first crossing after reset, so one frame gives exactly one request even when noise dithers a slow ramp. Once the spike is latched the channel parks the photodiode on vpark by itself, so a bright pixel cannot drive the node below vss before the sequencer answers.

A stop during integrate parks the photodiode at once, which freezes the node, and keeps the channel powered for three clocks. A spike already latched in that window is still reported with a request, and otherwise the channel powers down without one. A start while busy, an ack without a request and a spike outside integrate are ignored.

## Electrical characteristics

Every channel row was simulated on the flat extraction of the whole macro, and the block rows on the extracted blocks, except the node capacitance, which is taken on the macro. A row marked model compares the Verilog-A model with the extracted transistors.

<!-- characteristics: generated by scripts/datasheet.py, do not edit -->
| Parameter | Condition | Min | Typ | Max | Unit | View |
|---|---|---|---|---|---|---|
| Spike time | 10 nA, whole circuit with the sequencer | 9.79 | 10.51 | 11.18 | us | extracted |
| Spike-time error | 100 nA against 1 nA | 2.64 | 2.8 | 3.15 | % | extracted |
| Spike-time error (stretch) | 300 nA against 1 nA | 6.36 | 6.7 | 7.27 | % | extracted |
| Spike-time error (stretch) | 100 pA against 1 nA, 85 C | 1.66 | 1.76 | 1.82 | % | extracted |
| Spike-time sigma over mean | 1 nA, 30 mismatch samples | 0.64 | 0.64 | 0.675 | % | extracted |
| Ripple shift | 10 nA, 20 mVpp 5 MHz on vdd, worst phase | 0.0752 | 0.114 | 0.136 | % | extracted |
| CMFB phase margin | balanced and fully steered | 55.96 | 59.67 | 64.65 | deg | extracted |
| Enable to valid output | 20 mV overdrive, node set through vreset | 0.193 | 0.193 | 0.205 | us | extracted |
| Active power | 10 nA, with the 1 uA reference |  | 27.33 |  | uW | extracted |
| Power-down current | 85 C, 1.98 V |  |  | 0.499 | nA | extracted |
| Power-down current | 85 C, 1.62 V |  |  | 0.469 | nA | extracted |
| Supply current while a request waits | above integrating | 0.615 | 1.01 | 1.01 | uA | extracted |
| Input-referred noise (estimate) | .noise at balance, integrated | 180.3 | 212 | 265.7 | uV rms | extracted |
| Node after a 1 uA spike, lowest | photodiode parked by the channel | 0.312 | 0.316 | 0.317 | V | extracted |
| Supply current of a pixel with en low | shared bias running | 8.48 | 9.53 | 11.38 | nA | extracted |
| Wiring on the node | beyond the blocks' own |  | 0.844 |  | fF | extracted |
| Largest logic coupling to the node | switch drives aside |  | 0.0138 |  | fF | extracted |
| Wiring difference, outp and outn | preamplifier outputs |  | 0.584 |  | fF | extracted |
| Model against transistors | spike time at 10 nA | 0.22 | 0.22 | 0.278 | % | model and extracted |
| Node capacitance | without the photodiode, 0.88 to 0.42 V | 160.1 | 169.5 | 178.8 | fF | extracted |
| Preamplifier gain | differential, low frequency | 7.07 | 8.63 | 10.21 | V/V | extracted |
| Preamplifier bandwidth | -3 dB | 15.62 | 17.13 | 19.51 | MHz | extracted |
| Reset switch resistance | passing 0.9 V | 2.84 | 4.13 | 6.55 | kOhm | extracted |
| Node leakage | 0.4 to 0.9 V, largest | 0.0038 | 0.0219 | 2.12 | pA | extracted |
| Bias settling | within 2%, 1 pF on each line | 0.226 | 0.231 | 0.245 | us | extracted |

Every figure is from the .ci/run of commit f901d70, at the corners typical, slow_cold and fast_hot. A row with a single value was run at one corner only, typical under Typ and fast_hot under Max.
<!-- end of characteristics -->

## Curves

scripts/plots.py (`make plots`) draws these plots. Its ripple, CMFB and wake-up runs were made at commit 3731a30 on the extracted blocks, whose benches have not changed since, and the model records and the 200-sample run at commit f358c39.

The spike time follows C·ΔV/Iph over five decades. Its error against 1 nA grows above 100 nA, where the comparator's lag and the reset switch's drop under photocurrent, together 20 to 50 ns over the corners at 100 nA, become a visible part of the spike time, and turns slightly negative at 100 pA and below, where the node's leakage and the photodiode's reverse current are a larger part of the photocurrent. The lines are the model at each corner and the circles are the extracted transistors (doc/model_sweep.csv).

![Spike time and error against photocurrent](plots/spike_time.png)

The fixed-pattern spread at 1 nA comes mostly from the preamplifier's offset. The model's thousand pixels take their offset, node capacitance and reset step from the mismatch sigma of the block benches (doc/model_fpn.csv), and the transistors are the 200 samples of make sigma on the schematic (doc/sigma_samples.csv). The model gives a sigma over mean of 0.53% against 0.60% for the transistors, because it leaves out the output stage's offset and the other small terms.

![Fixed-pattern spread at 1 nA](plots/spike_spread.png)

The spike time at 10 nA moves by about 0.1% at most under a 20 mVpp, 5 MHz square ripple on vdd, at any phase of the ripple. The bench resolves the shift to about 1 ns of spike time (0.01%).

![Ripple shift against phase](plots/ripple_shift.png)

The CMFB loop, broken by double injection at its drive, keeps more than 50 degrees of phase margin with the preamplifier balanced and with its pair fully steered.

![CMFB loop gain](plots/cmfb_loop.png)

In the wake-up bench, which sets the node through vreset and so moves the input pair's well with it, spike is valid within 0.2 us of en rising. With the well on 0.9 V, as in a frame, a release of reset 0.2 us after en onto a node 20 mV above the threshold latches a false spike at typical, so hold reset for at least 1 us (the sequencer holds it for 1.6 us). In a scratch deck of the macro's extraction at typical (`signoff sim` at commit b050a33, deck not kept), with the node set through sense from a source on pd, releases up to 0.23 us after en latched a false spike and releases from 0.25 us on decided correctly; the other corners were not run in that deck.

![Wake-up](plots/wakeup.png)

## Noise

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the channel's noise is an estimate. The noise bench runs .noise on the comparator at balance and integrates the noise referred to the node from 1 kHz to 1 GHz. If that noise is taken as a random shift of the trip level in each frame, the spike-time jitter is σt = vn·C/Iph, the same fraction vn/ΔV of the spike time at every current. The reset switch also leaves kT/C noise on the node when it opens, which .noise does not see, and the table adds it.

<!-- noise: generated by scripts/datasheet.py, do not edit -->
At typical the .noise figure is 212 uV rms (180 to 266 over the corners), and with the node at 210 fF (170 fF of channel and 40 fF of photodiode) the reset switch leaves 141 uV rms of kT/C noise at 27 C.

| Photocurrent | Spike time | Jitter, comparator | Jitter, with kT/C | Of the spike time |
|---|---|---|---|---|
| 1 nA | 105 us | 44.4 ns | 53.3 ns | 0.051% |
| 10 nA | 10.5 us | 4.44 ns | 5.33 ns | 0.051% |
| 100 nA | 1.05 us | 0.444 ns | 0.533 ns | 0.051% |

The noise figures are from the .ci/run of commit f901d70, at typical.
<!-- end of noise -->

The estimate is pessimistic for slow ramps, since the comparator's noise bandwidth is far wider than the rate at which a slow ramp passes the threshold. It leaves out the photocurrent's own shot noise, which is the light's and not the channel's.

## Sequencer

The sequencer was taken through the stock OpenROAD flow on sky130_fd_sc_hd by flow/config.mk, with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, a 100 ns clock and a 5% derate in flow/constraint.sdc. In the .ci/run of commit ad611b5 it had 129 cells on a 60 x 60 um die. Its self-checking testbench (logic/tb/) runs it in Icarus around a behavioural channel through a normal frame, a stop in integrate and in the three-clock window, early and late acknowledges, a spike outside integrate, a start while busy, a start held high and a reset in mid-frame.

<!-- sequencer: generated by scripts/datasheet.py, do not edit -->
| Figure | Value | Unit |
|---|---|---|
| Self-checking testbench, failed checks | 0 |  |
| Outputs unknown after reset in Icarus | 0 |  |
| Routing, DRC and antenna violations | 0 |  |
| Setup slack, worse of slow and fast Liberty, 5% derate | 4.39 | ns |
| Hold slack, worse of slow and fast Liberty, 5% derate | 0.162 | ns |

From the .ci/run of commit f901d70.
<!-- end of sequencer -->

start and stop are sampled directly and must be synchronous to clk. spike and ack pass two-flop synchronisers, and the constraints bound them only up to the first stage.

## Behavioural model

model/tfs_channel.va is a continuous-time Verilog-A model of tfs_channel with the same ports. It compiles with OpenVAF and uses no event functions. The node integrates the current through pd into its capacitance, starting from the reset level plus the step that the reset switch leaves. The preamplifier is a gain with one pole, a swing limit, an offset and a supply term, and the decision is a smooth high-gain stage followed by the output stage's lag. The latch and the request follow the transistors' rules: transparent in reset, set by a decision while sensing, held until reset or power-down, and parking the photodiode once set.

Its parameters come from the block benches, run at the same corner as the transistors.

| Parameter | Bench | Figure |
|---|---|---|
| c_node | benches/unit/tfs_node.sp, the channel with its preamplifier biased and an ideal photocurrent | capacitance from 0.88 to 0.42 V, the photodiode excluded |
| reset_step | the same | the node's step as reset falls, from the ramp extrapolated back to the release |
| swing | the same | the preamplifier's differential output in reset |
| gain, bandwidth, offset, supply_rejection | benches/unit/tfs_preamp.sp | low-frequency gain, -3 dB frequency, offset referred to the node, 5 MHz supply ripple referred to the node |
| r_reset, r_sense, leakage | benches/unit/tfs_integrator.sp | switch resistances passing 0.9 V, node leakage averaged over 0.4 and 0.9 V |
| delay | benches/unit/tfs_output.sp | lag from the differential crossing to req_n at 5 mV/ns |
| supply_current | the bias, preamplifier and output benches | active supply current |

The model bench (scripts/model_bench.py, run by signoff at each corner) runs these block benches on the netlists that signoff supplies, writes the model card, and runs the model and the transistors at 10 nA in the same deck. To use the model in your own deck, compile it with `openvaf model/tfs_channel.va`, load it with `osdi tfs_channel.osdi` in .spiceinit, and take the model card and the wrapper subcircuit from channel_model.spice in the bench's run folder.

## Layout

The macro, tfs_channel, is 207.6 by 59.5 um (12343 um2 in the .ci/run of commit f901d70) with its lower left at the origin. `make layout` draws it from layout/tfs_channel.tcl and writes build/layout/tfs_channel.gds and tfs_channel.lef, whose pins sit on their metal at the edges and whose whole cell is an obstruction on every layer, so nothing can be routed over the node. logic/tfs_channel.sv is its behavioural view for a chip's digital flow, with vdd and vss under `USE_POWER_PINS`. The view follows the sequencer's order of the lines: it spikes only when sense is high as reset falls and stays high until the crossing. Where sense rises after reset falls, or falls and rises again during integration, the macro spikes and the view does not (scratch decks of the macro's extraction at typical with 100 nA, `signoff sim` at commit b050a33, decks not kept: with sense raised 0.8 us after reset fell, the macro requested 1.24 us after reset fell, and with sense dropped 0.5 us into integration and raised 0.8 us later, at 1.39 us).

| Pin | Layer | Edge |
|---|---|---|
| vdd, vss | metal4 | right |
| ibias | metal2 | left |
| vreset, vthreshold | metal4 | right |
| pd | metal3 | top |
| vpark, reset, sense | metal4 | right |
| en, spike, req_n | metal3 | bottom |

The macro holds the bias at its left and one pixel tile. The tile places the integrator, preamplifier, CMFB and output stage over a strip of shared lines that run its width on metal4 at fixed heights, so tiles abut into a row: vss, the logic lines reset, sense and vpark, a vss shield, the quiet lines vthreshold, vreset, pcas and pbias, and vdd. Its per-pixel signals leave at the top (pd) and bottom (en, spike, req_n) edges. The preamplifier's pair is a common centroid with dummies, and the CMFB's sense resistors are interleaved bars. Each block, the tile and the macro passed DRC and LVS in their own configurations in the .ci/run of commit f901d70, which also gave the areas below.

| Cell | Area (um2) |
|---|---|
| tfs_channel | 12343 |
| tfs_bias | 839 |
| tfs_integrator | 551 |
| tfs_preamp | 1050 |
| tfs_cmfb | 1653 |
| tfs_output | 1617 |

The macro is 2.16 times the sum of its five blocks, against a target of 1.3: the pixel tile's strip of shared lines takes 17 um of its height, and the bias, shorter than the tile, leaves room above it.

![tfs_channel](layout/tfs_channel.png)

| tfs_pixel | tfs_bias |
|---|---|
| ![tfs_pixel](layout/tfs_pixel.png) | ![tfs_bias](layout/tfs_bias.png) |

| tfs_integrator | tfs_preamp |
|---|---|
| ![tfs_integrator](layout/tfs_integrator.png) | ![tfs_preamp](layout/tfs_preamp.png) |
| tfs_cmfb | tfs_output |
| ![tfs_cmfb](layout/tfs_cmfb.png) | ![tfs_output](layout/tfs_output.png) |
