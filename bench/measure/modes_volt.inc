* transconductance from the sine's peak and trough
let idiff = i(voutp) - i(voutm)
meas tran volt_peak find idiff at=225u
meas tran volt_trough find idiff at=175u
let gm_uav = 1e6*(volt_peak - volt_trough)/2/(2*0.5)

* charge from vcm and from each sensor pin during each change, in pC
* Each window opens 1 us before the first gate moves and closes 3 us after the last.
let ivcm = -vcm#branch
let iinp = -vsensep#branch
let iinm = -vsensem#branch
meas tran trim_volt_vcm integ ivcm from=149u to=158u
meas tran trim_volt_inp integ iinp from=149u to=158u
meas tran trim_volt_inm integ iinm from=149u to=158u
meas tran volt_park_vcm integ ivcm from=279u to=288u
meas tran volt_park_inp integ iinp from=279u to=288u
meas tran volt_park_inm integ iinm from=279u to=288u
meas tran park_volt_vcm integ ivcm from=319u to=328u
meas tran park_volt_inp integ iinp from=319u to=328u
meas tran park_volt_inm integ iinm from=319u to=328u
meas tran en_low_vcm integ ivcm from=336.5u to=340.5u
meas tran en_low_inp integ iinp from=336.5u to=340.5u
meas tran en_low_inm integ iinm from=336.5u to=340.5u
meas tran en_high_vcm integ ivcm from=356.5u to=378u
meas tran en_high_inp integ iinp from=356.5u to=378u
meas tran en_high_inm integ iinm from=356.5u to=378u
meas tran vm_en_low_vcm integ ivcm from=521.5u to=531.5u
meas tran vm_en_low_inp integ iinp from=521.5u to=531.5u
meas tran vm_en_low_inm integ iinm from=521.5u to=531.5u
let trim_volt_vcm_pc = 1e12*abs(trim_volt_vcm)
let trim_volt_sensor_pc = 1e12*max(abs(trim_volt_inp), abs(trim_volt_inm))
let volt_park_vcm_pc = 1e12*abs(volt_park_vcm)
let volt_park_sensor_pc = 1e12*max(abs(volt_park_inp), abs(volt_park_inm))
let park_volt_vcm_pc = 1e12*abs(park_volt_vcm)
let park_volt_sensor_pc = 1e12*max(abs(park_volt_inp), abs(park_volt_inm))
let en_low_vcm_pc = 1e12*abs(en_low_vcm)
let en_low_sensor_pc = 1e12*max(abs(en_low_inp), abs(en_low_inm))
let en_high_vcm_pc = 1e12*abs(en_high_vcm)
let en_high_sensor_pc = 1e12*max(abs(en_high_inp), abs(en_high_inm))
let vm_en_low_vcm_pc = 1e12*abs(vm_en_low_vcm)
let vm_en_low_sensor_pc = 1e12*max(abs(vm_en_low_inp), abs(vm_en_low_inm))

* break before make of s1 and s2, from the level shifter outputs, in ns
* A gate is taken as open below 0.5 V on its nMOS gate and as closing above it,
* which is early for the closing gate and late for the opening one.
meas tran trim_volt_open when v(xdut.ly_cm)=0.5 fall=1 from=140u
meas tran trim_volt_close when v(xdut.ly_in)=0.5 rise=1 from=140u
meas tran volt_park_open when v(xdut.ly_in)=0.5 fall=1 from=270u
meas tran volt_park_close when v(xdut.ly_cm)=0.5 rise=1 from=270u
meas tran park_volt_open when v(xdut.ly_cm)=0.5 fall=1 from=310u
meas tran park_volt_close when v(xdut.ly_in)=0.5 rise=1 from=310u
meas tran en_low_open when v(xdut.ly_in)=0.5 fall=1 from=330u
meas tran en_low_close when v(xdut.ly_cm)=0.5 rise=1 from=330u
let trim_volt_gap_ns = 1e9*(trim_volt_close - trim_volt_open)
let volt_park_gap_ns = 1e9*(volt_park_close - volt_park_open)
let park_volt_gap_ns = 1e9*(park_volt_close - park_volt_open)
let en_low_gap_ns = 1e9*(en_low_close - en_low_open)
* vm then en: s1 and s2 move on one event, and only the interlock keeps them apart
meas tran vm_en_low_open when v(xdut.ly_in)=0.5 fall=1 from=520u
meas tran vm_en_low_close when v(xdut.ly_cm)=0.5 rise=1 from=520u
let vm_en_low_gap_ns = 1e9*(vm_en_low_close - vm_en_low_open)

print trim_volt_gap_ns volt_park_gap_ns park_volt_gap_ns en_low_gap_ns vm_en_low_gap_ns
print gm_uav trim_volt_vcm_pc trim_volt_sensor_pc volt_park_vcm_pc volt_park_sensor_pc
print park_volt_vcm_pc park_volt_sensor_pc en_low_vcm_pc en_low_sensor_pc en_high_vcm_pc en_high_sensor_pc
print vm_en_low_vcm_pc vm_en_low_sensor_pc
