* measure_vm_thd: differential outputs of a 10 kHz sine with known harmonics, and a harmonic common to both
.param amplitude=0.25 second=0 third=0 common=0.05

vfundamental fundamental 0 sin(0 {amplitude} 10k)
vsecond second 0 sin(0 {second} 20k)
vthird third 0 sin(0 {third} 30k)
vcommon common 0 sin(0 {common} 20k)
boutp outp 0 v = 1.65 + v(fundamental) + v(second) + v(third) + v(common)
boutm outm 0 v = 1.65 - v(fundamental) + v(common)

.control
.include bench/measure/vm_thd.inc
.endc
.end
