ac dec 40 100 10meg
let vout = v(outp) - v(outm)
let gain = db(vout)
meas ac flat find gain at=100
let drop = gain - flat
meas ac bw when drop=-3 fall=1
let bw_khz = bw/1000
print bw_khz
