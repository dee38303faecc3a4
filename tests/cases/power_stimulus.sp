* power bench stimulus: supply currents of known size
.param vdd=1.8 channel=15u reference=1u spike_level=0

vsupply supply_channel 0 {vdd}
ichannel supply_channel 0 {channel}
vbench supply_bench 0 {vdd}
ireference supply_bench 0 {reference}
vspike spike 0 {spike_level}
rspike spike 0 1meg

.tran 10n 9u
.end
