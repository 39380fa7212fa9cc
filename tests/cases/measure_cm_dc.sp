* measure_cm_dc: output currents of a known current gain
.param gain=-2 idd=35u

* supplies, each with a load of its own
vdd vdd 0 3.3
vddd vddd 0 1.2
iload vdd 0 {idd}
iloadd vddd 0 0.2u

iinp 0 sense 0
vsense sense 0 0

* each output gives the gain times the input current, read in series
fp 0 outp vsense {gain}
fm 0 outm vsense {-gain}
voutp outp 0 0
voutm outm 0 0

.control
.include bench/measure/cm_dc.inc
.endc
.end
