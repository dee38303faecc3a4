* tfs_preamp gain, offset and supply rejection bench

.include ../../cells/tfs_bias.spice
.include ../../cells/tfs_preamp.spice
.include ../../cells/tfs_cmfb.spice

* supply, with meters for the two blocks
vsupply vdd 0 dc {vdd} ac 0
vmeter_preamp vdd preamp_supply 0
vmeter_cmfb vdd cmfb_supply 0

* enable
venable enable_source 0 {vdd}
renable enable_source en 1k

* bias cell from a 1 uA reference on its own supply
vreference_supply reference_supply 0 {vdd}
ireference reference_supply ibias 1u
xbias vdd 0 ibias en pbias pcas tfs_bias

* threshold line
vthreshold_source threshold_source 0 {vthreshold}
rthreshold threshold_source threshold 10k
cthreshold threshold 0 1p

* reset line, which holds the pair's n-well
vreset_source reset_source 0 {vreset}
rreset reset_source reset_line 1k

* integration node
* The series resistor is 1 Ohm while the node is driven and 1 GOhm while it
* floats on its capacitor, as it does during integration. The 130 fF leaves
* out the pair's own gate.
vnode node_source 0 dc {vthreshold} ac 0
rnode node_source node 1
cnode node 0 130f

* blocks under test
xpreamp preamp_supply 0 threshold node outp outn vcmfb pbias pcas en reset_line tfs_preamp
xcmfb cmfb_supply 0 outp outn threshold vcmfb pbias pcas en tfs_cmfb

* output stage input load
cload_p outp 0 10f
cload_n outn 0 10f

.control
save outp outn vmeter_preamp#branch vmeter_cmfb#branch

* operating point at balance
op
let vocm = (v(outp) + v(outn))/2
let output_offset = v(outp) - v(outn)

* supply current from a short transient
tran 1n 200n
meas tran preamp_current avg i(vmeter_preamp) from=100n to=200n
meas tran cmfb_current avg i(vmeter_cmfb) from=100n to=200n

* differential gain from the node
alter vnode ac = 1
ac dec 40 1k 10g
let gain = mag(v(outp) - v(outn))
let gain_db = db(v(outp) - v(outn))
meas ac gain_low find gain at=1k
let corner_db = gain_db[0] - 3
meas ac bandwidth_hz when gain_db=corner_db fall=1
meas ac gain_5mhz find gain at=5e6

* supply rejection with the node floating
alter vnode ac = 0
alter vsupply ac = 1
alter rnode = 1e9
ac dec 40 1k 10g
let ripple = mag(v(outp) - v(outn))
meas ac ripple_output find ripple at=5e6

* figures
* The offset is referred to the node and positive when the node trips above
* the threshold.
let bw_mhz = ac1.bandwidth_hz/1e6
let offset_mv = 1000*op1.output_offset/ac1.gain_low
let psr_output_db = 20*log10(ripple_output)
let psr_db = 20*log10(ripple_output/ac1.gain_5mhz)
let gain_vv = ac1.gain_low
let vocm = op1.vocm
let preamp_ua = tran1.preamp_current*1e6
let cmfb_ua = tran1.cmfb_current*1e6
let supply_ua = preamp_ua + cmfb_ua
echo "gain_vv = $&gain_vv"
echo "bw_mhz = $&bw_mhz"
echo "vocm = $&vocm"
echo "supply_ua = $&supply_ua"
echo "preamp_ua = $&preamp_ua"
echo "cmfb_ua = $&cmfb_ua"
echo "offset_mv = $&offset_mv"
echo "psr_output_db = $&psr_output_db"
echo "psr_db = $&psr_db"
.endc

.end
