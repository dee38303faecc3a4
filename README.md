# calmspike

calmspike is a time-to-first-spike readout channel for one photodiode, built as a hard macro on SKY130 at 1.8 V. The channel resets a 200 fF integration node to 0.9 V, lets the photocurrent discharge it, and pulls an open-drain request low when the node crosses a 0.4 V threshold. The spike time is t = C·ΔV/Iph with ΔV = 0.5 V, so 1 nA gives 100 us, 10 nA gives 10 us and 100 nA gives 1 us. A SystemVerilog sequencer, clocked at 10 MHz, wakes the channel, holds the reset for 16 clocks, raises the request on a spike and powers the channel down once the request is acknowledged.

The comparator is a constant-lag differential design. The two res_high_po resistors that sense the preamplifier's output common mode are also its differential load, so the preamplifier has a gain of 8.6 and a bandwidth of 17.1 MHz at typical on the extracted layouts (7.1 to 10.2 and 15.6 to 19.5 MHz over the corners, preamp block bench in the .ci/run of commit f901d70). The preamplifier's pole (9.3 ns at 17.1 MHz) and the output stage's 11.2 ns (output block bench, same run) give a lag of about 20 ns at typical, and the fully differential path, referenced to the threshold line, rejects supply ripple. The input pair sits in an n-well tied to the reset line, which is never below the node, so the pair's gate charge does not spread with its threshold.

Once a spike is latched while reset is low, the channel parks its photodiode by itself, so a bright pixel cannot drive the node below vss before the sequencer answers, and the second stage is held at its decided rail while the request waits. Beyond a few microamperes the node would still fall past vss within the comparator's lag, so a clamp from the reset line, gated by the preamplifier's output, holds it near vss from a few nanoseconds after the crossing.

The channel is a hard macro: the bias cell and one pixel tile, drawn in one top cell with their wiring, built as GDS and LEF by `make layout`. The pixel tile holds the integrator, preamplifier, CMFB and output stage, and is drawn so that tiles abut into a row on one shared bias. A pixel's en cuts its own tails, parks its photodiode and holds its node at the reset level whatever the shared lines do, so single pixels of a row can be powered down.

## Block diagram

```
            vreset   vthreshold                 ibias
              |          |                        |
   pd ---[sense]---+     |                   +----------+
   vpark -[park]   |     |                   | tfs_bias |--- pbias, pcas to the pixel
              [reset]    |                   +----------+
                   |     |
               vint+-----|--------+
                   |     |        |
                 MIM     |   +-----------+   outp/outn  +------------+     spike
                   |     +---| tfs_preamp|------+-------| tfs_output |---> req_n (open drain)
                  vss        +-----------+      |       +------------+
               tfs_integrator      ^ vcmfb  +----------+   |   ^ en, reset, sense
                                   +--------| tfs_cmfb |   |   |
                                            +----------+   |  tfs_sequencer (10 MHz)
                                     pcas_local <----------+
                          tfs_pixel: the four blocks above
```

| Block | File | Contents |
|---|---|---|
| tfs_bias | cells/tfs_bias.spice | Self-cascode NMOS input mirror, low-voltage cascoded PMOS bias lines, power-down clamps, wake-up kick |
| tfs_integrator | cells/tfs_integrator.spice | MIM node capacitor, reset and sense transmission gates with low-threshold PMOS halves in their own wells, stacked park switch, commutation gate that parks the photodiode on a latched spike, enable gating of reset and sense |
| tfs_preamp | cells/tfs_preamp.spice | pfet_01v8_lvt pair drawn as a common centroid in a well on the reset line, cascoded 6 uA tail, NMOS loads driven by the CMFB, node clamp gated by outp |
| tfs_cmfb | cells/tfs_cmfb.spice | res_high_po sense resistors as interleaved bars, PMOS-input error amplifier with a diode output, MIM compensation |
| tfs_output | cells/tfs_output.spice | PMOS-input differential-to-single-ended stage, common-source rail-to-rail stage with a decision hold, latch, open-drain request, the pixel's cascode cut |
| tfs_pixel | cells/tfs_pixel.spice | Wiring of the integrator, preamplifier, CMFB and output stage |
| tfs_channel | cells/tfs_channel.spice | Wiring of the bias and one pixel |
| tfs_sequencer | logic/tfs_sequencer.sv | Wake-up sequencer, with logic/tfs_sequencer_cosim.v as its d_cosim wrapper |

Every block, the pixel tile and the macro are drawn in Magic by one script each in layout/, from the kit's device generators, and every channel figure below runs on the flat extraction of the whole macro.

