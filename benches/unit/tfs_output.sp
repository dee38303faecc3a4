* tfs_output unit bench

.include ../../cells/tfs_bias.spice
.include ../../cells/tfs_output.spice

* logic driver
.subckt driver in out vdd vss
xfirst_up middle in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_down middle in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsecond_up out middle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsecond_down out middle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* supplies
vcell vdd_cell 0 {vdd}
vlogic vdd_logic 0 {vdd}
vbias vdd_bias 0 {vdd}
vpull vdd_pull 0 {vdd}

* logic sequence
ven en_source 0 pwl(0 0 0.1u 0 0.101u {vdd} 2u {vdd} 2.001u 0 3.8u 0 3.801u {vdd} 8.7u {vdd} 8.701u 0)
vreset reset_source 0 pwl(0 {vdd} 1.15u {vdd} 1.151u 0 1.8u 0 1.801u {vdd} 4.6u {vdd} 4.601u 0 7.9u 0 7.901u {vdd} 8.1u {vdd} 8.101u 0 8.7u 0 8.701u {vdd})
vsense sense_source 0 pwl(0 0 0.1u 0 0.101u {vdd} 2u {vdd} 2.001u 0 3.8u 0 3.801u {vdd} 7.7u {vdd} 7.701u 0 8.5u 0 8.501u {vdd} 8.7u {vdd} 8.701u 0)
xen_driver en_source en vdd_logic 0 driver
xreset_driver reset_source reset vdd_logic 0 driver
xsense_driver sense_source sense vdd_logic 0 driver

* bias
* The extra load stands for the gates of the other consumers.
ireference vdd_bias ibias 1u
xbias vdd_bias 0 ibias en pbias pcas tfs_bias
cpbias_load pbias vdd_bias 0.3p
cpcas_load pcas vdd_bias 0.3p
* the preamplifier's and CMFB's eight cascode gates, switched with this stage's own
cpcas_local_load pcas_local vdd_cell 0.1p

* preamplifier outputs
* Each side moves by half the difference around the threshold level.
* The fast ramp crosses at 1.4 us at 5 mV/ns, the slow one at 6.9 us at 50 uV/ns.
vdifference drive 0 pwl(0 0.2 0.95u 0.2 0.951u -0.5 1.3u -0.5 1.5u 0.5 1.6u 0.5 1.601u -0.5 3.6u -0.5 3.601u -0.2 4.8u -0.2 4.801u -0.1 4.9u -0.1 7.4u 0.025 7.9u 0.025 7.901u -0.5 8.2u -0.5 8.201u 0.5)
eplus plus_source 0 value={vthreshold + v(drive)/2}
eminus minus_source 0 value={vthreshold - v(drive)/2}
rplus plus_source inp 170k
rminus minus_source inn 170k
* preamplifier output node without this stage
cplus inp 0 10f
cminus inn 0 10f
edifference difference 0 inp inn 1

* request row and spike load
rpull vdd_pull req_n 50k
crow req_n 0 200f
cspike spike 0 10f

* device under test
xoutput vdd_cell 0 inp inn pbias pcas pcas_local en reset sense spike req_n tfs_output

.csparam half={vdd/2}
.csparam full={vdd}

.control
save v(spike) v(req_n) v(difference) i(vcell)

* lag at 5 mV/ns
* The first 1.6 us run on a fine step, because a 1 ns step misplaces the edge by about 0.3 ns.
tran 0.01n 1.6u 0 0.1n
meas tran cross_fast when v(difference)=0 rise=1 from=1.3u to=1.5u
meas tran fall_fast when v(req_n)=half fall=1 from=1.3u to=1.6u
let lag_fast_ns = (fall_fast - cross_fast)*1e9
let lag_fast_source_ns = (fall_fast - 1.4u)*1e9

* whole sequence
tran 0.1n 10.2u 0 1n

* lag at 50 uV/ns
let lag_fast_ns = tran1.lag_fast_ns
let lag_fast_source_ns = tran1.lag_fast_source_ns
meas tran cross_slow when v(difference)=0 rise=1 from=4.9u to=7.4u
meas tran fall_slow when v(req_n)=half fall=1 from=4.9u to=7.7u
let lag_slow_ns = (fall_slow - cross_slow)*1e9
let lag_slow_source_ns = (fall_slow - 6.9u)*1e9

