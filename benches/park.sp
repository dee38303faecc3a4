* calmspike no request after the photodiode is parked

.include ../cells/tfs_channel.spice
.include fixtures.spice

* supplies
vsupply vdd 0 {vdd}
vbench supply 0 {vdd}
vlogic logic 0 {vdd}

* wake, integrate from 2 us, park at 10 us with the node about 0.1 V above the threshold
ven en_in 0 pulse(0 {vdd} 0.2u 1n 1n 1 2)
vreset reset_in 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vsense sense_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 10u {vdd} 10.001u 0)
xdrive_en en_in en logic 0 bench_driver
xdrive_reset reset_in reset logic 0 bench_driver
xdrive_sense sense_in sense logic 0 bench_driver

* threshold line steps 0.2 V up at 11 us, so the comparator trips on the frozen node
vreset_level reset_source 0 {vreset}
rreset reset_source vreset 1k
vthreshold_level threshold_source 0 pwl(0 {vthreshold} 11u {vthreshold} 11.001u {vthreshold+0.2})
rthreshold threshold_source vthreshold 10k
cthreshold vthreshold 0 1p
iref supply ibias 1u

xphotodiode pd 0 bench_photodiode iph=10n
xrequest req_n supply 0 bench_request
xdut vdd 0 ibias vreset vthreshold pd 0 en reset sense spike req_n tfs_channel

.tran 5n 14u
.save v(req_n) v(spike) v(xdut.xpixel.vint) v(vthreshold) v(xdut.xpixel.outp) v(xdut.xpixel.outn)

* the case is exercised only if the node is frozen above the old threshold and below the new one
.meas tran node_parked find v(xdut.xpixel.vint) at=10.9u
.meas tran threshold_after find v(vthreshold) at=13.9u
.meas tran decision_after find par('v(xdut.xpixel.outp)-v(xdut.xpixel.outn)') at=13.9u
.meas tran request_lowest min v(req_n) from=10u to=14u
.meas tran exercised param='(node_parked>vthreshold+0.02)*(node_parked<threshold_after-0.02)*(decision_after>0.05)'

* a request after parking, or a run that does not reach the case, counts as one
.meas tran late_request param='(request_lowest<vdd/2)+(1-exercised)'

.end
