* current gain from the sine's peak and trough
let idiff = i(voutp) - i(voutm)
meas tran curr_peak find idiff at=225u
meas tran curr_trough find idiff at=275u
let gain = (curr_peak - curr_trough)/2/(2*0.5u)

* charge from the vcm pin during each change, in pC
* Each window opens 1 us before the first gate moves and closes 3 us after the last.
let ivcm = vsensecm#branch
meas tran trim_curr_vcm integ ivcm from=179u to=193u
meas tran curr_park_vcm integ ivcm from=309u to=323u
meas tran park_curr_vcm integ ivcm from=349u to=363u
let trim_curr_vcm_pc = 1e12*abs(trim_curr_vcm)
let curr_park_vcm_pc = 1e12*abs(curr_park_vcm)
let park_curr_vcm_pc = 1e12*abs(park_curr_vcm)

* input pin excursion from vcm, from the supply ramp's end through trim and each change
let excursion = 1000*max(abs(v(inp) - v(vcm)), abs(v(inm) - v(vcm)))
meas tran power_up_pin_mv max excursion from=15u to=193u
meas tran curr_park_pin_mv max excursion from=309u to=323u
meas tran park_curr_pin_mv max excursion from=349u to=363u

print gain trim_curr_vcm_pc curr_park_vcm_pc park_curr_vcm_pc
print power_up_pin_mv curr_park_pin_mv park_curr_pin_mv
