dc iinp -0.5u 0.5u 0.5u
let idiff = i(voutp) - i(voutm)
let gain = (idiff[2] - idiff[0])/(2*1u)
print gain

* vdd and vddd current with no input current, the reference's own apart
let idd_curr_ua = -1e6*(vdd#branch[1] + vddd#branch[1])
print idd_curr_ua
