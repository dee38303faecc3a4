* park bench stimulus: frozen node, threshold step and request at set levels
.param vdd=1.8 vthreshold=0.4 node=0.5 step=0.2 decision=0.3 dip=1.8

* nodes of the channel's pixel
.subckt fake_pixel ground node=0.5 decision=0.3
vnode vint ground {node}
voutp outp ground {0.4 + decision/2}
voutn outn ground {0.4 - decision/2}
.ends
.subckt fake_channel ground node=0.5 decision=0.3
xpixel ground fake_pixel node={node} decision={decision}
.ends

xdut 0 fake_channel node={node} decision={decision}
vthreshold_line vthreshold 0 pwl(0 {vthreshold} 11u {vthreshold} 11.001u {vthreshold+step})
vrequest req_n 0 pwl(0 1.8 12u 1.8 12.001u {dip} 12.2u {dip} 12.201u 1.8)

.tran 5n 14u
.end