* fast lag beyond the input offset, read from the slow lag at a hundredth of the rate
let lag_excess_ns = lag_fast_ns - lag_slow_ns/100

* wake-up, decision 1 then decision 0
* the bias is taken as valid 0.35 us after en
meas tran spike_last_edge when v(spike)=half cross=last from=0.1u to=0.9u
let wake_one_us = (spike_last_edge - 0.1u)*1e6
meas tran wake_zero_spike_max max v(spike) from=4.15u to=4.6u

* standby from both latch states
meas tran supply_zero avg i(vcell) from=2.5u to=3.5u
meas tran supply_one avg i(vcell) from=9.2u to=10.2u
let i_standby_zero_na = -supply_zero*1e9
let i_standby_one_na = -supply_one*1e9
let zero_larger = i_standby_zero_na gt i_standby_one_na
let i_standby_na = zero_larger*i_standby_zero_na + (1 - zero_larger)*i_standby_one_na

* active supply, integrating and decided
meas tran supply_integrate avg i(vcell) from=4.7u to=4.8u
meas tran supply_decided avg i(vcell) from=7.5u to=7.6u
let i_active_ua = -supply_integrate*1e6
let i_decided_ua = -supply_decided*1e6

* truth table
meas tran spike_power_down find v(spike) at=0.09u
meas tran spike_transparent_one find v(spike) at=0.9u
meas tran spike_transparent_zero find v(spike) at=1.1u
meas tran spike_armed find v(spike) at=1.25u
meas tran spike_set find v(spike) at=1.55u
meas tran spike_hold find v(spike) at=1.75u
meas tran spike_cleared find v(spike) at=1.95u
meas tran spike_parked_hold find v(spike) at=7.85u
meas tran spike_reset find v(spike) at=8.05u
meas tran spike_parked find v(spike) at=8.45u
meas tran spike_sense find v(spike) at=8.65u
meas tran spike_disabled find v(spike) at=8.85u
meas tran request_armed find v(req_n) at=1.25u
meas tran request_set find v(req_n) at=1.55u
meas tran request_hold find v(req_n) at=1.75u
meas tran request_cleared find v(req_n) at=1.95u
meas tran request_parked find v(req_n) at=8.45u
meas tran request_sense find v(req_n) at=8.65u
meas tran request_disabled find v(req_n) at=8.85u

* count wrong levels, a 1 above 0.9 vdd and a 0 below 0.1 vdd
let high = 0.9*full
let low = 0.1*full
let wrong = (spike_power_down gt low) + (spike_transparent_one lt high)
let wrong = wrong + (spike_transparent_zero gt low) + (spike_armed gt low)
let wrong = wrong + (spike_set lt high) + (spike_hold lt high) + (spike_cleared gt low)
let wrong = wrong + (spike_parked_hold lt high) + (spike_reset gt low) + (spike_parked gt low)
let wrong = wrong + (spike_sense lt high) + (spike_disabled gt low)
let wrong = wrong + (request_armed lt high) + (request_set gt low) + (request_hold gt low)
let wrong = wrong + (request_cleared lt high) + (request_parked lt high)
let wrong = wrong + (request_sense gt low) + (request_disabled lt high)
let wrong = wrong + (wake_zero_spike_max gt low)
let truth_table_failures = wrong

echo "lag_fast_ns = $&lag_fast_ns"
echo "lag_fast_source_ns = $&lag_fast_source_ns"
echo "lag_slow_ns = $&lag_slow_ns"
echo "lag_excess_ns = $&lag_excess_ns"
echo "lag_slow_source_ns = $&lag_slow_source_ns"
echo "wake_one_us = $&wake_one_us"
echo "wake_zero_spike_max_v = $&wake_zero_spike_max"
echo "i_standby_zero_na = $&i_standby_zero_na"
echo "i_standby_one_na = $&i_standby_one_na"
echo "i_standby_na = $&i_standby_na"
echo "i_active_ua = $&i_active_ua"
echo "i_decided_ua = $&i_decided_ua"
echo "request_low_v = $&request_set"
echo "truth_table_failures = $&truth_table_failures"
.endc

.end
