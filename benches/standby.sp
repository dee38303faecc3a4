* calmspike power-down current

.include ../cells/tfs_channel.spice
.include fixtures.spice

* channel supplies apart, bench and logic on their own
vsupply_clear vdd_clear 0 {vdd}
vsupply_set vdd_set 0 {vdd}
vbench supply 0 {vdd}
vlogic logic 0 {vdd}

* frame, then power-down with reset held
ven en_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 4u {vdd} 4.001u 0)
vreset reset_in 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 4.2u 0 4.201u {vdd})
vsense sense_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 4u {vdd} 4.001u 0)

* one channel stays clear, the other spikes before power-down
xclear en_in reset_in sense_in spike_clear req_n_clear vdd_clear supply logic 0 bench_pixel iph=1p
xset en_in reset_in sense_in spike_set req_n_set vdd_set supply logic 0 bench_pixel iph=1u

.tran 10n 14u
.save i(vsupply_clear) i(vsupply_set) v(spike_clear) v(spike_set)

* both states before power-down
.meas tran spike_clear_before find v(spike_clear) at=3.9u
.meas tran spike_set_before find v(spike_set) at=3.9u
.meas tran states_ok param='(spike_clear_before<0.1*vdd)*(spike_set_before>0.9*vdd)'

* channel supply current after power-down
.meas tran supply_clear avg i(vsupply_clear) from=8u to=14u
.meas tran supply_set avg i(vsupply_set) from=8u to=14u
.meas tran i_clear_na param='-supply_clear*1e9'
.meas tran i_set_na param='-supply_set*1e9'
.meas tran i_pd_na param='max(i_clear_na,i_set_na)/states_ok'

.end
