* tfs_output decision and request
.subckt tfs_output vdd vss inp inn pbias pcas pcas_local en reset sense spike req_n

* local inverters
* L=0.5 on the device that is off in power-down
xen_n_up en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_n_down en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_n_up reset_n reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_n_down reset_n reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascode gate switch
* The pixel's preamplifier, CMFB and output stage take their cascode gates from
* pcas_local. With en low it sits at vdd, which cuts every tail of the pixel
* while the row's shared bias runs on.
* The nfet passes pcas (0.2 V at slow_cold to 0.7 V at fast_hot), the pfet
* speeds pcas_local's fall from vdd at wake-up. At W=1 pcas_local settles with
* pcas after en at slow_cold. L=0.5 as the other gates that are off in
* power-down.
xpcas_pass_n pcas_local en pcas vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcas_pass_p pcas_local en_n pcas vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hvt at the bias clamps' size, under 1 pA into the bias line at fast_hot
xpcas_pull_up pcas_local en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail current source, 4 uA
* Four unit copies rather than one W=8 device, because narrow-width effects
* make a single W=8 source carry about 2.6 uA.
xtail_source_1 tail_cascode pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_source_2 tail_cascode pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_source_3 tail_cascode pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_source_4 tail_cascode pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_cascode_1 tail pcas_local tail_cascode vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_cascode_2 tail pcas_local tail_cascode vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_cascode_3 tail pcas_local tail_cascode vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_cascode_4 tail pcas_local tail_cascode vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* The wells sit on vdd, not on the tail. The body effect then lifts the tail
* most at 1.98 V, where the pair would otherwise drop out of saturation.
* W=6 L=0.5 weighs a 5.5 mV device sigma, divided by the preamplifier gain,
* against the 7 fF it puts on each preamplifier output. L=1 added 0.5% of
* lag error at 300 nA (fast_hot) and took nothing measurable off the sigma.
xpair_plus mirror inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpair_minus first inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* mirror load
* low threshold keeps the pair drains low enough for its headroom
* W=2 L=1 halves the mirror's threshold sigma of W=1 L=0.5 (4.1 against 6.3 mV)
xmirror_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_out first mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* swing limit
* A diode from the tail keeps first from falling far below its balanced level
* while the decision is 0, so it has little to climb when the inputs cross.
* minimum width adds the least capacitance to first
xswing_limit tail tail first vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* common-source stage
* Equal to the mirror device, it sinks twice the 1 uA load at balance, so
* second starts to fall just before first reaches the mirror level.
xgain second first vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one bias unit as load
xload_source load_cascode pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cascode second pcas_local load_cascode vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamps
* second is held high, which reads as decision 0
* minimum sizes, as they only hold nodes at rest
xclamp_tail tail en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_mirror mirror en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_first first en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_second second en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decision inverter
* A low-threshold pull-up lifts the trip point to about 1 V at 1.8 V, which
* saves 0.3 ns. Its hvt header, off in power-down, stops the tens of
* nanoamperes it would leak at 85 C.
xdecision_enable decision_stack en_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdecision_up decision second decision_stack vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecision_down decision second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* spike latch pull-down
* minimum lengths, as every standby path crosses two off devices
* spike_n = not(en and (decision and (reset or sense) or spike and (reset_n or decision)))
* The second decision device keeps the hold path on while reset falls with sense low.
xset_decision spike_n decision set_join vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_reset set_join reset enable_join vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_sense set_join sense enable_join vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_spike spike_n spike hold_join vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_reset hold_join reset_n enable_join vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_decision hold_join decision enable_join vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlatch_enable enable_join en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* spike latch pull-up
xlatch_disable spike_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclear_decision clear_join decision vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear_reset clear_stack reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear_sense clear_join sense clear_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_spike spike_n spike clear_join vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_reset release_stack reset_n clear_join vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_decision spike_n decision release_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* spike output
* the pull-up is off in power-down, hence L=0.5
xspike_up spike spike_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xspike_down spike spike_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* request gate
* request = spike and not reset, and spike is already gated by en
* W=3 pull-ups charge the request driver gate quickly
* hvt on the spike side, because a pixel powered down while the row's shared
* reset is low has only this device off between vdd and vss. A standard
* device leaked 56 nA there at fast_hot, and L=0.5 added 0.6 ns of lag.
xrequest_spike request_stack spike_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrequest_reset request reset request_stack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrequest_clear_spike request spike_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrequest_clear_reset request reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* decision hold
* Once the request is up, second is pulled to the rail that reads as a
* decision, so the decision inverter cannot rest mid-rail on a node that
* the commutation froze just past the threshold.
* Minimum width sinks the 1 uA load with second 6 mV above vss (hold bench).
xdecision_hold second request vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* open-drain request
* W=4 takes the 200 fF row through half supply 0.3 ns after its gate
xrequest_drive req_n request vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
