* measure_power: supplies of known current in each state

vdd vdd 0 3.3
vddd vddd 0 pwl(0 0 4u 1.2)
idd vdd 0 pwl(0 0 4u 30u 100u 30u 101u 36u 172u 36u 173u 20n 395u 20n 396u 300n)
iddd vddd 0 pwl(0 0 4u 0.5u 172u 0.5u 173u 2n 395u 2n 396u 0)

* reference taking 0.93 uA
vreference refsource 0 0.8
vsenseref refsource iref 0
iloadref iref 0 0.93u

.control
tran 0.1u 500u 0 0.1u
.include bench/measure/power.inc
.endc
.end
