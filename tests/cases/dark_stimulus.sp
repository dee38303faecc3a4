* dark bench stimulus with known crossing times
.param vdd=1.8 iph=1n release=2u request_1n=102u request_100p=1.002m leak=0
.param request_at={iph > 5e-10 ? request_1n : request_100p}

vsupply supply 0 {vdd}

* reset release at a channel pin
.subckt fake_pixel ground at=2u
vrelease reset ground pwl(0 1.8 {at} 1.8 {at+1n} 0)
.ends

* replica leaking a set current
.subckt fake_replica ground leak=0
vhold cathode ground 0
ileak cathode ground {leak}
.ends

* request of the current that the run sets
xpixel 0 fake_pixel at={release}
xreplica 0 fake_replica leak={leak}
vrequest req_n 0 pwl(0 1.8 {request_at} 1.8 {request_at+1n} 0)

.end
