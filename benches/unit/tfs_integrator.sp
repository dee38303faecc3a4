* tfs_integrator unit bench
.include ../../cells/tfs_integrator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* photodiode junction of about 40 fF at 0.65 V
.param photodiode_area=38.4 photodiode_perimeter=24.8

* supplies
Vsupply vdd 0 {vdd}
Vlogic logic 0 {vdd}

* static logic levels through buffers
Vhigh_in high_in 0 {vdd}
Vlow_in low_in 0 0
Xhigh_buffer high_in 0 0 logic logic high sky130_fd_sc_hd__buf_2
Xlow_buffer low_in 0 0 logic logic low sky130_fd_sc_hd__buf_2

* reset released at 1 us
Vreset_in reset_in 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Xreset_buffer reset_in 0 0 logic logic reset_pulse sky130_fd_sc_hd__buf_2

* reset switch resistance at 0.9 V
Vron_reset_level ron_reset_level 0 {vreset}
Rron_reset_source ron_reset_level ron_reset_vreset 1k
Xron_reset vdd 0 ron_reset_vreset ron_reset_pd 0 high high low low ron_reset_vint tfs_integrator
Iron_reset ron_reset_vint 0 1u

* reset switch resistance at 0.4 V
Vron_low_level ron_low_level 0 {vthreshold}
Rron_low_source ron_low_level ron_low_vreset 1k
Xron_low vdd 0 ron_low_vreset ron_low_pd 0 high high low low ron_low_vint tfs_integrator
Iron_low ron_low_vint 0 1u

* sense switch resistance at 0.9 V
Vron_sense_level ron_sense_level 0 {vreset}
Rron_sense_source ron_sense_level ron_sense_vreset 1k
Vron_sense_pd ron_sense_pd 0 {vreset}
Xron_sense vdd 0 ron_sense_vreset ron_sense_pd 0 high low high low ron_sense_vint tfs_integrator
Iron_sense ron_sense_vint 0 1u

* reset level under 100 nA
Vsag_level sag_level 0 {vreset}
Rsag_source sag_level sag_vreset 1k
Xsag vdd 0 sag_vreset sag_pd 0 high high high low sag_vint tfs_integrator
Isag_photo sag_pd 0 100n
Xsag_junction 0 sag_pd sky130_fd_pr__diode_pw2nd_05v5 area={photodiode_area} perim={photodiode_perimeter}

* node leakage while integrating
* The node is forced and swept, and the photodiode is left off, because its
* own reverse current counts as photocurrent.
Vleak_level leak_level 0 {vreset}
Rleak_source leak_level leak_vreset 1k
Xleak vdd 0 leak_vreset leak_pd 0 high low high low leak_vint tfs_integrator
Vleak_node leak_vint 0 {vreset}

* ramp at 10 nA
Vramp_level ramp_level 0 {vreset}
Rramp_source ramp_level ramp_vreset 1k
Xramp vdd 0 ramp_vreset ramp_pd 0 high reset_pulse high low ramp_vint tfs_integrator
Iramp_photo ramp_pd 0 10n
Xramp_junction 0 ramp_pd sky130_fd_pr__diode_pw2nd_05v5 area={photodiode_area} perim={photodiode_perimeter}

* reset release without photocurrent
Vdark_level dark_level 0 {vreset}
Rdark_source dark_level dark_vreset 1k
Xdark vdd 0 dark_vreset dark_pd 0 high reset_pulse high low dark_vint tfs_integrator
Xdark_junction 0 dark_pd sky130_fd_pr__diode_pw2nd_05v5 area={photodiode_area} perim={photodiode_perimeter}

* junction shunts of 1 pS would swamp picoampere leakage
.options gmin=1e-15 method=gear
.save v(ron_reset_vreset) v(ron_reset_vint) v(ron_low_vreset) v(ron_low_vint)
.save v(ron_sense_pd) v(ron_sense_vint) v(sag_level) v(sag_vint) i(Vleak_node)
.save v(ramp_vint) v(dark_vint) v(reset_pulse)

.control
op
let ron_reset_kohm = (v(ron_reset_vreset) - v(ron_reset_vint)) / 1u / 1k
let ron_low_kohm = (v(ron_low_vreset) - v(ron_low_vint)) / 1u / 1k
let ron_sense_kohm = (v(ron_sense_pd) - v(ron_sense_vint)) / 1u / 1k
let sag_100n_mv = (v(sag_level) - v(sag_vint)) * 1000
echo ron_reset_kohm = $&ron_reset_kohm
echo ron_low_kohm = $&ron_low_kohm
echo ron_sense_kohm = $&ron_sense_kohm
echo sag_100n_mv = $&sag_100n_mv

dc Vleak_node 0.4 0.9 0.05
let i_leak_pa = vecmax(abs(i(Vleak_node))) * 1e12
let i_leak_04_pa = i(Vleak_node)[0] * 1e12
let i_leak_09_pa = i(Vleak_node)[10] * 1e12
echo i_leak_pa = $&i_leak_pa
echo i_leak_04_pa = $&i_leak_04_pa
echo i_leak_09_pa = $&i_leak_09_pa

tran 10n 8u 0 10n
meas tran t_08 when v(ramp_vint)=0.8 fall=1
meas tran t_05 when v(ramp_vint)=0.5 fall=1
meas tran dark_before find v(dark_vint) at=0.95u
meas tran dark_after find v(dark_vint) at=1.2u
let c_node_ff = 10n * (t_05 - t_08) / 0.3 * 1e15
let injection_mv = (dark_after - dark_before) * 1000
echo c_node_ff = $&c_node_ff
echo injection_mv = $&injection_mv
.endc
.end
