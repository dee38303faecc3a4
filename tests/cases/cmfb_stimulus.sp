* cmfb bench stimulus: a two-pole loop of set gain across the probe
* The first stage's gain scales with the node level, so balance and steered differ.
.param vdd=1.8 vthreshold=0.4 vreset=0.9 gain=100 pole1=100k pole2=10meg

vnode node 0 {vthreshold}

* load side of the probe, a gate that draws no current
rload preamp_gate 0 1e12

* two poles, gain in proportion to the node level
bstage1 0 first i=v(preamp_gate)*v(node)/{vthreshold}
rfirst first 0 1
cfirst first 0 {1/(6.283185307*pole1)}
gstage2 0 second first 0 1
rsecond second 0 1
csecond second 0 {1/(6.283185307*pole2)}

* inverting drive through an output resistance
edrive drive 0 second 0 {-gain}
rdrive drive cmfb_drive 1k
.end
