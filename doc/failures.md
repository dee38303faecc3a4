# Design failures

Each entry names what failed, the run that showed it, its cause and its fix.

## Standard-threshold input pair has no headroom at slow_cold

The plan put the preamplifier's input pair on pfet_01v8, for its lower mismatch. A DC sweep of single devices at ss, -20 C (drain at 0.8 V, source tied to bulk, 3 uA) needed a source-gate voltage of 1.06 V for W=20 L=0.5 and 1.16 V for W=10 L=1. With both gates near the 0.4 V threshold, the common source then sits at about 1.5 V, which leaves about 0.1 V for a cascoded tail on a 1.62 V supply. The tail falls out of saturation and the preamplifier loses its gain. The same sweep gave 0.70 V for pfet_01v8_lvt, so the pair, and the output stage's pair that also sits at 0.4 V, are pfet_01v8_lvt. Its larger mismatch constant (1.96 mV for one W=5 L=4 device against 2.09 mV for a pfet_01v8 of half that area, 40 draws at tt_mm) is paid for with gate area, sized against the spike-time sigma row.

## One wide current source does not scale from the unit

The bias lines were first specified so that a block needing k uA would use one PMOS source of k times the unit width. A DC run at typical gave 1.54, 2.63 and 3.84 uA for W=4, 8 and 12 at L=2 against 1 uA for the W=2 unit, because the kit's models change bin and narrow-width behaviour with W. Multi-finger devices stopped on a fatal model check instead. Every tail is now built from k separate unit stacks (W=2 L=2 under W=2 L=0.5), and the bias cell's own replica is widened to 3.6 um so that the unit carries 1.01 to 1.05 uA at the three corners.

## Bias lines too slow to wake

With two 1 uA branches, pbias could not settle within 2% in 0.35 us behind 1 pF of gate load (the tfs_bias block bench, swept over loads). The branches were split 1.5 uA for pbias and 0.5 uA for pcas, and each line got a wake-up kick, a pull-down from en rising that a replica of the line ends and latches off until the next power-down. The block bench then settled in 0.16 to 0.19 us at the three corners.

## Miller compensation of the CMFB hid a right-half-plane pole

A Miller capacitor around a high-impedance error amplifier output left a local positive loop inside the probe point, and the double-injection loop gain showed a right-half-plane pole with no meaningful margin (the CMFB loop-gain bench, during design). The error amplifier now ends in a diode-connected NMOS that mirrors into the loads, with a 290 fF MIM capacitor on the sense midpoint for the dominant pole and another from vcmfb to the midpoint for a zero on the vcmfb pole. The cmfb bench, with the output stage as load, gave 64.0 to 72.2 degrees over the three corners in the signoff run of commit b0a24ef.

## CMFB error pair and output-stage pair out of headroom at fast_hot

With their n-wells on their common sources, the CMFB error pair left only about 0.1 V above vcmfb, and the output stage's pfet_01v8_lvt pair, at 0.24 V of source-gate voltage, dropped out of saturation with an offset of about -60 mV (block benches at ff, 1.98 V, 85 C). Both wells now sit at vdd, where the body effect lifts the common source most at the high supply, and slow_cold keeps its headroom.

## Low-threshold decision inverter leaked in power-down

The pfet_01v8_lvt pull-up that moves the decision inverter's trip point to about 1 V leaked 68 nA at fast_hot with en low (tfs_output block bench). A pfet_01v8_hvt header gated by the inverted en now cuts it, and the cell draws 2.6 nA in power-down there.

## Latch glitch when reset falls while parked

With spike set, reset falling while sense was 0 could briefly clear the latch, because the hold path briefly saw neither reset nor sense. A decision device in the hold path keeps spike at its rail. A separate run of the output stage showed this at the three corners. The tfs_output block bench does not keep that case.

## Small high-threshold switch fails the model check

pfet_01v8_hvt at W=0.42 L=0.5 stopped ngspice on a fatal BSIM parameter check at slow_cold. Every lone high-threshold switch is at least 1 um wide.

