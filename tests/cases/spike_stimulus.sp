* spike bench stimulus with known crossing times
.param vdd=1.8 release=2u request_1n=102u request_100n=3.03u request_300n=2.35u leak=0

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

xpixel_1n 0 fake_pixel at={release}
xpixel_100n 0 fake_pixel at={release}
xpixel_300n 0 fake_pixel at={release}
xreplica 0 fake_replica leak={leak}
vrequest_1n req_n_1n 0 pwl(0 1.8 {request_1n} 1.8 {request_1n+1n} 0)
vrequest_100n req_n_100n 0 pwl(0 1.8 {request_100n} 1.8 {request_100n+1n} 0)
vrequest_300n req_n_300n 0 pwl(0 1.8 {request_300n} 1.8 {request_300n+1n} 0)

.end
