* gm as in vm_dc, each output's current per volt of differential input
ac dec 40 100 100meg
let gm = (i(voutp) - i(voutm))/(2*(v(inp) - v(inm)))
let gmdb = db(gm)
let peaking_db = vecmax(gmdb) - gmdb[0]
print peaking_db

* bandwidth from the first fall through 3 dB below the lowest frequency
let drop = gmdb - gmdb[0]
meas ac gmbw when drop=-3 fall=1
let gm_bw_khz = gmbw/1000
print gm_bw_khz

* curve for the datasheet
let gm_uav = 1e6*mag(gm)
let gm_phase_deg = 180/pi*cph(gm)
wrdata vm_gm.txt gm_uav gm_phase_deg
