* calmspike spike-time error at 100 pA against 1 nA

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

* The 1 nA channel is reset and parked at 150 us, long after its spike, so that
* its photocurrent does not drive the node below vss for the rest of the run.
vreset_bright reset_bright 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 150u 0 150.001u {vdd})
vsense_bright sense_bright 0 pwl(0 0 0.2u 0 0.201u {vdd} 150u {vdd} 150.001u 0)

xpixel_1n en_in reset_bright sense_bright spike_1n req_n_1n vdd supply logic 0 bench_pixel iph=1n
xpixel_100p en_in reset_in sense_in spike_100p req_n_100p vdd supply logic 0 bench_pixel iph=100p
xreplica 0 bench_replica

.tran 100n 1.4m
.save v(xpixel_1n.reset) v(xpixel_100p.reset) v(req_n_1n) v(req_n_100p) i(v.xreplica.vhold)

.meas tran release_1n when v(xpixel_1n.reset)={vdd/2} fall=1
.meas tran release_100p when v(xpixel_100p.reset)={vdd/2} fall=1
.meas tran request_1n when v(req_n_1n)={vdd/2} fall=1
.meas tran request_100p when v(req_n_100p)={vdd/2} fall=1
.meas tran dark avg i(v.xreplica.vhold) from=2u to=1m

* error of Iph*t against 1 nA
.meas tran i_dark_pa param='-dark*1e12'
.meas tran t_spike_100p_us param='(request_100p-release_100p)*1e6'
.meas tran error_100p_pct param='100*abs((100e-12-dark)*(request_100p-release_100p)/((1e-9-dark)*(request_1n-release_1n))-1)'

.end
