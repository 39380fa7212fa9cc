dc iinp -0.5u 0.5u 0.5u
let idiff = i(voutp) - i(voutm)
let gain = (idiff[2] - idiff[0])/(2*1u)
print gain
