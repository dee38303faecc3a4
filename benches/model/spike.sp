* calmspike spike time at one current, transistors or model

.include ../../cells/tfs_channel.spice
.include ../fixtures.spice

.param iph=10n
.param stop_time={2u + 1.4*200f*0.5/iph}
* a step of 1/5000 of the spike time keeps the crossing within 0.02%
.param step_time={200f*0.5/iph/5000}

* supplies
vsupply vdd 0 {vdd}
vbench supply 0 {vdd}
vlogic logic 0 {vdd}

* wake, then integrate from 2 us
ven en_in 0 pulse(0 {vdd} 0.2u 1n 1n 1 2)
vreset reset_in 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vsense sense_in 0 pulse(0 {vdd} 0.2u 1n 1n 1 2)

* one channel with its photodiode
xpixel en_in reset_in sense_in spike req_n vdd supply logic 0 bench_pixel iph={iph}
xreplica 0 bench_replica

.csparam half={vdd/2}

* The default 1 pS junction shunts would add about 5 pA to the node. At
* 1e-15 the operating point fails at slow_cold, so 10 fS leaves about 0.5 pA.
.options gmin=1e-14

.save v(xpixel.reset) v(req_n) i(v.xreplica.vhold)

.tran {step_time} {stop_time}

.control
run
meas tran release when v(xpixel.reset)=half fall=1
meas tran request when v(req_n)=half fall=1
meas tran leak avg i(v.xreplica.vhold) from=2u to=request
let t_spike_us = (request - release)*1e6
let i_dark_pa = -leak*1e12
echo "t_spike_us = $&t_spike_us"
echo "i_dark_pa = $&i_dark_pa"
.endc

.end
