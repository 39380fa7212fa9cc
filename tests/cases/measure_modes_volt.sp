* measure_modes_volt: known charges, gate edges and output currents at the times of bench modes_volt
* Window k of the six carries k times each pin's charge. The open gate falls in 100 ns and
* the closing one rises in 20 ns, from 1 V, so each gap reads 40 ns short of its setting.
.param qvcm=10f qinp=4f qinm=-6f peak=2.5u
+ trimvolt=5u voltpark=5.2u parkvolt=4.9u enlow=37.5u vmenlow=0.5u
.include tests/cases/measure_windows.inc

* vcm and the sensor pins, currents read as the bench reads them
vcm vcm 0 1.2
vsensep sinp 0 0
vsensem sinm 0 0
xtrimvcm vcm charge from=149u to=158u charge={qvcm}
xtriminp sinp charge from=149u to=158u charge={qinp}
xtriminm sinm charge from=149u to=158u charge={qinm}
xparkvcm vcm charge from=279u to=288u charge={2*qvcm}
xparkinp sinp charge from=279u to=288u charge={2*qinp}
xparkinm sinm charge from=279u to=288u charge={2*qinm}
xvoltvcm vcm charge from=319u to=328u charge={3*qvcm}
xvoltinp sinp charge from=319u to=328u charge={3*qinp}
xvoltinm sinm charge from=319u to=328u charge={3*qinm}
xlowvcm vcm charge from=336.5u to=340.5u charge={4*qvcm}
xlowinp sinp charge from=336.5u to=340.5u charge={4*qinp}
xlowinm sinm charge from=336.5u to=340.5u charge={4*qinm}
xhighvcm vcm charge from=356.5u to=378u charge={5*qvcm}
xhighinp sinp charge from=356.5u to=378u charge={5*qinp}
xhighinm sinm charge from=356.5u to=378u charge={5*qinm}
xvmvcm vcm charge from=521.5u to=531.5u charge={6*qvcm}
xvminp sinp charge from=521.5u to=531.5u charge={6*qinp}
xvminm sinm charge from=521.5u to=531.5u charge={6*qinm}

* level shifter outputs of s1 (ly_in) and s2 (ly_cm)
.subckt gates ground params: trimvolt=0 voltpark=0 parkvolt=0 enlow=0 vmenlow=0
vycm ly_cm ground pwl(0 1 150u 1 150.1u 0 {280u+voltpark} 0 {280.02u+voltpark} 1
+ 320u 1 320.1u 0 {338u+enlow} 0 {338.02u+enlow} 1 499u 1 499.1u 0 {528u+vmenlow} 0 {528.02u+vmenlow} 1)
vyin ly_in ground pwl(0 0 {150u+trimvolt} 0 {150.02u+trimvolt} 1 280u 1 280.1u 0
+ {320u+parkvolt} 0 {320.02u+parkvolt} 1 338u 1 338.1u 0 500u 0 500.02u 1 528u 1 528.1u 0)
.ends
xdut 0 gates trimvolt={trimvolt} voltpark={voltpark} parkvolt={parkvolt} enlow={enlow} vmenlow={vmenlow}

* output currents of a 10 kHz sine, read in series
voutp outp 0 0
voutm outm 0 0
ioutp 0 outp sin(0 {peak} 10k)
ioutm 0 outm sin(0 {-peak} 10k)

.control
tran 20n 535u 0 100n
.include bench/measure/modes_volt.inc
.endc
.end
