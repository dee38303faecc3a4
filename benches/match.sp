* calmspike spike time at 1 nA for mismatch

.include ../cells/tfs_channel.spice
.include fixtures.spice

* supplies
vsupply vdd 0 {vdd}
vbench supply 0 {vdd}
vlogic logic 0 {vdd}

* wake, then integrate from 2 us
ven en_in 0 pulse(0 {vdd} 0.2u 1n 1n 1 2)
vreset reset_in 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vsense sense_in 0 pulse(0 {vdd} 0.2u 1n 1n 1 2)

xpixel en_in reset_in sense_in spike req_n vdd supply logic 0 bench_pixel iph=1n

.tran 20n 130u
* The default 1 pS junction shunts would add about 5 pA to the node. At
* 1e-15 the operating point fails at slow_cold, so 10 fS leaves about 0.5 pA.
.options gmin=1e-14

.save v(xpixel.reset) v(req_n)

.meas tran release when v(xpixel.reset)={vdd/2} fall=1
.meas tran request when v(req_n)={vdd/2} fall=1
.meas tran t_spike_us param='(request-release)*1e6'

.end
