* hold bench stimulus: set supply currents before and after a request
.param vdd=1.8 vthreshold=0.4 request=8u integrating=14u waiting=15u node=0.41

* channel supply with a current sink that steps when the request falls
vsupply vdd 0 {vdd}
idraw vdd 0 pwl(0 {integrating} {request} {integrating} {request+10n} {waiting})

* node and second stage inside the channel's pixel
.subckt fake_output ground
vsecond second ground 0.01
.ends
.subckt fake_pixel ground node=0.4
vnode vint ground {node}
xoutput ground fake_output
.ends
.subckt fake_channel ground node=0.4
xpixel ground fake_pixel node={node}
.ends
xdut 0 fake_channel node={node}

vrequest req_n 0 pwl(0 1.8 {request} 1.8 {request+1n} 0)

.tran 10n 18u
.end
