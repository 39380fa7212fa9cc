* measure_modes_retrim: known charges, pin excursions and done edges at the times of bench modes_retrim
* Window k of the four carries k times the vcm charge, and each pin peaks at its own height in
* its two windows. Done rises after the first trim and again in 2 us about the second done.
.param qvcm=0.5p level=1.2 seconddone={197.5u+142.5u}
+ retriminp=10m retriminm=-4m cmenlowinp=-2m cmenlowinm=3m
.include tests/cases/measure_windows.inc

* vcm, its current read in series as the bench reads it
vcm vcm 0 1.2
vsensecm vcm vcm_pin 0
xenlow vcm_pin charge from=176.5u to=181u charge={qvcm}
xenhigh vcm_pin charge from=196.5u to=233u charge={2*qvcm}
xretrim vcm_pin charge from=319u to=333u charge={3*qvcm}
xcmenlow vcm_pin charge from=351.5u to=361u charge={4*qvcm}

* input pins against vcm
xretriminp vcm inp1 excursion from=176.5u to=333u height={retriminp}
xcmenlowinp inp1 inp excursion from=351.5u to=382u height={cmenlowinp}
xretriminm vcm inm1 excursion from=176.5u to=333u height={retriminm}
xcmenlowinm inm1 inm excursion from=351.5u to=382u height={cmenlowinm}

* digital supply, and done from each trim
vddd vddd 0 pwl(0 0 10u {level})
vdone done 0 pwl(0 0 150u 0 150.1u {level} 178u {level} 178.1u 0 {seconddone-1u} 0 {seconddone+1u} {level})

.control
tran 20n 382u 0 100n
.include bench/measure/modes_retrim.inc
.endc
.end
