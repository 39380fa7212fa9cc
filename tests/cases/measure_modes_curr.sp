* measure_modes_curr: known charges, pin excursions and output currents at the times of bench modes_curr
* Window k of the three carries k times the vcm charge, and each pin peaks at its own height there.
.param qvcm=0.5p peak=-1u
+ powerupinp=10m powerupinm=-4m currparkinp=-2m currparkinm=1m parkcurrinp=3m parkcurrinm=-12m
.include tests/cases/measure_windows.inc

* vcm, its current read in series as the bench reads it
vcm vcm 0 1.2
vsensecm vcm vcm_pin 0
xtrim vcm_pin charge from=179u to=193u charge={qvcm}
xpark vcm_pin charge from=309u to=323u charge={2*qvcm}
xcurr vcm_pin charge from=349u to=363u charge={3*qvcm}

* input pins against vcm
xpowerupinp vcm inp1 excursion from=15u to=193u height={powerupinp}
xcurrparkinp inp1 inp2 excursion from=309u to=323u height={currparkinp}
xparkcurrinp inp2 inp excursion from=349u to=363u height={parkcurrinp}
xpowerupinm vcm inm1 excursion from=15u to=193u height={powerupinm}
xcurrparkinm inm1 inm2 excursion from=309u to=323u height={currparkinm}
xparkcurrinm inm2 inm excursion from=349u to=363u height={parkcurrinm}

* output currents of a 10 kHz sine, read in series
voutp outp 0 0
voutm outm 0 0
ioutp 0 outp sin(0 {peak} 10k)
ioutm 0 outm sin(0 {-peak} 10k)

.control
tran 20n 370u 0 100n
.include bench/measure/modes_curr.inc
.endc
.end
