* tfs_integrator integration node
.subckt tfs_integrator vdd vss vreset pd vpark reset sense vint

* reset inverter
* L=0.5 keeps the off device's leakage low
Xreset_inverter_p reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xreset_inverter_n reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense inverter
Xsense_inverter_p sense_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsense_inverter_n sense_b sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integration capacitor
* 7 x 7 um gives 102 fF, what is left of 200 fF after the photodiode (40),
* the preamplifier input (30 to 60) and about 20 of switches and wiring
Xnode_capacitor vint vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* reset switch
* The n-well goes to vreset, never to vint. The node falls to 0.4 V while
* integrating, and a well tied to it would forward-bias the vreset-side
* junction by 0.5 V.
* W=2.5 gives 6.5 kOhm at slow_cold, 0.75 mV of sag at 100 nA
Xreset_p vint reset_b vreset vreset sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58
* W=1 passes low levels and offsets part of the pfet's injection
Xreset_n vint reset vreset vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense switch
* n-well on the node side, so the lvt half has no body effect
* W=2 gives 8 kOhm at slow_cold
Xsense_p vint sense_b pd vint sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum width keeps two small junctions on the node
Xsense_n vint sense pd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* park switch
* Two stacked L=4 devices leak 0.7 pA at zero gate voltage and 85 C, where a
* short one would leak tens of picoamperes off pd and so off the node.
Xpark_upper pd sense_b park_middle vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpark_lower park_middle sense_b vpark vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimate, removed when drawn
cw_vint vint vss 5f
* wire estimate, removed when drawn
cw_pd pd vss 3f

.ends tfs_integrator
