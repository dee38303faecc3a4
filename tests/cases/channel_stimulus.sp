* channel bench stimulus: one frame of events at set times
.param vdd=1.8 release=2.15u request=12.2u req_rise=12.45u ack_rise=12.75u en_fall=13.05u spike_end=0 busy_end=0
.param node_floor=0.38 pd_floor=-0.08

* node falling from the reset level to its floor and back at the next reset
.subckt fake_pixel ground release=2u bottom=0.4 low=12u
vnode vint ground pwl(0 0.9 {release} 0.9 {low} {bottom} {low+2u} {bottom} {low+2.1u} 0.9)
.ends
.subckt fake_channel ground release=2u bottom=0.4 low=12u
xpixel ground fake_pixel release={release} bottom={bottom} low={low}
.ends

* reset, enable, node and photodiode at the channel pins
vrelease reset 0 pwl(0 1.8 {release} 1.8 {release+1n} 0)
venable en 0 pwl(0 0 0.6u 0 0.601u 1.8 {en_fall} 1.8 {en_fall+1n} 0)
xdut 0 fake_channel release={release} bottom={node_floor} low={request}
vphotodiode pd 0 pwl(0 0 {release} 0.9 {request} {node_floor} {request+10n} {pd_floor} {request+1u} 0)
vrequest req_n 0 pwl(0 1.8 {request} 1.8 {request+1n} 0 {en_fall} 0 {en_fall+1n} 1.8)
vreq req 0 pwl(0 0 {req_rise} 0 {req_rise+1n} 1.8 {ack_rise+0.3u} 1.8 {ack_rise+0.301u} 0)
vack ack 0 pwl(0 0 {ack_rise} 0 {ack_rise+1n} 1.8 {ack_rise+0.6u} 1.8 {ack_rise+0.601u} 0)
vspike spike 0 pwl(0 0 {request} 0 {request+1n} 1.8 {en_fall} 1.8 {en_fall+1n} {spike_end})
vbusy busy 0 pwl(0 0 0.6u 0 0.601u 1.8 15u 1.8 15.001u {busy_end})

.tran 5n 20u
.end
