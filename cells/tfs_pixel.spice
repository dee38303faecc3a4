* tfs_pixel readout pixel

.include tfs_integrator.spice
.include tfs_preamp.spice
.include tfs_cmfb.spice
.include tfs_output.spice

.subckt tfs_pixel vdd vss pbias pcas vreset vthreshold pd vpark en reset sense spike req_n

* integration node
xintegrator vdd vss vreset pd vpark en reset sense spike vint tfs_integrator

* comparator
xpreamp vdd vss vthreshold vint outp outn vcmfb pbias pcas_local en vreset tfs_preamp
xcmfb vdd vss outp outn vthreshold vcmfb pbias pcas_local en tfs_cmfb
xoutput vdd vss outp outn pbias pcas pcas_local en reset sense spike req_n tfs_output

.ends tfs_pixel
