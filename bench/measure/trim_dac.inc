* differential transconductance at mid code
alter vcode dc=32
dc vinp 1.345 1.355 10m
let idiff = i(voutp) - i(voutm)
let gmdiff = (idiff[1] - idiff[0])/10m
set gmdiff = "$&gmdiff"

* input-referred offset at each code
dc vcode 0 63 1
let offsets = -(i(voutp) - i(voutm))/$gmdiff
let steps = abs(offsets[1,63] - offsets[0,62])
let span_mv = 1000*abs(offsets[63] - offsets[0])
let step_mv = 1000*vecmax(steps)
let first_mv = 1000*offsets[0]
let last_mv = 1000*offsets[63]
print span_mv step_mv first_mv last_mv
