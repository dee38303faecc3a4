* calmspike enable to valid output at 20 mV overdrive

.include ../cells/tfs_channel.spice
.include fixtures.spice

* supplies
vsupply vdd 0 {vdd}
vbench supply 0 {vdd}
vlogic logic 0 {vdd}

* wake as the sequencer does, reset held and spike transparent
ven en_in 0 pulse(0 {vdd} 0.5u 1n 1n 1 2)
vreset reset_in 0 {vdd}
vsense sense_in 0 pulse(0 {vdd} 0.5u 1n 1n 1 2)

* one channel for each sign, no photocurrent
xabove en_in reset_in sense_in spike_above req_n_above vdd supply logic 0 bench_pixel iph=0 reset_volts={vthreshold+0.02} threshold_volts={vthreshold}
xbelow en_in reset_in sense_in spike_below req_n_below vdd supply logic 0 bench_pixel iph=0 reset_volts={vthreshold-0.02} threshold_volts={vthreshold}

* distance from the final rail, held at vdd until en
* Each channel must settle to its own rail: spike 0 above the threshold, 1 below.
bwrong_above wrong_above 0 v='v(xabove.en) > vdd/2 ? v(spike_above) : vdd'
bwrong_below wrong_below 0 v='v(xbelow.en) > vdd/2 ? vdd - v(spike_below) : vdd'

.tran 2n 3u
.save v(xabove.en) v(wrong_above) v(wrong_below) v(spike_above) v(spike_below)

.meas tran enable when v(xabove.en)={vdd/2} rise=1
.meas tran settled_above when v(wrong_above)={0.1*vdd} fall=last
.meas tran settled_below when v(wrong_below)={0.1*vdd} fall=last
.meas tran end_above find v(wrong_above) at=2.99u
.meas tran end_below find v(wrong_below) at=2.99u

* A channel that ends away from its rail reads as 1 ms.
.meas tran t_valid_us param='(max(settled_above,settled_below)-enable)*1e6+1e3*((end_above>0.1*vdd)+(end_below>0.1*vdd))'

* write the waveforms for the datasheet
* Batch mode runs a deck's .control block before its own analysis, so the block
* runs the transient itself and quits to avoid a second run.
.control
run
set wr_singlescale
set wr_vecnames
wrdata wakeup_waves.txt v(xabove.en) v(spike_above) v(spike_below)
quit
.endc

.end
