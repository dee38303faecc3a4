* calmspike node and supply while a request waits for its acknowledge

.include ../cells/tfs_channel.spice
.include fixtures.spice

* supplies
vsupply vdd 0 {vdd}
vbench supply 0 {vdd}
vlogic logic 0 {vdd}

* wake, then integrate from 2 us with no acknowledge
ven en_in 0 pulse(0 {vdd} 0.2u 1n 1n 1 2)
vreset reset_in 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vsense sense_in 0 pulse(0 {vdd} 0.2u 1n 1n 1 2)

* A reset level 40 mV above the threshold and 1 nA bring the crossing near
* 8 us on a ramp of 5 mV/us, so the photodiode is parked within microvolts
* of the threshold.
xreferences vreset vthreshold ibias 0 supply bench_references reset_volts={vthreshold+0.04} threshold_volts={vthreshold}
xdrive_en en_in en logic 0 bench_driver
xdrive_reset reset_in reset logic 0 bench_driver
xdrive_sense sense_in sense logic 0 bench_driver
xphotodiode pd 0 bench_photodiode iph=1n
xrequest req_n supply 0 bench_request
xdut vdd 0 ibias vreset vthreshold pd 0 en reset sense spike req_n tfs_channel

.tran 10n 18u
.save i(vsupply) v(req_n) v(xdut.xpixel.vint) v(xdut.xpixel.xoutput.second)

.meas tran request when v(req_n)={vdd/2} fall=1
.meas tran supply_integrating avg i(vsupply) from=2.5u to=3.5u
.meas tran supply_waiting avg i(vsupply) from=13u to=17.9u
.meas tran node_end find v(xdut.xpixel.vint) at=17.9u
.meas tran second_end find v(xdut.xpixel.xoutput.second) at=17.9u

* extra supply current while the request waits, and the node's distance past the threshold
* A request before 4 us or after 12 us voids the current figure.
.meas tran i_wait_extra_ua param='(supply_integrating-supply_waiting)*1e6/((request>4u)*(request<12u))'
.meas tran node_past_mv param='(vthreshold-node_end)*1e3'
.meas tran second_end_v param='second_end'

.end
