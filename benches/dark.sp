* calmspike spike-time error at 100 pA against 1 nA

.include ../cells/tfs_channel.spice
.include fixtures.spice

.param iph=1n

* supplies
vsupply vdd 0 {vdd}
vbench supply 0 {vdd}
vlogic logic 0 {vdd}

* wake, then integrate from 2 us
ven en_in 0 pulse(0 {vdd} 0.2u 1n 1n 1 2)
vreset reset_in 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vsense sense_in 0 pulse(0 {vdd} 0.2u 1n 1n 1 2)

* one channel, run once at each current
xpixel en_in reset_in sense_in spike req_n vdd supply logic 0 bench_pixel iph={iph}
xreplica 0 bench_replica

* The default 1 pS junction shunts would add about 5 pA to the node. At
* 1e-15 the operating point fails at slow_cold, so 10 fS leaves about 0.5 pA.
.options gmin=1e-14

.save v(supply) v(xpixel.reset) v(req_n) i(v.xreplica.vhold)

.control
setplot const
let half = 0
let t_1n = 0
let t_100p = 0
let dark = 0

* reference at 1 nA
alterparam iph=1n
reset
tran 100n 125u
let half[0] = v(supply)[0]/2
meas tran release_1n when v(xpixel.reset)=half fall=1
meas tran request_1n when v(req_n)=half fall=1
let t_1n[0] = request_1n - release_1n
destroy $curplot

* 100 pA and the photodiode's dark current over its whole ramp
alterparam iph=100p
reset
tran 100n 1.3m
meas tran release_100p when v(xpixel.reset)=half fall=1
meas tran request_100p when v(req_n)=half fall=1
meas tran leak avg i(v.xreplica.vhold) from=2u to=1m
let t_100p[0] = request_100p - release_100p
let dark[0] = -leak
destroy $curplot

* error of Iph*t against 1 nA
let i_dark_pa = dark*1e12
let t_spike_100p_us = t_100p*1e6
let error_100p_pct = 100*abs((100e-12 + dark)*t_100p/((1e-9 + dark)*t_1n) - 1)
print i_dark_pa t_spike_100p_us error_100p_pct
.endc

.end
