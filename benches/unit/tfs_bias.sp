* tfs_bias unit bench
.include ../../cells/tfs_bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
Vsupply vdd 0 {vdd}
Vlogic logic 0 {vdd}
Vreference reference 0 {vdd}
Vunit_supply unit_supply 0 {vdd}

* reference current
Ireference reference ibias 1u

* enable through a logic buffer
* on for 1 us, off until 4 us, then on again
Venable_in enable_in 0 pwl(0 0 0.1u 0 0.101u {vdd} 1u {vdd} 1.001u 0 4u 0 4.001u {vdd})
Xenable_buffer enable_in 0 0 logic logic en sky130_fd_sc_hd__buf_2

* cell under test
Xbias vdd 0 ibias en pbias pcas tfs_bias

* consumer gates on the bias lines
Cpbias_load pbias vdd 1p
Cpcas_load pcas vdd 1p

* unit source of the consumers
* drain at 0.9 V, then 0.4 V from 6 us, then vdd-0.45 from 7 us
Xunit_source unit_drain pbias unit_supply unit_supply sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xunit_cascode unit_out pcas unit_drain unit_supply sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vunit unit_out 0 pwl(0 0.9 6u 0.9 6.01u 0.4 7u 0.4 7.01u {vdd-0.45})

* gear avoids trapezoidal ringing in the current of an ideal drain source
.options method=gear
.save v(en) v(pbias) v(pcas) v(unit_drain) i(Vsupply) i(Vunit)
.save @m.xunit_source.msky130_fd_pr__pfet_01v8[vdsat]
.tran 2n 8u 0 2n

.control
run

* levels at the end of each drain step
meas tran unit_current_09 find i(Vunit) at=5.95u
meas tran unit_current_04 find i(Vunit) at=6.95u
meas tran unit_current_top find i(Vunit) at=7.95u
meas tran pbias_level find v(pbias) at=5.95u
meas tran pcas_level find v(pcas) at=5.95u
meas tran supply_current avg i(Vsupply) from=5u to=5.95u
meas tran standby_current avg i(Vsupply) from=3u to=3.99u
meas tran unit_drain_level find v(unit_drain) at=5.95u
meas tran unit_saturation find @m.xunit_source.msky130_fd_pr__pfet_01v8[vdsat] at=5.95u
meas tran supply_level find v(en) at=5.95u
let half_supply = supply_level / 2
meas tran t_enable when v(en)=$&half_supply rise=2

* settling after en rises at 4 us
* last sample outside 2% of the final unit current
let settled = unit_current_09
let window = (time gt t_enable) and (time lt 5.95u)
let outside = window and (abs(vunit#branch / settled - 1) gt 0.02)
let last_outside = vecmax(outside * time)

let i_unit_09 = unit_current_09 * 1e6
let i_unit_04 = unit_current_04 * 1e6
let i_unit_top = unit_current_top * 1e6
let i_vdd_ua = -supply_current * 1e6
let i_off_na = -standby_current * 1e9
let t_settle_us = (last_outside - t_enable) * 1e6
let unit_margin_v = supply_level - unit_drain_level - unit_saturation
echo i_unit_04 = $&i_unit_04
echo i_unit_09 = $&i_unit_09
echo i_unit_top = $&i_unit_top
echo pbias = $&pbias_level
echo pcas = $&pcas_level
echo i_vdd_ua = $&i_vdd_ua
echo i_off_na = $&i_off_na
echo t_settle_us = $&t_settle_us
echo unit_margin_v = $&unit_margin_v
.endc
.end
