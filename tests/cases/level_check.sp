level shifter check

* supplies: vdd comes up first with vddd absent, vddd follows, and vddd is
* removed again at 400 us while in is high
vvdd vdd 0 pwl(0 0 10u {vdd})
vvddd vddd 0 pwl(0 0 40u 0 50u {vddd} 400u {vddd} 410u 0)
vvss vss 0 0

* inputs swing to vddd, so a high input collapses with it
vcontrol control 0 pwl(0 0 100u 0 100.01u 1 200u 1 200.01u 0 300u 0 300.01u 1)
bdrive drive 0 v = v(vddd)*v(control)
rdrive drive in 1k
vdown downdrive 0 pwl(0 0 100u 0 100.01u {vdd} 200u {vdd} 200.01u 0 300u 0 300.01u {vdd})
rdown downdrive downin 1k

* the detector on a source of its own, to read its share of the current
xdetect vddd present detect_vdd vss supply_detect
vdetect vdd detect_vdd 0
xup in out outb present vddd vdd vss level_up
xdown downin downout vddd vdd vss level_down

* four gate inverters on each output, a controller input on the down shifter,
* and the release line's wire across the shifter row
cout out 0 30f
coutb outb 0 30f
cdown downout 0 10f
cpresent present 0 20f

.control
save v(in) v(out) v(outb) v(present) v(downin) v(downout) v(vdd) v(vddd) i(vvdd) i(vvddd) i(vdetect)
tran 10n 1.2m 0 50n
let half = maximum(v(vdd))/2
let halfd = maximum(v(vddd))/2
let tenth = maximum(v(vdd))*0.1
let ninety = maximum(v(vdd))*0.9

meas tran out_before_vddd find v(out) at=30u
meas tran outb_before_vddd find v(outb) at=30u
meas tran up_rise_time trig v(in) val=$&halfd rise=1 targ v(out) val=$&half rise=1
meas tran up_fall_time trig v(in) val=$&halfd fall=1 targ v(out) val=$&half fall=1
meas tran idd_high avg i(vvdd) from=150u to=190u
meas tran iddd_high avg i(vvddd) from=150u to=190u
meas tran idd_low avg i(vvdd) from=250u to=290u
meas tran iddd_low avg i(vvddd) from=250u to=290u
meas tran idetect_without_vddd avg i(vdetect) from=1.1m to=1.2m
meas tran idetect_high avg i(vdetect) from=150u to=190u
meas tran idetect_low avg i(vdetect) from=250u to=290u
meas tran detect_rise_v find v(vddd) when v(present)=$&half td=40u rise=1
meas tran detect_fall_v find v(vddd) when v(present)=$&half td=400u fall=1
meas tran out_high find v(out) at=390u
meas tran release_time when v(out)=$&half fall=2
meas tran out_after_vddd find v(out) at=1.2m
meas tran outb_after_vddd find v(outb) at=1.2m
meas tran down_rise_time trig v(downin) val=$&tenth rise=1 targ v(downout) val=$&halfd rise=1
meas tran down_fall_time trig v(downin) val=$&ninety fall=1 targ v(downout) val=$&halfd fall=1

* output levels as fractions of vdd
let up_low_without_vddd = out_before_vddd/half/2
let upb_high_without_vddd = outb_before_vddd/half/2
let up_high = out_high/half/2
let up_low_after_vddd = out_after_vddd/half/2
let upb_high_after_vddd = outb_after_vddd/half/2
let up_rise_ns = up_rise_time*1e9
let up_fall_ns = up_fall_time*1e9
let up_static_high_na = -(idd_high+iddd_high)*1e9
let up_static_low_na = -(idd_low+iddd_low)*1e9
let up_release_us = release_time*1e6-400
let detect_without_vddd_na = idetect_without_vddd*1e9
let detect_static_high_na = idetect_high*1e9
let detect_static_low_na = idetect_low*1e9
let down_rise_ns = down_rise_time*1e9
let down_fall_ns = down_fall_time*1e9
print up_low_without_vddd
print upb_high_without_vddd
print up_high
print up_low_after_vddd
print upb_high_after_vddd
print up_rise_ns
print up_fall_ns
print up_static_high_na
print up_static_low_na
print up_release_us
print detect_without_vddd_na
print detect_static_high_na
print detect_static_low_na
print detect_rise_v
print detect_fall_v
print down_rise_ns
print down_fall_ns
.endc

.end
