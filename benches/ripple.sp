* calmspike spike-time shift under supply ripple at 10 nA

.include ../cells/tfs_channel.spice
.include fixtures.spice

.param phase=0 ripple=0.02

* channel and its logic drivers on the rippled rail
vsupply vdd 0 pulse({vdd-ripple/2} {vdd+ripple/2} {phase} 1n 1n 99n 200n)
vbench supply 0 {vdd}

* wake, then integrate from 2 us
ven en_in 0 pulse(0 {vdd} 0.2u 1n 1n 1 2)
vreset reset_in 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vsense sense_in 0 pulse(0 {vdd} 0.2u 1n 1n 1 2)

xpixel en_in reset_in sense_in spike req_n vdd supply vdd 0 bench_pixel iph=10n

.save v(supply) v(xpixel.reset) v(req_n)

.control
* Vectors live in the constants plot, because every transient is destroyed once measured.
setplot const
let half = 0
let t_flat = 0
let period = 200e-9
let shifts = vector(16)*0
let phases = vector(16)*0
let offsets = vector(8)
let offsets[0] = -12e-9
let offsets[1] = -9e-9
let offsets[2] = -6e-9
let offsets[3] = -3e-9
let offsets[4] = 3e-9
let offsets[5] = 6e-9
let offsets[6] = 9e-9
let offsets[7] = 12e-9

* spike time without ripple
alterparam ripple=0
reset
tran 2n 14u
let half[0] = v(supply)[0]/2
meas tran release when v(xpixel.reset)=half fall=1
meas tran request when v(req_n)=half fall=1
let t_flat[0] = request - release
destroy $curplot
print t_flat

* eight phases over one ripple period
let k = 0
while k < 8
  let phases[k] = k*period/8
  let ph = phases[k]
  alterparam ripple=0.02
  alterparam phase=$&ph
  reset
  tran 2n 14u
  meas tran release when v(xpixel.reset)=half fall=1
  meas tran request when v(req_n)=half fall=1
  let shifts[k] = 100*(request - release - t_flat)/t_flat
  destroy $curplot
  let k = k + 1
end

* worst phase by magnitude
let worst = 0
let k = 1
while k < 8
  if abs(shifts[k]) > abs(shifts[worst])
    let worst = k
  end
  let k = k + 1
end

* eight more, 3 ns apart around it
let k = 0
while k < 8
  let ph = phases[worst] + offsets[k]
  if ph < 0
    let ph = ph + period
  end
  let phases[k+8] = ph
  alterparam phase=$&ph
  reset
  tran 2n 14u
  meas tran release when v(xpixel.reset)=half fall=1
  meas tran request when v(req_n)=half fall=1
  let shifts[k+8] = 100*(request - release - t_flat)/t_flat
  destroy $curplot
  let k = k + 1
end
print phases shifts

* worst shift by magnitude
let shift_pct = 0
let k = 0
while k < 16
  if abs(shifts[k]) > shift_pct
    let shift_pct = abs(shifts[k])
  end
  let k = k + 1
end
print shift_pct

* write shift against phase for the datasheet
setplot new
let phase_time = const.phases
let shift_percent = const.shifts
set wr_singlescale
set wr_vecnames
wrdata ripple_shift.txt shift_percent
.endc

.end
