* calmspike whole channel with its sequencer

.include ../cells/tfs_channel.spice
.include fixtures.spice

.param iph=10n

* supplies
vsupply vdd 0 {vdd}
vbench supply 0 {vdd}
vlogic logic 0 {vdd}

* clock, reset and start
vclock clock 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vreset_n reset_n 0 pwl(0 0 0.3u 0 0.301u {vdd})
vstart start 0 pwl(0 0 0.52u 0 0.521u {vdd} 1.02u {vdd} 1.021u 0)
vstop stop 0 0

* sequencer through Verilator
aresolve [clock reset_n start stop spike] [clock_d reset_n_d start_d stop_d spike_d] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
asequencer [clock_d reset_n_d start_d stop_d spike_d ack_d] [en_d reset_d sense_d req_d busy_d] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/tfs_sequencer_cosim.so"
adrive [en_d reset_d sense_d req_d busy_d ack_d] [en_in reset_in sense_in req busy ack] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)

* receiver answers a request after 300 ns
areceiver req_d ack_d receiver
.model receiver d_buffer(rise_delay=300n fall_delay=300n input_load=1e-12)

* channel with its references, drivers, photodiode and request row
* The channel sits at the top level as xdut, so that its inner nets keep
* the same probe names on the schematic and on the extracted macro.
xreferences vreset vthreshold ibias 0 supply bench_references
xdrive_en en_in en logic 0 bench_driver
xdrive_reset reset_in reset logic 0 bench_driver
xdrive_sense sense_in sense logic 0 bench_driver
xphotodiode pd 0 bench_photodiode iph={iph}
xrequest req_n supply 0 bench_request
xdut vdd 0 ibias vreset vthreshold pd 0 en reset sense spike req_n tfs_channel

.tran 5n 20u
.save v(reset) v(en) v(req_n) v(spike) v(req) v(ack) v(busy) v(xdut.xpixel.vint) v(pd)

* events of one frame
.meas tran release when v(reset)={vdd/2} fall=1
.meas tran request when v(req_n)={vdd/2} fall=1
.meas tran req_rise when v(req)={vdd/2} rise=1
.meas tran ack_rise when v(ack)={vdd/2} rise=1
.meas tran en_fall when v(en)={vdd/2} fall=1
.meas tran spike_end find v(spike) at=19.9u
.meas tran req_n_end find v(req_n) at=19.9u
.meas tran busy_end find v(busy) at=19.9u

* spike time, valid only if the frame ran in order and ended idle
.meas tran in_order param='(req_rise>request)*(ack_rise>req_rise)*(en_fall>ack_rise)'
.meas tran idle param='(spike_end<0.1*vdd)*(req_n_end>0.9*vdd)*(busy_end<0.1*vdd)'
.meas tran frame_done param='in_order*idle'
.meas tran t_spike_us param='(request-release)*1e6*in_order*idle'

* node and photodiode floor after the spike
.meas tran node_floor_v min v(xdut.xpixel.vint) from=2u to=19.9u
.meas tran pd_floor_v min v(pd) from=2u to=19.9u

.end
