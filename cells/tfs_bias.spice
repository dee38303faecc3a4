* tfs_bias cascode bias generator
.subckt tfs_bias vdd vss ibias en pbias pcas

* enable inverter
* L=0.5 keeps the off device's leakage low
Xenable_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xenable_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference input
* Every NMOS sink is built from identical self-cascode half units of 0.5 uA,
* so the 2:3:1 ratios below hold without width effects. L=2 bottoms trade
* matching for a light ibias line, which charges from the 1 uA alone at wake-up.
* The drawn row has a dummy unit at each end with every terminal on vss.
* LVS drops such dummies, and they are left out here.
Xreference_bottom1 reference_middle1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference_top1 ibias ibias reference_middle1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreference_bottom2 reference_middle2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreference_top2 ibias ibias reference_middle2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pbias branch sink, 1.5 uA
Xbias_bottom1 bias_middle1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbias_top1 pbias ibias bias_middle1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_bottom2 bias_middle2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbias_top2 pbias ibias bias_middle2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_bottom3 bias_middle3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbias_top3 pbias ibias bias_middle3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pcas branch sink, 0.5 uA
Xcascode_bottom cascode_middle ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcascode_top pcas ibias cascode_middle vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low-voltage cascoded diode
* The pbias branch runs at 1.5 uA rather than 1 uA because the 1 pF of
* consumer gates settles with C/gm. W=3.6 instead of 3 puts a consumer's
* W=2 L=2 unit source at 1 uA, as narrow pfet_01v8 carry less per micron.
Xreplica_source replica_drain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=2 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xreplica_cascode pbias pcas replica_drain vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78

* cascode gate diode
* W/L=0.42/6 at 0.5 uA leaves the unit source 0.1 to 0.15 V above saturation
Xcascode_diode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
* hvt and L=0.5 keep leakage into the lines negligible while active
Xbias_clamp pbias en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcascode_clamp pcas en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W=1 sinks the reference current at a few millivolts
Xreference_shunt ibias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pbias wake-up kick
* The branch current alone would take about 1 us to pull 1 pF down from vdd.
* A pull-down runs from en rising until a copy of the replica source has charged
* bias_arrived, which then holds the kick off until the next power-down.
* W=4 stops the kick near the final level for 0.7 to 1.4 pF of load
Xbias_sense bias_arrived pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum clear, off while active
Xbias_reset bias_arrived en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kick gate, NOR of arrived and en_b
* L=0.5 logic, stacked pfets off in power-down
Xbias_gate_p1 bias_gate_stack en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbias_gate_p2 bias_kick bias_arrived bias_gate_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbias_gate_n1 bias_kick en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbias_gate_n2 bias_kick bias_arrived vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pbias pull-down
* L=2 slows the pull enough for the sense to stop it in time
Xbias_pull pbias bias_kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pcas wake-up kick
* A sense no stronger than the diode lets pcas land low, which costs nothing,
* rather than high, which would squeeze the unit source out of saturation.
Xcascode_sense cascode_arrived pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum clear, off while active
Xcascode_reset cascode_arrived en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kick gate, NOR of arrived and en_b
* L=0.5 logic, stacked pfets off in power-down
Xcascode_gate_p1 cascode_gate_stack en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcascode_gate_p2 cascode_kick cascode_arrived cascode_gate_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcascode_gate_n1 cascode_kick en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcascode_gate_n2 cascode_kick cascode_arrived vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pcas pull-down
* same size as on pbias
Xcascode_pull pcas cascode_kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends tfs_bias
