* standby bench stimulus: supply currents of known size
.param vdd=1.8 clear=20n set=35n clear_spike=0 set_spike=1.8

vsupply_clear supply_clear 0 {vdd}
iclear supply_clear 0 {clear}
vsupply_set supply_set 0 {vdd}
iset supply_set 0 {set}
vspike_clear spike_clear 0 {clear_spike}
vspike_set spike_set 0 {set_spike}
rclear spike_clear 0 1meg
rset spike_set 0 1meg

.tran 10n 14u
.end
