* curr state with the code of the search, half-step unit out
alter vcode dc = $final_code
alter vstate dc = 1

* offset at the outputs with no input current, and the gain from 0.5 uA either way
dc iinp -0.5u 0.5u 0.5u
let idiff = i(voutp) - i(voutm)
let gain = (idiff[2] - idiff[0])/(2*1u)
let curr_offset_out_na = 1e9*idiff[1]
let curr_offset_na = curr_offset_out_na/gain
print gain curr_offset_out_na curr_offset_na
