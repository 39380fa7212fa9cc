* curr state at 27 C with the code of the search, half-step unit out
* The sensors leave the pins, which stay on their 10 MOhm to vcm, and the
* loads are shorted, so the outputs are held at vmid.
option temp=27
alter vcode dc = $final_code
alter vstate dc = 1
alter vcurr dc = 1
alter rinp = 1e12
alter rinm = 1e12
alter rlp = 1
alter rlm = 1

* offset at the outputs with no input current, and the gain from a 0.5 uA step
dc iinp 0 0.5u 0.5u
let idiff = i(voutp) - i(voutm)
let gain = (idiff[1] - idiff[0])/(2*0.5u)
let curr_offset_out_na = 1e9*idiff[0]
let curr_offset_na = curr_offset_out_na/gain
print gain curr_offset_out_na curr_offset_na
