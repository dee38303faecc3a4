* ripple bench stimulus: request time as a set function of the ripple phase
* The shift peaks at a phase of 60 ns, between the coarse steps, and falls off linearly.
.param vdd=1.8 phase=0 ripple=0.02 peak=100n sign=1
.param delay={ripple > 0 ? sign*peak*max(0, 1 - abs(phase - 60n)/100n) : 0}

vsupply supply 0 {vdd}

.subckt fake_pixel ground
vrelease reset ground pwl(0 1.8 2u 1.8 2.001u 0)
.ends

xpixel 0 fake_pixel
vrequest req_n 0 pwl(0 1.8 {12u + delay} 1.8 {12u + delay + 1n} 0)
.end
