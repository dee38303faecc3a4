* tfs_integrator integration node
.subckt tfs_integrator vdd vss vreset pd vpark en reset sense spike vint

* reset inverter
* L=0.5 keeps the off device's leakage low
Xreset_inverter_p released reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_inverter_n released reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset gate, reset_on = reset or not en
* A pixel with en low keeps its node on vreset while the row's shared reset
* pulses. The nfet half takes this gate's output and the pfet half the
* driver's, so at release the nfet still opens one inverter delay before the
* pfet, as when reset drove it directly.
* L=0.5 sizes as the reset inverter. W=1 in the stack keeps the nfet half's
* gate edge short, and its charge injection with it.
Xreset_gate_p1 reset_on released vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_gate_p2 reset_on en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_gate_n1 reset_stack released vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreset_gate_n2 reset_on en reset_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet switch driver, the reset inverter's size
Xreset_driver_p reset_b reset_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_driver_n reset_b reset_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* commutation gate
* A spike latched while reset is low parks the photodiode at once, so a bright
* pixel cannot drive the node below vss before the sequencer answers.
* hold_n = not(spike and reset_b)
* L=0.5 logic sized as the reset inverter, for low leakage in power-down
Xhold_spike_p hold_n spike vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_reset_p hold_n reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_spike_n hold_n spike hold_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_reset_n hold_stack reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense gate, sense_b = not(sense and hold_n and en)
* With en low the photodiode stays parked whatever the shared sense does.
* the same L=0.5 sizes
Xsense_gate_p1 sense_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsense_gate_p2 sense_b hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsense_gate_p3 sense_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsense_gate_n3 sense_b en sense_stack_upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsense_gate_n1 sense_stack_upper sense sense_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsense_gate_n2 sense_stack hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense and park drivers
* The park switch is driven one stage after the sense switch, so the
* photodiode reaches the node before its park path opens. Opened first, the
* park gates' channel charge drove pd to -0.17 V at fast_hot.
* L=0.5 as the reset inverter, each driving a few fF of switch gate
Xsense_inverter_p sense_on sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsense_inverter_n sense_on sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpark_inverter_p park_on sense_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpark_inverter_n park_on sense_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integration capacitor
* 4.8 x 4.8 um gives 49 fF. The 40 um2 input pair added about 53 fF to the
* node over the first cut's 20 um2 pair, and this size brings the spike time
* at 10 nA back near 10 us at typical.
Xnode_capacitor vint vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

* reset switch
* The n-well goes to vreset, never to vint. The node falls to 0.4 V while
* integrating, and a well tied to it would forward-bias the vreset-side
* junction by 0.5 V.
* W=2.5 gives 6.5 kOhm at slow_cold, 0.75 mV of sag at 100 nA
Xreset_p vint reset_b vreset vreset sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
* W=1 passes low levels and offsets part of the pfet's injection
Xreset_n vint reset_on vreset vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense switch
* n-well on the node side, so the lvt half has no body effect
* W=2 gives 8 kOhm at slow_cold
Xsense_p vint sense_b pd vint sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum width keeps two small junctions on the node
Xsense_n vint sense_on pd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* park switch
* Two stacked L=4 devices leak 0.7 pA at zero gate voltage and 85 C, where a
* short one would leak tens of picoamperes off pd and so off the node.
Xpark_upper pd park_on park_middle vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpark_lower park_middle park_on vpark vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends tfs_integrator
