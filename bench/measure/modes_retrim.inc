* charge from the vcm pin during each change, in pC
* Each window opens 1 us before the first gate moves and closes 3 us after the last.
let ivcm = vsensecm#branch
meas tran en_low_vcm integ ivcm from=176.5u to=181u
meas tran en_high_vcm integ ivcm from=196.5u to=233u
meas tran retrim_curr_vcm integ ivcm from=319u to=333u
meas tran cm_en_low_vcm integ ivcm from=351.5u to=361u
let en_low_vcm_pc = 1e12*abs(en_low_vcm)
let en_high_vcm_pc = 1e12*abs(en_high_vcm)
let retrim_curr_vcm_pc = 1e12*abs(retrim_curr_vcm)
let cm_en_low_vcm_pc = 1e12*abs(cm_en_low_vcm)

* input pin excursion from vcm through the retrim and back to curr
let excursion = 1000*max(abs(v(inp) - v(vcm)), abs(v(inm) - v(vcm)))
meas tran retrim_pin_mv max excursion from=176.5u to=333u
* and from cm falling through en low to the end
meas tran cm_en_low_pin_mv max excursion from=351.5u to=382u

* clock cycles from the second enable to done, at the controller's threshold of half vddd
let level = vecmax(v(vddd))
let half = level/2
set half = "$&half"
meas tran tretrim when v(done)=$half rise=2
let retrim_cycles = (tretrim - 197.5u)/10u

print en_low_vcm_pc en_high_vcm_pc retrim_curr_vcm_pc retrim_pin_mv retrim_cycles cm_en_low_vcm_pc cm_en_low_pin_mv