## Bench failures

The dark bench first stopped with a time step too small at 230 us at 85 C. The 1 nA channel had fired at about 100 us and its photocurrent then drove the node and the photodiode below vss. Every bright channel in the spike and dark benches is now reset and parked soon after its spike, as the sequencer would do.

The spike bench first ran with a 10 ns maximum step. A run of the 100 nA and 300 nA channels at 0.2 ns moved their request by 1.6 and 4.6 ns, which is 0.16% and 1.4% of their spike times. The bright channels now run at 0.25 ns in a transient of their own.

The first planted circuit fault tied the reset switch's n-well to the node. At fast_hot the 1 nA channel then never fired, so the spike bench's run failed instead of giving a figure over the limit, which is no catch. The planted fault is now the slip of DR1, a standard-threshold reset PMOS with its well on vdd, which gave an error of 11.1% at 100 nA at slow_cold in a run of the spike bench.

## A bright pixel drove the node below vss

With the photodiode on the node until the sequencer parked it after the acknowledge, a channel at 300 nA or 1 uA drove the node to -0.1 V, where the sense switch's n-well and the node's junctions conduct into the substrate, and ngspice stopped with a time step too small (the review of the first cut, channel bench with its sequencer at typical). The integrator now parks the photodiode itself as soon as spike is latched while reset is 0. In `signoff sim` runs of the channel bench at 1 uA during design, the node then stopped at 0.37 to 0.39 V and the photodiode at -0.08 V at typical, slow_cold and fast_hot, and every frame completed.

## Park switch opened before the sense switch closed

The first version of that commutation gate drove the park switch and the sense switch's PMOS half from the same NAND output, and the sense NMOS one inverter later. When sense rose, the park gates' channel charge had nowhere to go but pd, which fell to -0.17 V while its middle node fell to -0.59 V, and 7 of 30 mismatch runs of the match bench at fast_hot stopped with a time step too small at 0.2 us. The park switch is now driven one stage after the sense switch, so the photodiode reaches the node before its park path opens, and the same 30 runs completed.

## Spike-time sigma at fast_hot

The first cut's sigma over mean at 1 nA was 1.02% at fast_hot (30 samples). A mismatch run that also recorded the trip level and the ramp slope of each sample split it into 0.87% from the trip level (4.2 mV) and 0.65% from the slope, which is a spread in the node's charge. With an ideal buffer between the node and the preamplifier, the slope spread fell to 0.04%, so it came from the input pair's gate. Its n-well sat on the common source, below the node at the top of the ramp at fast_hot, where the gate went into accumulation and its threshold spread became a charge spread. A larger pair with the well on the common source made it worse (1.18% over the 26 of 30 samples that completed, with W=24 L=2.5 and an 8 uA tail). The well on the tail node removed the slope spread, but coupled the supply and gave a ripple shift of 1.13% at typical. The pair's well now sits on the reset line, at 0.9 V and never below the node, and the pair is W=20 L=2, which halves its threshold spread per device. The same 30-sample run then gave 0.665% at fast_hot, and the ripple shift fell to 0.040% at typical. The integration capacitor shrank from 7 x 7 um to 4.8 x 4.8 um to keep the node near 200 fF. The output stage's mirror and gain devices went from W=1 L=0.5 to W=2 L=1. A longer output-stage pair (L=1) added 0.5% of lag error at 300 nA (fast_hot) and gave no measurable gain in sigma, so it stayed at L=0.5.

## Decision stage resting mid-rail after the spike

Once the channel parks its photodiode, the node stops just past the threshold, where the output stage could rest at its decision point and its decision inverter draw tens of microamperes until the acknowledge. In the hold bench at typical the sense switch's turn-off moved the node 22 mV back above the threshold, which happened to put the stage back at a rail, but that depends on the corner. A device driven by the request now pulls the second stage's output to the decided rail. The cost is the stage's 1 uA load while a request waits (hold bench, typical: 1.01 uA).

## Layout parasitics halved the preamplifier's bandwidth

