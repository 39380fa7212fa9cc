* measure_core_follow: followers with a known error at each differential input
* Each error is set for vd of -0.3, 0 and 0.3 V.
.param vd=0 aminus=100u azero=-50u aplus=20u bminus=-30u bzero=10u bplus=60u
.param errora={vd < -0.1 ? aminus : vd > 0.1 ? aplus : azero}
.param errorb={vd < -0.1 ? bminus : vd > 0.1 ? bplus : bzero}

vya ya 0 {1.35+vd/2}
vyb yb 0 {1.35-vd/2}
vra ra ya {errora}
vrb rb yb {errorb}
rra ra 0 400k
rrb rb 0 400k

* outputs read in series
vop op 0 0
vom om 0 0
rop op 0 1
rom om 0 1

.control
.include bench/measure/core_follow.inc
.endc
.end
