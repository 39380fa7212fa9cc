tran 0.2u 300u 0 0.2u
linearize v(outp) v(outm)
let vout = v(outp) - v(outm)
wrdata vm_thd.txt vout