## The macro

![tfs_channel](doc/layout/tfs_channel.png)

`make layout` builds these views in build/layout:

| View | File |
|---|---|
| Layout | tfs_channel.mag, with the bias, the pixel tile and the blocks |
| GDS | tfs_channel.gds |
| Abstract | tfs_channel.lef, pins on their metal and the rest of the cell as obstruction on every layer |
| Behavioural model | logic/tfs_channel.sv (on logic/tfs_channel_model.sv), with vdd and vss under `USE_POWER_PINS`. The view follows the sequencer's order of the lines: it spikes only when sense is high as reset falls and stays high until the crossing. Where sense rises after reset falls, or falls and rises again during integration, the macro spikes and the view does not (runs in the datasheet's Layout section) |

The macro is 207.6 by 59.5 um (12343 um2 in the .ci/run of commit f901d70), with its lower left at the origin. The bias sits at the left, beside the bus strip of the pixel tile, whose shared lines run the width of the tile at fixed heights on metal4: vss at the bottom, the logic lines reset, sense and vpark, a vss shield, the quiet lines vthreshold, vreset, pcas and pbias, then vdd. The preamplifier's outputs cross the tile between vss shields. The integration node runs 5 um on metal3 from the integrator's node line down to the pair's input pin, and no logic line crosses the pair.

| Pin | Layer | Edge |
|---|---|---|
| vdd, vss | metal4 | right |
| ibias | metal2 | left |
| vreset, vthreshold | metal4 | right |
| pd | metal3 | top |
| vpark, reset, sense | metal4 | right |
| en, spike, req_n | metal3 | bottom |

| tfs_pixel | tfs_bias |
|---|---|
| ![tfs_pixel](doc/layout/tfs_pixel.png) | ![tfs_bias](doc/layout/tfs_bias.png) |

| tfs_integrator | tfs_preamp |
|---|---|
| ![tfs_integrator](doc/layout/tfs_integrator.png) | ![tfs_preamp](doc/layout/tfs_preamp.png) |
| tfs_cmfb | tfs_output |
| ![tfs_cmfb](doc/layout/tfs_cmfb.png) | ![tfs_output](doc/layout/tfs_output.png) |

