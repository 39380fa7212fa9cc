* measure_vm_gm: output currents held at zero volts, from a second-order response of known peak
.param gm=5u f0=1meg q=2

vinp inp 0 dc 0 ac 0.5
vinm inm 0 dc 0 ac 0.5 180

* series rlc, resonant at f0 with quality q
ediff d 0 inp inm 1
r1 d n1 1k
l1 n1 n2 {q*1k/(6.283185307179586*f0)}
c1 n2 0 {1/(6.283185307179586*f0*q*1k)}

* each output gives gm times the response, of opposite signs
gp 0 outp n2 0 {gm}
gn 0 outm n2 0 {-gm}
voutp outp 0 0
voutm outm 0 0

.control
.include bench/measure/vm_gm.inc
.endc
.end
