* core_follow: x_fb against y in both conveyors, x loaded by r_x
.include ip/core.spice
.include ip/bias.spice

* supplies and bias
vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
iref 0 iref 1u
rref iref 0 10meg
xbias iref vbn vbp vbpc vbnc vb34 idaca idacb icmp vdd 0 vdd 0 bias
vdac idaca 0 0
vdbc idacb 0 0
vcmp icmp 0 0

* y of each conveyor about 1.35 V, x and x_fb joined at the ends of r_x
.param vd=0
vya ya 0 {1.35+vd/2}
vyb yb 0 {1.35-vd/2}
* Each X sees only high-impedance drains and r_x to the other X, so only the
* conveyor loops set its level, and Newton's method from zero misses it. Both
* start at Y, where the loops hold them, and the nodeset is released before the
* operating point converges.
.nodeset v(ra)={1.35+vd/2} v(rb)={1.35-vd/2}
xdut ya ra ra op om vmid ra yb rb rb om op vmid rb vbp vbpc vbn vbnc vb34 vdd 0 core

* outputs held at mid-supply, current read in series
vop op vmid 0
vom om vmid 0

.control
.include bench/measure/core_follow.inc
.endc
.end
