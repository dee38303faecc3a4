* calmspike common-mode feedback loop gain

.include ../cells/tfs_bias.spice
.include ../cells/tfs_preamp.spice
.include ../cells/tfs_cmfb.spice
.include ../cells/tfs_output.spice
.include fixtures.spice

* supplies
vsupply vdd 0 {vdd}
vbench supply 0 {vdd}
vlogic logic 0 {vdd}

* awake, reset held so that the output stage is transparent
ven en_in 0 {vdd}
vreset reset_in 0 {vdd}
vsense sense_in 0 {vdd}
xdrive_en en_in en logic 0 bench_driver
xdrive_reset reset_in reset logic 0 bench_driver
xdrive_sense sense_in sense logic 0 bench_driver

* references
xreferences reset_line threshold ibias 0 supply bench_references reset_volts={vreset} threshold_volts={vthreshold}

* integration node held by the bench
vnode node 0 {vthreshold}

* blocks under test, loaded by the output stage and the request row
xbias vdd 0 ibias en pbias pcas tfs_bias
xpreamp vdd 0 threshold node outp outn preamp_gate pbias pcas_local en reset_line tfs_preamp
xcmfb vdd 0 outp outn threshold cmfb_drive pbias pcas_local en tfs_cmfb
xoutput vdd 0 outp outn pbias pcas pcas_local en reset sense spike req_n tfs_output
xrequest req_n supply 0 bench_request

* macro wiring between the blocks
* The loop is broken at vcmfb between the blocks, which the macro's flat
* extraction joins, so the blocks run as extracted cells and the tile's own
* wiring is added here. The values are the macro's extracted wiring on each
* net less the three blocks' own (macro bench, signoff sim at typical on
* commit 116ed30).
cwire_outp outp 0 18.1f
cwire_outn outn 0 17.4f
cwire_vcmfb preamp_gate 0 8.6f

* loop probe at vcmfb
* The 0 V source carries the voltage injection and the current source the
* current injection, with the loop closed in both runs.
vprobe preamp_gate cmfb_drive dc 0 ac 1
iprobe 0 cmfb_drive dc 0 ac 0

* node levels for the two cases
.csparam level_balance={vthreshold}
.csparam level_steered={vreset}

.control
save v(cmfb_drive) v(preamp_gate) i(vprobe)

* balance, voltage then current injection
alter vnode dc = level_balance
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 1k 10g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 10g

* steered, voltage then current injection
alter vnode dc = level_steered
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 1k 10g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 10g

* loop gain by Tian's double injection
* With the voltage injected, Tv = -v(cmfb_drive)/v(preamp_gate). With the
* current injected into cmfb_drive, Ti is the current into the error amplifier
* side over the current through vprobe into the load gates. Then
* T = (Tv*Ti - 1)/(Tv + Ti + 2), positive at low frequency.
let voltage_gain_balance = -ac1.v(cmfb_drive)/ac1.v(preamp_gate)
let current_gain_balance = (1 + ac2.i(vprobe))/(-ac2.i(vprobe))
let loop_balance = (voltage_gain_balance*current_gain_balance - 1)/(voltage_gain_balance + current_gain_balance + 2)
let voltage_gain_steered = -ac3.v(cmfb_drive)/ac3.v(preamp_gate)
let current_gain_steered = (1 + ac4.i(vprobe))/(-ac4.i(vprobe))
let loop_steered = (voltage_gain_steered*current_gain_steered - 1)/(voltage_gain_steered + current_gain_steered + 2)
let loop_balance_db = db(loop_balance)
let loop_balance_phase = 180/pi*cph(loop_balance)
let loop_steered_db = db(loop_steered)
let loop_steered_phase = 180/pi*cph(loop_steered)

* crossover and margin
meas ac unity_balance_hz when loop_balance_db=0 fall=1
meas ac phase_balance find loop_balance_phase when loop_balance_db=0 fall=1
meas ac unity_steered_hz when loop_steered_db=0 fall=1
meas ac phase_steered find loop_steered_phase when loop_steered_db=0 fall=1
meas ac balance_low_db find loop_balance_db at=1k
meas ac steered_low_db find loop_steered_db at=1k
let pm_balance_deg = 180 + phase_balance
let pm_steered_deg = 180 + phase_steered
let phase_margin_deg = min(pm_balance_deg, pm_steered_deg)
let dc_gain_balance_db = balance_low_db
let dc_gain_steered_db = steered_low_db
let unity_balance_mhz = unity_balance_hz/1e6
let unity_steered_mhz = unity_steered_hz/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "pm_balance_deg = $&pm_balance_deg"
echo "pm_steered_deg = $&pm_steered_deg"
echo "unity_balance_mhz = $&unity_balance_mhz"
echo "unity_steered_mhz = $&unity_steered_mhz"
echo "dc_gain_balance_db = $&dc_gain_balance_db"
echo "dc_gain_steered_db = $&dc_gain_steered_db"

* write the loop gain for the datasheet
set wr_singlescale
set wr_vecnames
wrdata cmfb_loop.txt loop_balance_db loop_balance_phase loop_steered_db loop_steered_phase
.endc

.end
