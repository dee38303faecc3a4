* tfs_cmfb common-mode feedback

.subckt tfs_cmfb vdd vss outp outn vref vcmfb pbias pcas en

* enable inverter
* L=0.5 keeps the inverter leakage low in standby
xinverter_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverter_n en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* common-mode sense resistors
* The two resistors are also the preamplifier's differential load, so their
* length sets its gain and its output pole. Each is ten interleaved bars of
* 23.6 um in series, as drawn, 244 kOhm at typical with the contacts between
* the bars.
xsense_p1 outp sense_p1 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_p2 sense_p1 sense_p2 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_p3 sense_p2 sense_p3 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_p4 sense_p3 sense_p4 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_p5 sense_p4 sense_p5 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_p6 sense_p5 sense_p6 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_p7 sense_p6 sense_p7 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_p8 sense_p7 sense_p8 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_p9 sense_p8 sense_p9 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_p10 sense_p9 sense vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_n1 outn sense_n1 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_n2 sense_n1 sense_n2 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_n3 sense_n2 sense_n3 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_n4 sense_n3 sense_n4 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_n5 sense_n4 sense_n5 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_n6 sense_n5 sense_n6 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_n7 sense_n6 sense_n7 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_n8 sense_n7 sense_n8 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_n9 sense_n8 sense_n9 vss sky130_fd_pr__res_high_po w=0.35 l=23.6
xsense_n10 sense_n9 sense vss sky130_fd_pr__res_high_po w=0.35 l=23.6

* tail current source, 2 uA
* Two separate unit stacks keep the ratio to the W=2 reference, as in the
* preamplifier's tail.
* unit sources, W=2 L=2 as in the bias reference
xtail_1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit cascodes, W=2 L=0.5 as in the bias reference
xcascode_1 common pcas tail vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_2 common pcas tail vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* error pair
* The n-well sits at vdd. Body effect lifts the common source, which leaves
* the output device room above the load gate voltage at the fast corner.
* Low threshold for headroom at 0.4 V input, W=8 for weak inversion
xerror_sense dummy sense common vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xerror_ref vcmfb vref common vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output diode
* A third of the load current density at equal gate voltage, so 1 uA here
* sets 3 uA in each load. W=0.75 rather than 0.67 makes up for the narrow-width effect.
xdiode vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=4 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* same size, keeps the sense-side drain at the output-side level
xdiode_dummy dummy dummy vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=4 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* loop compensation
* The capacitor from the sense midpoint to vss sets the dominant pole at the
* output common mode and sees no differential signal.
* 400 fF, with the zero capacitor sized for 56 degrees at slow_cold under the
* macro's wiring (17 fF on each output, 8 fF on vcmfb)
xsense_capacitor sense vss sky130_fd_pr__cap_mim_m3_1 W=14 L=14 mult=1
* The capacitor from vcmfb to the sense midpoint feeds the error forward and
* adds a zero that cancels the pole of vcmfb, which the load gates load.
* Its bottom plate (c1) is on sense, where the plate's parasitic only adds to
* the sense capacitor.
* 400 fF, sized with the sense capacitor
xzero_capacitor vcmfb sense sky130_fd_pr__cap_mim_m3_1 W=14 L=14 mult=1

* power-down clamp
* minimum width, L=0.5 for low leakage
xclamp vcmfb en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends tfs_cmfb
