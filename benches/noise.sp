* calmspike input-referred noise at balance

.include ../cells/tfs_channel.spice
.include fixtures.spice

* supplies
vsupply vdd 0 {vdd}
vbench supply 0 {vdd}
vlogic logic 0 {vdd}

* awake, node held at the threshold through the reset switch
ven en_in 0 {vdd}
vreset reset_in 0 {vdd}
vsense sense_in 0 {vdd}
vbalance balance 0 {vthreshold} ac 1
rbalance balance vreset 1k
xreferences unused vthreshold ibias 0 supply bench_references reset_volts={vthreshold} threshold_volts={vthreshold}
xdrive_en en_in en logic 0 bench_driver
xdrive_reset reset_in reset logic 0 bench_driver
xdrive_sense sense_in sense logic 0 bench_driver
xphotodiode pd 0 bench_photodiode iph=0
xrequest req_n supply 0 bench_request
xdut vdd 0 ibias vreset vthreshold pd 0 en reset sense spike req_n tfs_channel

* ngspice devices are silent in transient, so this is an estimate from .noise
* Output noise is referred to the input by the low-frequency gain, because the
* input-referred density grows without bound above the preamplifier's pole.
.control
setplot const
let gain = 0
ac dec 20 1k 1g
let gain[0] = abs(v(xdut.xpixel.outp,xdut.xpixel.outn)[0])
destroy $curplot
alter vbalance ac = 0
noise v(xdut.xpixel.outp,xdut.xpixel.outn) vbalance dec 20 1k 1g
setplot noise2
let vn_output_uvrms = onoise_total*1e6
let vn_input_uvrms = vn_output_uvrms/gain
print gain vn_output_uvrms vn_input_uvrms
.endc

.end
