* measure_vm_ac: differential outputs of known gain and two real poles
.param gain=5 pole1=240k pole2=100meg

vinp inp 0 dc 0 ac 1
egain a 0 inp 0 {gain}
r1 a b 1k
c1 b 0 {1/(6.283185307179586e3*pole1)}
ebuffer c 0 b 0 1
r2 c outp 1k
c2 outp 0 {1/(6.283185307179586e3*pole2)}
einvert outm 0 outp 0 -1

.control
.include bench/measure/vm_ac.inc
.endc
.end
