* calmspike pixel with en low while the shared bias runs

.include ../cells/tfs_bias.spice
.include ../cells/tfs_pixel.spice
.include fixtures.spice

* bias and each pixel on a supply of its own
vsupply_bias vdd_bias 0 {vdd}
vsupply_outside vdd_outside 0 {vdd}
vsupply_served vdd_served 0 {vdd}
vbench supply 0 {vdd}
vlogic logic 0 {vdd}

* row sequence
* The bias wakes at 0.1 us and stays on. The row holds reset to 2 us, keeps
* sense high from 0.2 us, and pulses reset for 1.6 us every 4 us from 6 us,
* as the next frames of the other pixels would.
vbias_en bias_en_in 0 pwl(0 0 0.1u 0 0.101u {vdd})
vreset reset_in 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 6u 0 6.001u {vdd} 7.6u {vdd} 7.601u 0
+ 10u 0 10.001u {vdd} 11.6u {vdd} 11.601u 0 14u 0 14.001u {vdd} 15.6u {vdd} 15.601u 0
+ 18u 0 18.001u {vdd} 19.6u {vdd} 19.601u 0)
vsense sense_in 0 pwl(0 0 0.2u 0 0.201u {vdd})

* one pixel outside the region, one served
* The served pixel wakes at 0.2 us, spikes at 1 uA just after 2 us and is
* powered down on its acknowledge at 3 us, which clears its latch.
ven_outside en_outside_in 0 0
ven_served en_served_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 3u {vdd} 3.001u 0)

* drivers
xdrive_bias bias_en_in bias_en logic 0 bench_driver
xdrive_reset reset_in reset logic 0 bench_driver
xdrive_sense sense_in sense logic 0 bench_driver
xdrive_outside en_outside_in en_outside logic 0 bench_driver
xdrive_served en_served_in en_served logic 0 bench_driver

* shared references and bias
xreferences vreset vthreshold ibias 0 supply bench_references reset_volts={vreset} threshold_volts={vthreshold}
xbias vdd_bias 0 ibias bias_en pbias pcas tfs_bias

* pixels
xphotodiode_outside pd_outside 0 bench_photodiode iph=1u
xphotodiode_served pd_served 0 bench_photodiode iph=1u
xrequest_outside req_n_outside supply 0 bench_request
xrequest_served req_n_served supply 0 bench_request
xoutside vdd_outside 0 pbias pcas vreset vthreshold pd_outside 0 en_outside reset sense spike_outside req_n_outside tfs_pixel
xserved vdd_served 0 pbias pcas vreset vthreshold pd_served 0 en_served reset sense spike_served req_n_served tfs_pixel

.tran 10n 20u
.save i(vsupply_outside) i(vsupply_served) v(spike_served) v(req_n_served) v(reset)
.save v(xoutside.vint) v(xserved.vint) v(pd_outside) v(pd_served)

* the served pixel spiked before its power-down
.meas tran served_spike find v(spike_served) at=2.9u
.meas tran exercised param='served_spike>0.9*vdd'

* supply current over three reset periods, well after the power-down
.meas tran supply_outside avg i(vsupply_outside) from=8u to=20u
.meas tran supply_served avg i(vsupply_served) from=8u to=20u
.meas tran i_off_outside_na param='-supply_outside*1e9'
.meas tran i_off_served_na param='-supply_served*1e9'
.meas tran i_off_na param='max(i_off_outside_na,i_off_served_na)/exercised'

* node and photodiode levels over the same periods, the lower pixel of the two
.meas tran node_outside_low min v(xoutside.vint) from=8u to=20u
.meas tran node_served_low min v(xserved.vint) from=8u to=20u
.meas tran node_outside_high max v(xoutside.vint) from=8u to=20u
.meas tran node_served_high max v(xserved.vint) from=8u to=20u
.meas tran pd_outside_low min v(pd_outside) from=8u to=20u
.meas tran pd_served_low min v(pd_served) from=8u to=20u
.meas tran node_held_v param='min(node_outside_low,node_served_low)'
.meas tran node_high_v param='max(node_outside_high,node_served_high)'
.meas tran pd_parked_v param='min(pd_outside_low,pd_served_low)'

* lowest node of the served pixel from its spike to the end
.meas tran node_served_floor_v min v(xserved.vint) from=2u to=20u

.end
