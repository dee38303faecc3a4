# Verification notes

These notes cover what CI does not show by itself: the spike-time sigma budget, how the model, the sequencer and the macro are checked, the records that run outside CI, and how the long benches were shortened.

## Spike-time sigma

The untrimmed sigma at 1 nA is set by the comparator's trip level and by the charge that the node must lose before it trips. The match bench was run during design with two extra measures on each sample, the node level at the trip and the ramp slope between 20 and 60 us, which separate the two. The budget below is from 30 samples at fast_hot on the schematic of the final sizes. The input pair's share is estimated from single-device runs of pfet_01v8_lvt (60 devices a size at tt_mm and ff_mm), and the rest of the trip-level spread is what remains of the measured total.

| Contributor | Spread | Spike time |
|---|---|---|
| Input pair threshold, two W=10 L=2 halves a side | about 2.1 mV | 0.43% |
| Loads, output stage and CMFB, referred to the node | about 2.2 mV | 0.45% |
| Gate charge of the input pair, seen as a slope spread | 0.16% | 0.16% |
| Total measured, trip level 3.0 mV | | 0.665% |

`make sigma` runs the match bench over 200 fixed-seed samples of the schematic at each corner and writes doc/sigma.md and doc/sigma_samples.csv. The record of commit f358c39 gave 0.599% at typical, 0.586% at slow_cold and 0.613% at fast_hot. The specification's limit is 1%, and the design target of 0.6% is missed by 0.013% at fast_hot, so it is listed in signoff/pending. The loads are the next place to gain, but larger loads move the CMFB's vcmfb pole, which its compensation was drawn for.

## Behavioural model

The model bench runs at each corner in CI. It compiles model/tfs_channel.va with OpenVAF, runs the bias, integrator, preamplifier, output and node block benches on the netlists that signoff supplies for that corner, writes the model card, and then runs benches/model/spike.sp twice at 10 nA, once on the extracted channel and once on the model, with the same photodiode, references and drivers. The node bench measures the capacitance on the channel with the preamplifier biased and an ideal current in place of the photodiode, so the model's pd adds the photodiode's junction once. spike_error_pct is the magnitude of the difference of the two spike times.

At 100 nA the model's spike time is 4 to 8 ns shorter than the transistors' over the corners (make model-sweep of commit f358c39, doc/model_sweep.csv), so its error against 1 nA reads 0.5 to 1.0 points lower. Its output-stage lag is the block bench's figure on a 5 mV/ns ramp, while in the channel the preamplifier's output ramps more slowly. At 10 nA the difference is below 0.1% of the spike time, and at 1 nA and 100 pA the two agree within 0.35% (0.33% at 100 pA, typical).

The planted circuit fault sense_bars_half_length (signoff/blocks.toml) draws and netlists the CMFB's sense bars at half length. The preamplifier block bench then gave a gain of 4.7 at typical in place of 8.6 (a `signoff sim` on a patched copy during design, and 3.90 to 5.63 over the corners in the .ci/run of commit ad611b5), which fails the project's preamp_gain row (at least 6), and the model would take that gain and a pole near 34 MHz.

## Sequencer

The logic bench runs the sequencer in Icarus twice. The self-checking testbench drives start, stop and ack 30 ns after a clock edge, as an asynchronous source would, around a behavioural channel whose spike follows C·ΔV/Iph after reset falls while sense is 1. It checks the exact clock of every output edge, the outputs in every state, and the number of frames and requests, and prints the failed checks. The reset test holds rst_n low with start high, samples the outputs before the first clock edge and after four edges in reset, releases it, and counts outputs that are X or Z. Two planted faults are caught: start taken as a level (start_held and reset_in_frame fail) and busy left out of the reset branch (five unknown samples).

The flow bench runs the stock flow with CORNERS = slow fast, then reads the final database again with both Liberty corners and their parasitics (flow/corner_slacks.tcl), because the flow's own reports give only the worse of the two. It fails when the two disagree by more than 20 ps, when a report or figure is missing, or when check_setup finds an unconstrained path.

## Macro

