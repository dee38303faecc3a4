* calmspike spike-time error against 1 nA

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

* three channels
xpixel_1n en_in reset_in sense_in spike_1n req_n_1n vdd supply logic 0 bench_pixel iph=1n
xpixel_100n en_in reset_in sense_in spike_100n req_n_100n vdd supply logic 0 bench_pixel iph=100n
xpixel_300n en_in reset_in sense_in spike_300n req_n_300n vdd supply logic 0 bench_pixel iph=300n
xreplica 0 bench_replica

.tran 10n 140u
.save v(xpixel_1n.reset) v(xpixel_100n.reset) v(xpixel_300n.reset) v(req_n_1n) v(req_n_100n) v(req_n_300n) i(v.xreplica.vhold)

* spike times, reset release to request
.meas tran release_1n when v(xpixel_1n.reset)={vdd/2} fall=1
.meas tran release_100n when v(xpixel_100n.reset)={vdd/2} fall=1
.meas tran release_300n when v(xpixel_300n.reset)={vdd/2} fall=1
.meas tran request_1n when v(req_n_1n)={vdd/2} fall=1
.meas tran request_100n when v(req_n_100n)={vdd/2} fall=1
.meas tran request_300n when v(req_n_300n)={vdd/2} fall=1
.meas tran dark avg i(v.xreplica.vhold) from=2u to=100u

* errors of Iph*t against 1 nA
.meas tran t_spike_1n_us param='(request_1n-release_1n)*1e6'
.meas tran i_dark_pa param='-dark*1e12'
.meas tran error_100n_pct param='100*abs((100e-9-dark)*(request_100n-release_100n)/((1e-9-dark)*(request_1n-release_1n))-1)'
.meas tran error_300n_pct param='100*abs((300e-9-dark)*(request_300n-release_300n)/((1e-9-dark)*(request_1n-release_1n))-1)'

.end
