* tfs_channel readout channel

.include tfs_bias.spice
.include tfs_pixel.spice

.subckt tfs_channel vdd vss ibias vreset vthreshold pd vpark en reset sense spike req_n

* bias lines
xbias vdd vss ibias en pbias pcas tfs_bias

* pixel
xpixel vdd vss pbias pcas vreset vthreshold pd vpark en reset sense spike req_n tfs_pixel

.ends tfs_channel
