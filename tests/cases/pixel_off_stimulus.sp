* pixel-off bench stimulus: two pixel supplies of known current
.param vdd=1.8 outside=9n served=21n spiked=1.8 node=0.9 park=-0.08

* pixel supplies
vsupply_outside supply_outside 0 {vdd}
ioutside supply_outside 0 {outside}
vsupply_served supply_served 0 {vdd}
iserved supply_served 0 {served}

* node inside each pixel, photodiodes and the served pixel's spike
.subckt fake_pixel ground level=0.9
vnode vint ground {level}
.ends
xoutside 0 fake_pixel level={node}
xserved 0 fake_pixel level={node}
vpd_outside pd_outside 0 {park}
vpd_served pd_served 0 {park}
vspike spike_served 0 pwl(0 0 2u 0 2.001u {spiked} 3u {spiked} 3.001u 0)

.tran 10n 20u
.end
