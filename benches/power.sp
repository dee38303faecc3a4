* calmspike active power at 10 nA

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

xpixel en_in reset_in sense_in spike req_n vdd supply logic 0 bench_pixel iph=10n

.tran 10n 9u
.save i(vsupply) i(vbench) v(spike)

* channel and bench reference during integration
.meas tran channel avg i(vsupply) from=4u to=9u
.meas tran reference avg i(vbench) from=4u to=9u
.meas tran spike_during max v(spike) from=4u to=9u
.meas tran i_channel_ua param='-channel*1e6'
.meas tran p_active_uw param='-(channel+reference)*vdd*1e6/(spike_during<0.1*vdd)'

.end