signoff/calmspike.toml lists tfs_channel with its layout, so every deck that instantiates the channel runs on the flat extraction of the whole macro, its wiring included. It lists the leaf blocks with their layouts too: they give the area rows, the model's block benches and the CMFB bench. signoff/tfs_channel.toml checks the macro's DRC (KLayout's deck and Magic's full rules), LVS and LEF, and runs the whole circuit's spike time on it at three corners. Its planted slip, bias_lines_swapped, crosses pbias and pcas where the bias meets the pixel tile, and LVS catches it. signoff/tfs_pixel.toml checks the tile alone and runs the pixel-off bench on the drawn tile and bias.

The CMFB bench breaks the loop at vcmfb between the CMFB and the preamplifier, which the flat macro joins, so it runs on the extracted blocks and adds the tile's wiring between them as three capacitors: the macro's extracted wiring on outp, outn and vcmfb less the blocks' own.

The macro bench (scripts/macro_bench.py) reads the capacitors of the extracted macro and of the integrator and preamplifier in the same netlist. The node's wiring is the macro's total on the node less the integrator's node line and the preamplifier's input in their own extractions. The logic coupling is the largest capacitor from the node to a logic net: the macro's logic ports and every net of the output stage, of the integrator's logic and of the bias's enable and kick, leaving out the integrator's own switch drives (reset_b, reset_on, sense_b, sense_on and park_on), which move only at reset and commutation. The output asymmetry is the difference of the totals on outp and outn. Its tests use small netlists with known answers, both orders of the two outputs and of two logic lines, and a missing cell, net or value.

The behavioural view logic/tfs_channel.sv is run by tests/test_channel_view.py in Icarus, with and without USE_POWER_PINS, for one frame at 10 nA, a power-down and a parked photodiode. With vdd unpowered every one of its five checks fails.

## Records outside CI

| Command | Writes | What it runs |
|---|---|---|
| `make sigma` | doc/sigma.md, doc/sigma_samples.csv | match bench, 200 samples, three corners, schematic |
| `make model-spread` | build/spread | preamplifier and node block benches, 100 and 30 mismatch samples at typical, extracted |
| `make model-sweep` | doc/model_sweep.csv | model bench at three corners, then the spike deck on the model from 10 pA to 1 uA and on the extracted channel at 100 pA, 1 nA, 10 nA, 100 nA and 300 nA |
| `make model-fpn` | doc/model_fpn.csv | a thousand model pixels at 1 nA, with offset, capacitance and reset step drawn from the spread's sigmas, seed 1 |
| `make plots` | doc/plots | ripple, CMFB and wake-up benches at typical and the worst corner, and the model records |
| `make crossings` | doc/crossings.md | the four block benches of signoff/blocks.toml at five crossing corners (benches/crossings.toml), drawn blocks extracted |
| `make times` | doc/run_times.md | reads the run folders of the last `make check` |

The crossing corners are ss at 1.62 V and 85 C, ff at 1.62 V and 85 C, ff at 1.98 V and -20 C, ss at 1.62 V and -20 C with the passives low, and ff at 1.98 V and 85 C with the passives high.

## Bench run times

The spike and dark benches simulate one channel, once for each photocurrent, where they first simulated two or three channels together for the whole of the longest transient. In a `signoff sim` of the spike bench at fast_hot on the same netlist during design, the run went from about 230 s to 52 s, and the errors moved from 2.361% to 2.368% at 100 nA and from 4.735% to 4.736% at 300 nA. The 1 nA transient keeps its 10 ns step. A run at typical with 50 ns moved the 1 nA spike time by 0.03% (93.815 against 93.846 us) and saved 16 s of 82 s, which is not worth the loss. The ripple bench's transients end at 14 us rather than 16 us, 1 us after the latest spike at slow_cold.

doc/run_times.md is taken from the .ci/run of commit f901d70, which ran the nine configurations side by side on an idle 8-core machine and took 23 minutes in all. make check gives the channel's configuration four cores, the preamplifier's three for its three ripple runs, the integrator's two and each other one. The model, logic, flow and macro benches are commands, not ngspice decks, and do not appear in that table. The model bench took about 90 s a corner in `signoff sim` runs at each corner during design, and the flow bench about 3 minutes with an empty HOME (make flow).