## Ports of tfs_channel

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | input | 1 uA reference current into the pin |
| vreset | input | reset level, 0.9 V, from at most 1 kOhm |
| vthreshold | input | threshold, 0.4 V, also the preamplifier's output common mode, from at most 10 kOhm with 1 pF |
| pd | inout | photodiode cathode, anode at vss |
| vpark | input | rail for the parked photodiode |
| en | input | 1 powers the bias and the pixel; 0 also parks the photodiode and holds the node at vreset. Raise en only with reset high, and keep reset high for at least 1 us after it, because the waking comparator can set the latch (runs in the datasheet's Ports section) |
| reset | input | 1 holds the node at vreset, makes spike transparent and releases req_n |
| sense | input | 1 puts the photodiode on the node, 0 parks it |
| spike | output | decision, transparent while reset is 1, else latched from the first crossing while sense is 1, which also parks the photodiode |
| req_n | output | open-drain request, low while spike is 1, en is 1 and reset is 0 |

## Results

The figures below are from one `.ci/run` of commit f901d70 in a fresh clone, which ran `make check`: the tests, then every configuration in signoff/ side by side. Every channel figure ran on the flat extraction of the whole macro: the drawn bias, the four drawn blocks and the tile's wiring between them. signoff labels a row "on the schematic" where the bench's logic buffers (sky130_fd_sc_hd__buf_2) come from their schematic. Worst is over the typical, slow_cold (ss, 1.62 V, -20 C, passives high) and fast_hot (ff, 1.98 V, 85 C, passives low) corners. The whole .ci/run took 23 minutes on 8 cores. Every configuration gave SIGNOFF PASS but signoff/calmspike.toml, which gave SIGNOFF OPEN on exactly the rows listed under Still open. The planted faults were caught: bias_lines_swapped (the macro) and cmfb_error_drains_swapped by LVS, reset_switch_standard_pmos by error_100n (6.77% at slow_cold), start_as_level by logic_bench (17 failed checks), busy_without_reset by logic_reset (5 unknown samples) and sense_bars_half_length by the preamplifier gain in signoff/blocks.toml (3.90 to 5.63 against at least 6).

The [datasheet](doc/datasheet.md) has the electrical characteristics with their minimum, typical and maximum, the curves, the noise estimate, the sequencer's timing, the model and the macro.

| Row | Limit | Worst | Where | Range over corners |
|---|---|---|---|---|
| Whole circuit with the sequencer at 10 nA, spike time | 9 to 11 us at typical | 10.51 us | typical | |
| The same over process, supply and temperature | 7.5 to 12.5 us | 11.18 us | slow_cold | 9.79 to 11.18 us |
| Spike-time error at 100 nA against 1 nA, Iph counted with the photodiode's dark current (datasheet) | at most 5% | 3.15% | fast_hot | 2.64 to 3.15% |
| Spike-time error at 300 nA (stretch) | at most 5% | 7.27%, missed | fast_hot | 6.36 to 7.27% |
| Spike-time error at 100 pA, 85 C (stretch) | at most 10% | 1.82% | fast_hot | 1.66 to 1.82% |
| Spike-time shift under 20 mVpp 5 MHz ripple, worst phase | at most 1% | 0.136% | fast_hot | 0.075 to 0.136% |
| CMFB phase margin, balanced and fully steered | at least 50 deg | 56.0 deg | slow_cold | 56.0 to 64.7 deg |
| Enable to valid output at 20 mV overdrive, node set through vreset | at most 1 us | 0.205 us | slow_cold | 0.193 to 0.205 us |
| Power-down current at fast_hot | at most 50 nA | 0.50 nA | fast_hot | |
| Active power, reference included | at most 36 uW | 27.3 uW | typical | |
| Spike-time sigma over mean at 1 nA, 30 mismatch samples | at most 1% | 0.675% | fast_hot | 0.640 to 0.675% |
| Verilog-A model against transistors, spike time at 10 nA | at most 3% | 0.278% | fast_hot | 0.220 to 0.278% |
| Sequencer self-checking testbench, failed checks | 0 | 0 | RTL, Icarus | |
| Sequencer outputs X or Z after reset, Icarus | 0 | 0 | RTL, Icarus | |
| Sequencer routed on sky130_fd_sc_hd, routing, DRC and antenna violations | 0 | 0 | slow and fast Liberty | |
| Sequencer setup slack, 10 MHz, 5% derate | at least 0 ns | 4.39 ns | slow | |
| Sequencer hold slack, 10 MHz, 5% derate | at least 0 ns | 0.162 ns | fast | |
| Input-referred noise, from .noise, 1 kHz to 1 GHz (stretch) | reported | 266 uV rms | fast_hot | 180 to 266 uV rms |
| Drawn area: integrator, preamplifier, CMFB, output stage (stretch) | reported | 551, 1050, 1653, 1617 um2 | | |

The CMFB bench breaks its loop at vcmfb between the CMFB and the preamplifier, which the flat macro joins, so that row runs on the extracted blocks with the tile's wiring between them added as capacitors (doc/verification.md).

The macro's own rows in the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Macro, DRC (KLayout and Magic), LVS and LEF | clean | clean | signoff/tfs_channel.toml |
| Whole circuit with the sequencer on the macro, spike time | 7.5 to 12.5 us | 11.18 us | slow_cold, 9.79 to 11.18 us |
| Bias drawn, enable to valid output | at most 1 us | 0.157 us | fast_hot, signoff/tfs_bias.toml |
| Wiring on the node beyond the blocks' own | at most 5 fF | 0.84 fF | extraction |
| Largest coupling to the node from a logic line, switch drives aside | at most 0.05 fF | 0.014 fF (reset) | extraction |
| Difference between the wiring on outp and outn | at most 2 fF | 0.58 fF | extraction |
| Supply current of a pixel with en low while the bias runs | at most 50 nA | 11.4 nA | fast_hot, signoff/tfs_pixel.toml |
| Macro area against its five blocks (stretch goal) | at most 1.3 | 2.16 | 12343 against 5710 um2 |

The project's other rows in the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| No request after parking | 0 | 0 | every corner |
| Whole circuit completes its frame at 1 uA | 1 | 1 | every corner |
| Node after the spike at 1 uA, lowest level | at least 0.2 V | 0.312 V | fast_hot |
| Photodiode after the spike at 1 uA, lowest level | at least -0.25 V | -0.083 V | slow_cold |
| Whole circuit completes its frame at 10 uA | 1 | stops at slow_cold and fast_hot, pending | 1 at typical |
| Node after the spike at 10 uA, lowest level | at least -0.3 V | not measured at slow_cold and fast_hot, pending | -0.079 V at typical |
| Power-down current at fast_hot and 1.62 V | at most 50 nA | 0.47 nA | fast_hot |
| Extra supply current while a request waits | at most 2 uA | 1.01 uA | typical |

Each drawn block also has a configuration of its own, signoff/tfs_<block>.toml, that holds it alone with the rest of the channel as schematics. In the same run each passed DRC (KLayout's deck and Magic's full rules) and LVS, with its row at 2.02% (error at 100 nA, integrator), 0.063% (ripple shift, preamplifier), 58.3 deg (phase margin, CMFB), 0.176 us (wake-up, output stage) and 0.157 us (wake-up, bias), each the worst of the three corners. The block benches of signoff/blocks.toml (gain, bandwidth, offset, supply rejection, switch resistance, node leakage and capacitance, bias settling, output-stage lag and power-down currents) met their rows at every corner, with the node capacitance taken on the macro.

### Still open

These rows stand in signoff/pending and are printed by every `make check`:

| Row | Reason |
|---|---|
| sigma_budget | The 30-sample rows read 0.640 to 0.675% over the corners against the design target of 0.6%. The specification's limit of 1% is met. |
| error_300n_stretch | The stretch row at 300 nA reads 7.27% at fast_hot (limit 5%), with the macro's output wiring. It gates nothing. |
| bright10_frame, bright10_node_floor | At 10 uA the frame completes at typical, and ngspice stops at slow_cold and fast_hot as the photodiode crosses -0.1 V. doc/failures.md records the attempts and the next step. |
| macro_area_ratio | The macro is 2.16 times its blocks against the stretch target of 1.3. |

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE, Verilator, Icarus Verilog, OpenVAF, Magic, Netgen, KLayout, the OpenROAD flow scripts under `$FLOW_HOME`, GNU make, Python 3 with NumPy and pytest, and `signoff`, the sign-off command that judges the project. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that every failure is on the list in signoff/pending.

These commands do the work on a fresh machine:

```
make layout      # draws the blocks, the pixel tile and the macro into build/layout, with the macro's GDS and LEF
make channel     # builds the sequencer for d_cosim and runs the whole circuit at typical, printing t_spike_us
make logic       # the sequencer's self-checking bench and its reset test in Icarus
make flow        # the sequencer through the stock OpenROAD flow on sky130hd
make check       # what CI runs: the measurement tests, then every configuration in signoff/ side by side, then the pending list
```

While you design, run one bench at one corner with `make sim BENCH=spike CORNER=slow_cold`, or one block bench with `make unit BLOCK=preamp CORNER=fast_hot` (bias, integrator, preamp, output or node). `signoff extract signoff/tfs_preamp.toml tfs_preamp` writes one block's extracted netlist in seconds.

These records run outside CI and are committed:

| Target | Record |
|---|---|
| `make sigma` | 200 mismatch samples of the spike time at each corner, doc/sigma.md and doc/sigma_samples.csv |
| `make crossings` | block benches at the crossing corners, doc/crossings.md |
| `make model-spread` | mismatch spread of the model's offset, capacitance and reset step (build/spread, read by model-fpn) |
| `make model-sweep` | model and transistor spike times from 10 pA to 1 uA, doc/model_sweep.csv |
| `make model-fpn` | a thousand model pixels at 1 nA, doc/model_fpn.csv |
| `make plots` | the datasheet's plots in doc/plots |
| `make times` | run times of the last `make check`, doc/run_times.md |
| `make pictures` | the layout pictures in doc/layout |

`.ci/run` installs the tools that the project can install and calls `make check`.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block, with the reason for each size beside the device |
| layout/ | one Magic script per drawn cell (the blocks, the pixel tile and the macro), the drawing procedures that they share, and the GDS writer of `make pictures` |
| logic/ | the sequencer and its d_cosim wrapper, the behavioural channel and the macro's behavioural view, and in logic/tb/ the sequencer's self-checking testbench, its reset test and the view's bench |
| model/ | the channel's Verilog-A model |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow, and the per-corner slack script |
| benches/ | one ngspice deck per figure of the specification, benches/fixtures.spice with the photodiode, references, logic drivers and request row, the crossing corners and the model's spread |
| benches/unit/ | block benches, run through signoff/blocks.toml, which also characterise the model |
| benches/model/ | the spike deck that the model bench runs on the model and on the transistors |
| signoff/ | the configurations, the locked limits and the pending list |
| scripts/ | the model, logic, flow and macro wiring benches, the model sweeps, the plots, the datasheet tables, the layout pictures and the other records |
| tests/ | tests of the benches' measurements and scripts on inputs with known answers, and planted faults |
| doc/ | the datasheet, design review, design failures, verification notes, the records and the plots |