With the four blocks first drawn, the preamplifier block bench gave 14.4 MHz at typical and 13.2 MHz at slow_cold on the extracted layouts, against 28.2 MHz on the schematic, and the spike-time error at 300 nA rose to 6.7% at fast_hot (make check of commit 14e8f4d). Two layouts shared the cause. In the CMFB, the links of the two interleaved resistor chains ran side by side at both ends of the bars and coupled the chains by 12.3 fF in all, and with only the CMFB extracted the preamplifier's bandwidth at slow_cold fell from 25.2 to 17.7 MHz. In the preamplifier, the common-source track ran beside the outp track for 25 um and the pair's drain stripes faced common-source stripes, which left 11 to 12 fF of wiring on each output. The resistor bar ends are now bare but for one contact where a chain is linked, one chain's links run 3 um out past the guard ring, and the chains run in opposite directions, so that the coupling is 6.6 fF. In the preamplifier, the outp drains face each other, the output tracks lie 2 um from their neighbours and end at their last device, which leaves 6.7 fF on outp and 8.0 fF on outn. The extracted bandwidth is then 18.0 MHz at typical and 16.4 MHz at slow_cold. The rest is mostly the resistor heads and the pair's own drain stripes.

## Spike-time error at 300 nA above its stretch limit

The stretch row at 300 nA (at most 5%) was met on the first cut's schematic at 3.98% (fast_hot). Three attempts are recorded here, each at fast_hot, the worst corner.

| Attempt | Run | Error at 300 nA |
|---|---|---|
| Larger input pair, output-stage pair at L=1 | `signoff sim` of the spike bench during design, schematic | 5.26% |
| Output-stage pair back at L=0.5 | the same, schematic | 4.73% |
| The four blocks drawn | make check of commit 14e8f4d, extracted | 6.73% |
| Output wiring of the preamplifier and coupling of the CMFB's chains cut | make check of commit 3d7b543, extracted | 6.15% |

The error at 300 nA is mostly the comparator's lag on a ramp of 1.5 mV/ns, and the lag follows the preamplifier's output pole, which the layout moved from 25 to 16 MHz at slow_cold. What is left on the outputs is the resistor heads of the CMFB and the pair's own drain stripes. Redrawing the pair's dummies and spacing the resistor bars wider would each gain about 1 MHz in trial extractions during design, and more preamplifier current would gain more, with 8.7 uW left below the active-power limit. The row gates nothing and stays listed in signoff/pending with its best figure. Once the benches stopped adding junction shunts to the node (below), the same design read 5.91% in the .ci/run of commit ad611b5, with no change to the circuit.

## Drawn sense resistors read 3.7% high

Each 236 um sense resistor is drawn as ten bars of 23.6 um, and the nine extra contact pairs add 8.6 kOhm to it. Shortening the bars to keep the resistance failed LVS, which compares the summed length. The schematic now holds each resistor as ten bars in series, as drawn, so the schematic and the layout give the same preamplifier gain.

## Split preamplifier loads carry less current

The preamplifier's loads are drawn as two W=1 L=4 halves a side for their common centroid. At the same gate voltage two W=1 devices carry about 15% less than one W=2 device, so the CMFB raises vcmfb, and the output common mode sat at 0.417 V rather than 0.40 V in a run of the preamplifier block bench at typical during design. This is left as it is. The output stage takes its inputs at that level, and the wake-up and spike-time rows hold at every corner with it.

## Bench failures in this round

The integrator block bench kept its 10 nA ramp running to 12 us, where the node neared vss and ngspice stopped with a time step too small at fast_hot (signoff run of signoff/blocks.toml). Every figure of that bench is measured before 6 us, so the transient now ends at 8 us.

The hold bench voided its figure when the request came after 10 us, and with the extracted node at typical it came at 10.06 us. The window for the request is now 4 to 12 us.

## Planted faults that were not caught

