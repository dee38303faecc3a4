* tfs_channel readout channel

.include tfs_bias.spice
.include tfs_integrator.spice
.include tfs_preamp.spice
.include tfs_cmfb.spice
.include tfs_output.spice

.subckt tfs_channel vdd vss ibias vreset vthreshold pd vpark en reset sense spike req_n

* bias lines
xbias vdd vss ibias en pbias pcas tfs_bias

* integration node
xintegrator vdd vss vreset pd vpark reset sense spike vint tfs_integrator

* comparator
xpreamp vdd vss vthreshold vint outp outn vcmfb pbias pcas en vreset tfs_preamp
xcmfb vdd vss outp outn vthreshold vcmfb pbias pcas en tfs_cmfb
xoutput vdd vss outp outn pbias pcas en reset sense spike req_n tfs_output

.ends
