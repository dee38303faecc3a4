* tfs_channel integration node capacitance bench

.include ../../cells/tfs_channel.spice
.include ../fixtures.spice

* supplies
vsupply vdd 0 {vdd}
vbench supply 0 {vdd}
vlogic logic 0 {vdd}

* wake, then integrate from 2 us
ven en_in 0 pulse(0 {vdd} 0.2u 1n 1n 1 2)
vreset reset_in 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vsense sense_in 0 pulse(0 {vdd} 0.2u 1n 1n 1 2)

* channel with its references and drivers
* An ideal 50 nA source stands for the photodiode, so the node capacitance
* leaves out the junction that a model bench adds back through pd.
xreferences vreset vthreshold ibias 0 supply bench_references
xdrive_en en_in en logic 0 bench_driver
xdrive_reset reset_in reset logic 0 bench_driver
xdrive_sense sense_in sense logic 0 bench_driver
xrequest req_n supply 0 bench_request
ilight pd 0 50n
xdut vdd 0 ibias vreset vthreshold pd 0 en reset sense spike req_n tfs_channel

.csparam half={vdd/2}

* The default 1 pS junction shunts would add about 5 pA to the node. At
* 1e-15 the operating point fails at slow_cold, so 10 fS leaves about 0.5 pA.
.options gmin=1e-14

.save v(reset) v(xdut.xpixel.vint) v(xdut.xpixel.outp) v(xdut.xpixel.outn) v(req_n)

.control
tran 0.5n 4.5u
meas tran release when v(reset)=half fall=1 from=1.5u
meas tran t_088 when v(xdut.xpixel.vint)=0.88 fall=1 from=1.5u
meas tran t_080 when v(xdut.xpixel.vint)=0.80 fall=1 from=1.5u
meas tran t_042 when v(xdut.xpixel.vint)=0.42 fall=1 from=1.5u
let before = release - 10n
meas tran held find v(xdut.xpixel.vint) at=before
meas tran outp_held find v(xdut.xpixel.outp) at=before
meas tran outn_held find v(xdut.xpixel.outn) at=before

* capacitance over the ramp, from 0.88 to 0.42 V
let c_node_ff = 50n*(t_042 - t_088)/0.46*1e15

* step that the reset switch leaves, with the early ramp extrapolated to the release
let early_slope = 0.08/(t_080 - t_088)
let start_level = 0.88 + early_slope*(t_088 - release)
let reset_step_mv = (start_level - held)*1000

* preamplifier output in reset, 0.5 V of overdrive
let swing_v = abs(outp_held - outn_held)

echo "c_node_ff = $&c_node_ff"
echo "reset_step_mv = $&reset_step_mv"
echo "swing_v = $&swing_v"
.endc

.end