A minimum-length low-threshold NMOS in the bias cell's enable inverter moved the power-down current at fast_hot from 2.72 to 2.84 nA against a 50 nA limit, and disabling both wake-up kicks of the bias lines gave wake-up times of 0.20 to 0.27 us against a 1 us limit (wakeup bench, three corners). Neither slip moves a row, so neither is a planted fault.

## Junction shunts added 5 pA to the node

The channel model first disagreed with the transistors by 0.5% at 1 nA and 2.6% at 100 pA at typical, though it agreed to 0.09% at 10 nA (make model-sweep during design). A 400 us run of the extracted channel at typical with no light (a scratch deck on the model bench's typical netlist) let the node droop by the equivalent of 5.4 pA, of which the photodiode's own reverse current was 0.73 pA. With `.options gmin=1e-15` the droop fell to 0.77 pA. ngspice's default 1 pS shunt across every junction had put about 4.6 pA on the node at 0.9 V, and the integrator block bench, which already set gmin to 1e-15, did not see it. The spike, dark and match benches, the node capacitance bench and the model's spike deck were given gmin = 1e-15, and a `signoff sim` at fast_hot then gave 2.75% at 100 nA (was 2.97%), 5.91% at 300 nA (was 6.15%) and 1.44% at 100 pA and 85 C (was 2.96%). In the make check of commit 5139ba9 the operating point of the spike, match and node benches at slow_cold then converged only through ngspice's transient fallback (16 of 30 match samples). Those benches set every latch in the wake-up state before they measure, so no figure was wrong, but the benches now use gmin = 1e-14, which leaves about 0.5 pA on the node. `signoff sim` of the spike bench and of four match samples at slow_cold then found a true operating point.

## The bias drawn in one row settled late

The first layout of the bias put every device in one tier, 63.6 um long. Its bias_arrived node then ran 30 um beside pcas, with 3.8 fF of coupling and 11 fF in all, so the falling pcas pulled it below vss at wake-up and the kick stopped late: bias_settling rose from 0.193 to 0.297 us at typical (blocks.toml bias bench during design, limit 0.35 us). The bias is now drawn in two tiers about a shared vdd rail, and each sense drain climbs straight to its kick gates, so no bias line runs beside an arrived node. Each arrived node then carries about 4.8 fF and the figure is 0.231 us. Settling stays steep in that capacitance: on the schematic at slow_cold it reads 0.084 us with no wire, 0.160 us with the old 2 fF estimates and 0.234 us with 5 fF.

## A pixel with en low still drew its tails

With the bias running and a pixel's en low, the pixel drew 12.2 uA at typical and its parked photodiode and node went to -0.50 V (pixel_off bench on the cells of commit 7b41b99), because its tails were unit sources on the shared pbias and pcas, and its integrator followed the shared reset and sense. The output stage now passes pcas to the pixel's own cascode line through a transmission gate and ties that line to vdd while en is low, and the integrator's en holds the node on vreset and parks the photodiode. Three slips were met on the way. A pixel powered down while the row's reset was low drew 56 nA at fast_hot through the request gate's W=3 L=0.15 pull-up, then the only off device between vdd and vss; it is now a high-threshold device. The reset chain first sat at the right end of the integrator's logic and drove the switch through a weak NAND, which slowed the NMOS half's gate edge from 0.05 to 0.6 ns and raised the reset step from 13.2 to 20.3 mV at typical; the chain now sits beside the switches with a W=1 stack (15.2 mV). The output stage's first layout ran en beside second, which added 2.5 fF there and about 0.45 ns of lag; en and en_n now reach the free right end of the channel under the analog row (+0.19 ns).

## Bright light drove the node below vss

At 10 uA the node falls about 1 V past the threshold in the comparator's 20 ns of lag, before the latched spike parks the photodiode. With the channel bench at iph=10u, the frame at fast_hot ended with the node at -0.41 V, and ngspice stopped with a time step too small at the other corners (signoff sim of the channel bench on commit 7b41b99). An NMOS clamp in the preamplifier, from the reset level to the node with its gate on outp, now holds the node near vss: outp lies below the node over the whole ramp and rises as the node falls past the threshold, so the clamp conducts only within the preamplifier's pole of the crossing. A standard-threshold clamp needed 0.6 to 0.7 V of gate drive for a few microamperes, more than outp gives at slow_cold, and a low-threshold one at L=0.15 leaked 48 pA at the crossing at ff and 85 C, so it is low-threshold at L=0.35, which leaks about 5 pA there. Its first route ran the node on metal3 beside the threshold gate and coupled them by 0.47 fF; the line now runs over the node's own gate.

The clamp does not end the trouble. ngspice can stop as the photodiode crosses -0.1 V, where the bench photodiode's junction model has a step in its charge, and at 10 uA the photodiode gets there before the latch: the clamp holds the node at -0.05 to -0.09 V, and the sense switch's NMOS half drops another 40 to 50 mV. Once parked, the photodiode then carries 10 uA through the stacked L=4 park switch, about 60 kOhm, and sits near -0.5 V. On the blocks alone the frame completed at typical and fast_hot and stopped at slow_cold (signoff sim of the channel bench during design), and on the macro the corners that stop change from one layout to the next.

A guarded park switch was tried: two short NMOS devices in series, whose middle node a small PMOS holds at vdd while the photodiode integrates, so the device on the photodiode sees its gate 0.4 V or more below both its terminals and leaks only its junction. It passed 10 uA with 28 to 38 mV across it, cut the node leakage at fast_hot from 2.12 to 1.64 pA, the error at 100 pA and 85 C from 1.82% to 1.49% and at 100 nA from 3.13% to 2.81%, and kept the photodiode at -0.005 V at 1 uA (signoff sim of each bench on the macro during design). It did not keep the photodiode off -0.1 V before the latch, so the frame at 10 uA still stopped at typical, slow_cold, fast_hot and the fs crossing, and it raised the node capacitance at slow_cold to 179.55 fF against the 180 fF limit. It was not kept. A trial with an ideal current clamp that held the node at +0.05 V, in scratch copies of the decks outside the project, completed the frame at all five corners, so the next step is a clamp that settles above vss. The frame at 10 uA stays listed in signoff/pending.

## The first pixel tile shorted ports and loaded the outputs

The integrator's ports sit on its gate lines between metal2 tracks. The tile first dropped a via stack on each port label, and the stacks' metal2 pads touched the tracks on either side, so LVS of the tile found pd shorted to reset, sense and spike. The tile now taps each port on its gate line below the tracks, or on the port's own track.

The preamplifier's outputs cross the tile to the CMFB and the output stage on lanes about 90 um long. In the first tile the outp lane lay beside the wide vdd lane and beside the outn lane, which put 10.1 fF between outp and vdd, 10.3 fF between the two outputs and 4.5 fF of difference between them (macro bench on the tile's extraction during design). The two lanes now run between vss shields with 1.4 and 1.6 um gaps, which leaves 0.6 fF of difference and 5.4 fF between them. The lanes still add about 17 fF to each output, which lowers the preamplifier's pole: the error at 100 nA rose from 2.75% to 3.13% at fast_hot on the macro (signoff sim of the spike bench during design), and the CMFB's phase margin at slow_cold from 57.2 to 51.3 deg with that wiring added to the CMFB bench, so the CMFB's two compensation capacitors grew from 12 to 14 um a side.

The tile's reset line first dropped to the shared lanes 0.8 um from the preamplifier's input pair and coupled 0.07 fF onto the node (macro bench during design), against a target of 0.05 fF. It now drops 2.5 um from the pair, and the coupling is 0.014 fF.

## Benches lost their probes on the flat macro

signoff gives the nets of the flat macro names joined by underscores, and it rewrites a probe such as v(xdut.xpixel.vint) only when the channel is the deck's top-level instance xdut. The channel and hold benches held the channel inside the bench_pixel fixture, and their node probes failed on the macro (no such vector as 'v(xpixel.xdut.xpixel.vint)'). Both benches now place the channel at the top level. The model bench runs its decks itself, so it joins the probe paths below the macro in the same way.
