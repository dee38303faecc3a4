* tfs_preamp preamplifier

.subckt tfs_preamp vdd vss inp inn outp outn vcmfb pbias pcas en vwell

* enable inverter
* L=0.5 keeps the inverter leakage low in standby
xinverter_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverter_n en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail current source, 6 uA
* The tail is six separate unit stacks rather than one W=12 device, because the
* kit's pfet_01v8 at L=2 gives only 4 uA at W=12 against a W=2 reference.
* unit sources, W=2 L=2 as in the bias reference
xtail_1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_5 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_6 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit cascodes, W=2 L=0.5 as in the bias reference
xcascode_1 common pcas tail vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_2 common pcas tail vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_3 common pcas tail vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_4 common pcas tail vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_5 common pcas tail vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_6 common pcas tail vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* The shared n-well sits on vwell, the reset level, so the node-side gate never
* rises above its bulk. With the well on the common source it went into
* accumulation at the top of the ramp at fast_hot, and its threshold spread
* became a charge spread of 0.65% in the spike time. A well on the tail node
* coupled the supply instead. Low threshold for headroom at 0.4 V input and
* 1.62 V supply. W*L=40 gives about 1.5 mV of threshold sigma a device.
* Each side is two W=10 halves, drawn as a common centroid with a dummy at
* each end, so that mismatch is drawn per half as laid out.
xinput_n_a outp inn common vwell sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinput_n_b outp inn common vwell sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinput_p_a outn inp common vwell sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinput_p_b outn inp common vwell sky130_fd_pr__pfet_01v8_lvt W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* load current sinks
* L=4 keeps their gm near half the pair's, W*L=8 for matching, no larger
* because their gates load vcmfb
* two W=1 halves a side, drawn as a common centroid
xload_p_a outp vcmfb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_p_b outp vcmfb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_n_a outn vcmfb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_n_b outn vcmfb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* node clamp
* outp lies below the node over the whole ramp and rises as the node falls past
* the threshold, so the clamp conducts only well past the crossing. It then
* holds a bright node near vss while the latched spike parks the photodiode.
* lvt and W=1.5 give about 8 uA at 0.7 V of gate drive at slow_cold, L=0.35
* leaks about 5 pA at the crossing at ff and 85 C where L=0.15 leaks 48 pA
xnode_clamp vwell outp inn vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
* same device on outn with its channel on vwell, so both outputs carry one load
xnode_clamp_dummy vwell outn vwell vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output clamps for power-down
* minimum width keeps the load on the outputs small, L=0.5 for low leakage
xclamp_p outp en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_n outn en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends tfs_preamp
