* calmspike bench fixtures

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* photodiode
* The 36 um2 junction gives about 40 fF at mid-ramp (0.65 V reverse).
.subckt bench_photodiode pd vss iph=1n
ilight pd vss {iph}
xjunction vss pd sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
.ends

* dark current replica
* Held at the ramp's mid-level, it leaks what the photodiode leaks on average, so that
* Iph is the source plus i(vhold).
.subckt bench_replica vss
vhold cathode vss 0.65
xjunction vss cathode sky130_fd_pr__diode_pw2nd_05v5 area=36 perim=24
.ends

* reference levels and bias current
.subckt bench_references vreset vthreshold ibias vss supply reset_volts=0.9 threshold_volts=0.4
vreset_level reset_source vss {reset_volts}
rreset reset_source vreset 1k
vthreshold_level threshold_source vss {threshold_volts}
rthreshold threshold_source vthreshold 10k
cthreshold vthreshold vss 1p
iref supply ibias 1u
.ends

* logic driver
.subckt bench_driver in out supply vss
xbuffer in vss vss supply supply out sky130_fd_sc_hd__buf_2
.ends

* request row pull-up
.subckt bench_request req_n supply vss
rpull supply req_n 50k
crow req_n vss 200f
.ends

* one channel with its bench
.subckt bench_pixel en_in reset_in sense_in spike req_n vdd supply logic vss iph=1n reset_volts=0.9 threshold_volts=0.4
xreferences vreset vthreshold ibias vss supply bench_references reset_volts={reset_volts} threshold_volts={threshold_volts}
xdrive_en en_in en logic vss bench_driver
xdrive_reset reset_in reset logic vss bench_driver
xdrive_sense sense_in sense logic vss bench_driver
xphotodiode pd vss bench_photodiode iph={iph}
xrequest req_n supply vss bench_request
xdut vdd vss ibias vreset vthreshold pd vss en reset sense spike req_n tfs_channel
.ends
