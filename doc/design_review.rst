Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and again by a second reading of the plan. Each finding below has a concrete failing case. The fix is in the design, and the last column names the run whose figure shows it. Findings marked as serious name a run at the corner where they fail. Figures in the last column of DR1 to DR13 are from the signoff run of commit b0a24ef on the schematic, unless a block bench is named. DR14 to DR21 come from the review of the first cut and of the changed plan, and their figures are from the make check of commit 3d7b543, with the four drawn blocks extracted, unless another run is named. DR22 to DR27 come from the review of the plan for the macro and the row and of the channel as it stood at commit 7b41b99, and their figures are from the .ci/run of commit f901d70 on the flat extraction of the macro, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At slow_cold the reset and sense switches pass 0.9 V with an NMOS at 0.72 V of gate drive and a PMOS with its well at vdd. Ron reaches megohms and the reset level sags with the photocurrent.
     - serious
     - Each switch has a pfet_01v8_lvt half in its own n-well with no body effect, and an NMOS half for low levels.
     - spike bench (error_100n_pct), slow_cold: 1.50%. The planted fault reset_switch_standard_pmos puts the slip back and read 11.1% there
   * - DR2
     - A five-transistor stage with PMOS inputs at 0.4 V pulls its output only to its tail node, so it cannot switch an inverter on 1.98 V.
     - serious
     - The second stage ends in a common-source stage with a current-source load, rail to rail.
     - wakeup bench (t_valid_us), fast_hot: 0.114 us, and channel bench (t_spike_us), fast_hot: 8.47 us
   * - DR3
     - A loop break at the error amplifier's high-impedance output, or a series voltage injection there, does not give the loop's margin.
     - moderate
     - Double injection at vcmfb with the loop closed, at balance and fully steered.
     - cmfb bench (phase_margin_deg), every corner
   * - DR4
     - Logic buffers on the channel's rail add to its power-down current.
     - moderate
     - Buffers, reference and request pull-up have their own sources. Only the ripple bench puts the buffers on the channel's rail.
     - standby bench (i_pd_na), fast_hot
   * - DR5
     - With reset low at enable, a start-up glitch sets the latch and the wake-up figure reads the glitch.
     - serious
     - spike is transparent while reset is 1 and req_n is blocked. The bench follows the sequence, with one channel for each sign.
     - wakeup bench (t_valid_us), slow_cold: 0.121 us, the worst corner
   * - DR6
     - The second stage's output floats in power-down, so the inverter after it conducts.
     - serious
     - An en-driven device pulls that output to the level that gives spike = 0. The standby bench starts from both output states.
     - standby bench (i_pd_na), fast_hot: 2.72 nA, the worse of the two states
   * - DR7
     - A stop in the window between req_n falling and the sequencer's request drops en without an acknowledge, and an early ack pulse is lost.
     - moderate
     - ack has a two-flop synchroniser, the handshake is four-phase on levels, and stop waits three clocks with en high.
     - logic bench (cases stop_with_spike_latched and early_and_late_ack), failures 0
   * - DR8
     - The photodiode's dark current and a minimum park switch make the 1 nA reference fast at 85 C.
     - moderate
     - Iph includes the dark current measured on a replica diode at 0.65 V, and the park switch is long.
     - spike and dark benches (i_dark_pa), fast_hot
   * - DR9
     - A spike time taken from analog events alone passes with a broken digital path.
     - moderate
     - The channel bench measures req, ack, en falling and the return to idle, and prints t_spike_us only when they are in order.
     - channel bench (t_spike_us), tests of its measures
   * - DR10
     - A pfet_01v8_lvt pair at 15 fF of gate cannot meet the spike sigma.
     - serious
     - The pair is sized for matching. See DR13 for the device type.
     - match bench (t_spike_us sigma/mean), typical with 30 samples: 0.78%
   * - DR11
     - Eight phases 25 ns apart can read a true 1.0% ripple shift as 0.75%.
     - moderate
     - Eight phases, then eight more 3 ns apart around the worst.
     - ripple bench (shift_pct), tests of its search
   * - DR12
     - The 300 nA stretch row misses on the plan's own lag budget.
     - moderate
     - Lag budget 10 ns, Ron 10 kOhm, 5 uA in the output stage.
     - spike bench (error_300n_pct), every corner
   * - R1
     - The reset switch's n-well tied to the node is forward-biased by 0.5 V against vreset as the node falls, and floods the node.
     - serious
     - The reset switch's n-well is tied to vreset, and only the sense switch's well follows the node.
     - spike bench (error_100n_pct), fast_hot, where a run with the well on the node never fired the 1 nA channel, and the tfs_integrator block bench (i_leak_pa)
   * - R2
     - A spike that starts after the photodiode is parked pulls req_n low and is then dropped with no request.
     - moderate
     - While reset is 0, the latch sets only while sense is 1.
     - park bench (late_request, the project's row park_blocks_request), every corner, and the tfs_output block bench
   * - R3
     - Signed error and shift figures pass large negative errors against a max-only row.
     - moderate
     - Every error and shift figure is a magnitude, and the worst ripple phase is chosen by magnitude.
     - tests of the spike, dark and ripple measures with known negative errors
   * - R4
     - A start held high makes a bright pixel sense and report more than once.
     - moderate
     - idle leaves only on a rising edge of start.
     - logic bench (cases stop_with_spike_latched and early_and_late_ack), failures 0
   * - DR13
     - The pfet_01v8 pair chosen for DR10 needs 1.06 to 1.16 V of source-gate voltage at ss, -20 C, so its common source sits near 1.5 V and the tail has no headroom at 1.62 V.
     - serious
     - The preamplifier and output-stage pairs are pfet_01v8_lvt, with W*L of 20 um2 each.
     - tfs_preamp block bench, slow_cold: gain 9.1. cmfb bench, slow_cold: 64.0 degrees
   * - DR14
     - A bright pixel keeps discharging the node after its spike until the sequencer parks the photodiode after the acknowledge. At 300 nA and 1 uA the node reaches -0.1 V, its junctions conduct into the substrate, and the whole-circuit run stops with a time step too small.
     - serious
     - The integrator parks the photodiode itself once spike is latched while reset is 0. The park switch is driven one stage after the sense switch, so the photodiode reaches the node before its park path opens.
     - channel bench at 1 uA (rows bright_frame, bright_node_floor, bright_photodiode_floor), every corner: frame completed, node floor 0.328 V at fast_hot, photodiode floor -0.081 V at slow_cold. standby bench at fast_hot and 1.62 V (standby_low_supply): 2.48 nA
   * - DR15
     - The spike-time sigma at 1 nA reaches 1.02% at fast_hot in 100 samples of the first cut, so the row at every corner fails.
     - serious
     - The input pair's well moves from the common source to the reset line, which removes a gate-charge spread of 0.65%, and the pair grows to W=20 L=2. The output stage's mirror and gain devices grow to W=2 L=1.
     - match bench, 30 samples: 0.50 to 0.54% on the extracted layouts. make sigma, 200 samples of the schematic: 0.600% at typical, 0.587% at slow_cold, 0.614% at fast_hot, against a design target of 0.6%
   * - DR16
     - scripts/unit.py rebuilt the corner headers from the kit's library file, a runner of the project's own.
     - moderate
     - The block benches run through signoff/blocks.toml with rows of the project's own at three corners, and the script is deleted.
     - signoff run signoff/blocks.toml in make check
   * - DR17
     - The planted fault in cells/tfs_integrator.spice stops being simulated once the integrator's extracted layout replaces the schematic.
     - serious
     - The fault patches the schematic and the layout script alike (a standard-threshold reset PMOS), and make layout rebuilds the copy, so LVS still matches and only the figure moves. A second planted fault swaps the CMFB error pair's drains in its layout and is caught by LVS.
     - faults check of calmspike.toml (error_100n, 7.17% at slow_cold under the fault) and of tfs_cmfb.toml (lvs)
   * - DR18
     - Five configurations one after the other, with the spike bench at 230 s and the ripple bench at 210 s a corner, come to about 35 minutes.
     - serious
     - The spike and dark benches run one channel, once for each current, and the configurations run side by side in make check with the cores split.
     - doc/run_times.md, from the make check run of commit 3d7b543
   * - DR19
     - After the channel parks its photodiode, the node stops just past the threshold, where the decision inverter can rest mid-rail and draw tens of microamperes until the acknowledge.
     - moderate
     - A device driven by the request pulls the second stage's output to the decided rail while a request waits.
     - hold bench (wait_current), every corner: 0.56 to 1.01 uA. channel bench at 1 uA (bright_node_floor)
   * - DR20
     - In the configuration of one drawn block the other drawn blocks run as schematics without their wire estimates, so its figures are slightly optimistic.
     - moderate
     - The figures that the README quotes come from calmspike.toml, where all four drawn blocks are extracted. The configurations of kind analog prove DRC, LVS and their block's row.
     - signoff run of calmspike.toml and of each tfs_<block>.toml in make check
   * - DR21
     - The integrator's block bench counts the photodiode junction in the node capacitance, and the model adds the photodiode again through pd.
     - moderate
     - The node block bench (benches/unit/tfs_node.sp) measures the capacitance on the channel with the preamplifier biased and an ideal photocurrent, from 0.88 to 0.42 V, and the model adds the photodiode through pd.
     - node bench, 164 fF at typical (155 to 173 fF); model bench, 0.087 to 0.221% at 10 nA (.ci/run of commit ad611b5)
   * - DR22
     - In the wake state every photocurrent of a row leaves through the shared vreset, so seven neighbours at 1 uA behind the channel bench's 1 kOhm start a 10 nA pixel 7 mV low, 1.4% early.
     - serious
     - The row's reference ports need a source of about 50 Ohm with 10 pF, which the datasheet states. This belongs to the row, which is not built yet; the channel's benches keep 1 kOhm and 10 kOhm.
     - the row's crosstalk benches, when the row is built
   * - DR23
     - With the shared bias on and a pixel's en low, every tail of the pixel still runs from the shared pbias and pcas, about 12 uA into its clamps, and its node follows the shared reset and sense.
     - serious
     - The output stage passes pcas to the pixel's own cascode line through a transmission gate and ties it to vdd while en is low, so every cascode of the pixel turns off. The integrator's en holds the node on vreset and parks the photodiode whatever reset and sense do.
     - pixel_off bench in signoff/tfs_pixel.toml (pixel_off_current), the drawn tile and bias on separate supplies: 8.5 to 11.4 nA over the corners, against 12.2 uA for the cells of commit 7b41b99
   * - DR24
     - A neighbour's trip or power-down kicks the shared vthreshold and vreset by millivolts for tens of nanoseconds, and a pixel crossing then latches early.
     - serious
     - Low-impedance references as in DR22, and crosstalk rows that sweep a neighbour's trip and power-down around the victim's crossing. This belongs to the row, which is not built yet.
     - the row's crosstalk benches, when the row is built
   * - DR25
     - The row's wired-OR request line falls once and stays low until the last event, so it cannot time the events.
     - moderate
     - The request line only flags the first spike, and event times come from per-pixel stamps. This belongs to the row controller, which is not built yet.
     - the row controller's benches, when it is built
   * - DR26
     - A reset hold of 16 clocks is 160 ns at 100 MHz, shorter than the row's wake-up.
     - moderate
     - The row controller's hold is a time of at least 1.2 us. This belongs to the row controller, which is not built yet.
     - the row controller's benches, when it is built
   * - DR27
     - At 10 uA the node falls about 1 V past the threshold within the comparator's lag before the latched spike parks the photodiode, and ngspice stops at most corners with the node below vss.
     - moderate
     - A clamp from the reset line to the node, gated by the preamplifier's outp, holds the node near vss from a few nanoseconds after the crossing, and leaks about 5 pA at the crossing at ff and 85 C (a trial deck of the clamp during design). The parked photodiode still falls past -0.1 V through the park switch, where the run at fast_hot stops; that row stays listed in signoff/pending.
     - channel bench at 10 uA (bright10_frame, bright10_node_floor): the frame completes at typical with the node at -0.079 V and stops at slow_cold and fast_hot, so both rows stand in signoff/pending; at 3 uA every corner completes with the node at 0.171 V or above (signoff sim at each corner). dark bench (error_100p_hot) at 85 C: 1.82% at fast_hot, 1.46% before the clamp
   * - M1
     - The macro's wiring adds about 18 fF to each preamplifier output and 9 fF to vcmfb (macro bench on commit 116ed30). The CMFB's phase margin at slow_cold fell from 57.2 to 51.3 deg with that wiring (signoff sim of the cmfb bench during design), and the error at 100 nA rose by about a tenth of its margin.
     - moderate
     - The CMFB's compensation capacitors grew from 12 to 14 um a side. The outputs cross the tile between vss shields, so their wiring differs by 0.6 fF. The CMFB bench adds the macro's wiring between the blocks, because its loop break cannot be taken from the flat macro.
     - cmfb bench (cmfb_phase_margin): 56.0 deg at slow_cold (56.0 to 64.7 deg). spike bench (error_100n): 3.15% at fast_hot, against 2.75% on the blocks of commit ad611b5. macro bench (output_asymmetry): 0.58 fF
   * - M2
     - The documents left out how Iph is counted, that en rises with reset high, the wake-up bench's node state, and the behavioural view's order of lines.
     - minor
     - README and datasheet state each.
     - scratch decks on the macro, commit b050a33

Figures that lost more than a tenth of their margin
---------------------------------------------------

Against the .ci/run of commit 7b41b99, whose figures equal those of ad611b5, these figures of the .ci/run of commit f901d70 lost more than a tenth of their margin. Every one of them still meets its limit.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 44

   * - Row
     - Before
     - Now
     - Cause
   * - function_typical, function (spike time at 10 nA)
     - 10.25 us typical, 10.91 us slow_cold
     - 10.51 us, 11.18 us
     - The node gained about 4 fF: the clamp device and its metal3 line over the pair (3.5 fF, DR27) and 0.84 fF of tile wiring. The spike time follows the node's capacitance.
   * - node_capacitance (blocks.toml)
     - 173.3 fF slow_cold
     - 178.8 fF (limit 180)
     - The same 4 fF. The integrator's capacitor can give back a few fF if a later change adds to the node.
   * - error_100n
     - 2.75% fast_hot
     - 3.15%
     - The tile's output lanes add about 18 fF to each preamplifier output (M1), which lowers its pole and lengthens the comparator's lag.
   * - cmfb_phase_margin, and the CMFB's own configuration
     - 58.3 deg slow_cold, 61.8 deg
     - 56.0 deg, 58.3 deg
     - The same output wiring, now added to the CMFB bench; the larger compensation capacitors won back most of it (M1).
   * - spike_sigma (30 samples)
     - 0.535% fast_hot
     - 0.675%
     - Every device added to the pixel changes the mismatch draw of every sample, and 30 samples give the sigma to about 13%. The clamp and the larger reset step of the enable gating are new mismatch terms. A 200-sample record (make sigma) was not run on this design.
   * - preamp_supply_rejection (blocks.toml)
     - -53.6 dB fast_hot
     - -41.0 dB (limit -40)
     - The block bench now takes the drawn bias, whose pbias line follows the supply less closely than the schematic's with its estimates. The channel's ripple row on the macro reads 0.136% against 1%.
   * - preamp_bandwidth (blocks.toml)
     - 16.4 MHz slow_cold
     - 15.6 MHz (limit 15)
     - The clamp and its dummy load the two outputs.
   * - bias_settling (blocks.toml)
     - 0.193 us
     - 0.245 us
     - The drawn bias's arrived nodes carry 4.8 fF against the 2 fF estimates (doc/failures.md).
   * - bright_node_floor
     - 0.328 V fast_hot
     - 0.312 V
     - The longer lag at 1 uA before the latched spike parks the photodiode.
