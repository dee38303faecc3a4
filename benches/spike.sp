* calmspike spike-time error against 1 nA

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
* Vectors live in the constants plot, because every transient is destroyed once measured.
setplot const
let half = 0
let t_1n = 0
let t_100n = 0
let t_300n = 0
let dark = 0

* bright currents at a fine step, which the comparator's few-ns lag needs
alterparam iph=100n
reset
tran 0.25n 3.6u
let half[0] = v(supply)[0]/2
meas tran release_100n when v(xpixel.reset)=half fall=1
meas tran request_100n when v(req_n)=half fall=1
let t_100n[0] = request_100n - release_100n
destroy $curplot

alterparam iph=300n
reset
tran 0.25n 3u
meas tran release_300n when v(xpixel.reset)=half fall=1
meas tran request_300n when v(req_n)=half fall=1
let t_300n[0] = request_300n - release_300n
destroy $curplot

* 1 nA and the photodiode's dark current
alterparam iph=1n
reset
tran 10n 125u
meas tran release_1n when v(xpixel.reset)=half fall=1
meas tran request_1n when v(req_n)=half fall=1
meas tran leak avg i(v.xreplica.vhold) from=2u to=100u
let t_1n[0] = request_1n - release_1n
let dark[0] = -leak
destroy $curplot

* errors of Iph*t against 1 nA
let t_spike_1n_us = t_1n*1e6
let i_dark_pa = dark*1e12
let error_100n_pct = 100*abs((100e-9 + dark)*t_100n/((1e-9 + dark)*t_1n) - 1)
let error_300n_pct = 100*abs((300e-9 + dark)*t_300n/((1e-9 + dark)*t_1n) - 1)
print t_spike_1n_us i_dark_pa error_100n_pct error_300n_pct
.endc

.end
