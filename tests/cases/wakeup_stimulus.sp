* wakeup bench stimulus: spike outputs that settle at set times
.param vdd=1.8 enable=0.5u above_end=0.8u below_end=1.1u above_final=0 below_final=1.8

* enable at a channel pin
.subckt fake_enable ground at=0.5u
venable en ground pwl(0 0 {at} 0 {at+1n} 1.8)
.ends

xabove 0 fake_enable at={enable}
xbelow 0 fake_enable at={enable}

* above: a start-up glitch, then its final level; below: rises late
vabove spike_above 0 pwl(0 0 {enable+0.1u} 0 {enable+0.101u} 1.8 {above_end} 1.8 {above_end+1n} {above_final})
vbelow spike_below 0 pwl(0 0 {below_end} 0 {below_end+1n} {below_final})

.tran 2n 3u
.end
