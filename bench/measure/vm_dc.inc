dc vinp 1.3 1.4 0.05
let rx = -1/i(vrx)[1]
let ideal = 2/rx
let idiff = i(voutp) - i(voutm)
let gm = (idiff[2] - idiff[0])/(2*0.1)
let gm_uav = gm*1e6
let gm_error_pct = 100*(gm/ideal - 1)
print gm_uav gm_error_pct
