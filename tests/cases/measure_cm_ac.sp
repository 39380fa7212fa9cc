* measure_cm_ac: output currents of a known complex current gain, two real poles
.param gain=-2 pole1=1g pole2=1g inp=0.5 inm=0.5

* source currents read in series into 1 Ohm each
iinp 0 sensep dc 0 ac {inp}
iinm 0 sensem dc 0 ac {inm} 180
vsensep sensep inp 0
vsensem sensem inm 0
rinp inp 0 1
rinm inm 0 1

ediff d 0 inp inm 1
r1 d n1 1k
c1 n1 0 {1/(6.283185307179586e3*pole1)}
ebuffer b 0 n1 0 1
r2 b n2 1k
c2 n2 0 {1/(6.283185307179586e3*pole2)}

* each output gives half the gain times the response, read in series
gp 0 outp n2 0 {gain/2}
gn 0 outm n2 0 {-gain/2}
voutp outp 0 0
voutm outm 0 0

.control
.include bench/measure/cm_ac.inc
.endc
.end
