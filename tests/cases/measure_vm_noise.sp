* measure_vm_noise: a resistor of known thermal noise in series with the input, then a noiseless gain
.param rnoise=10k gain=10
.option sparse

vinp sinp 0 dc 0 ac 1
rnoise sinp a {rnoise}
eoutp outp 0 a 0 {gain/2}
eoutm outm 0 a 0 {-gain/2}

.control
.include bench/measure/vm_noise.inc
.endc
.end
