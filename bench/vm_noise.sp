* vm_noise: input-referred noise at 10 kHz, estimated from .noise
.include ip/core.spice
.include ip/pima_analog.spice
.include bench/pins.inc

* supplies and references
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vmid vmid 0 {vdd/2}
vcm vcm 0 1.35
iref 0 iref 1u
rref iref 0 10meg
estrobe strobe 0 vddd 0 1 $ the controller holds the strobe high outside the trim

* inputs through 1 kOhm, noise referred to inp
vinp sinp 0 dc 1.35 ac 1
vinm sinm 0 dc 1.35
rinp sinp inp 1k
rinm sinm inm 1k

* volt state, mid code
xpins d5 d4 d3 d2 d1 d0 cmp_en half_en y_in y_cm x_rx x_in out_pin out_load clamp bias_on vddd pins
+ code=32 yin=1 ycm=0 xrx=1 outpin=1 outload=0
xdut vdd 0 vddd iref inp inm vcm vmid outp outm strobe cmp d5 d4 d3 d2 d1 d0 cmp_en half_en
+ y_in y_cm x_rx x_in out_pin out_load clamp bias_on pima_analog

* loads: 100 kOhm and 10 pF to vmid
rlp outp vmid 100k
rlm outm vmid 100k
clp outp vmid 10p
clm outm vmid 10p

.option sparse
.control
.include bench/measure/vm_noise.inc
.endc
.end
