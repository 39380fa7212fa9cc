* offset_cover: untrimmed offset against half the trim's span, read across the trim loads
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

* inputs through 1 kOhm, at vcm
vinp sinp 0 1.35
vinm sinm 0 1.35
rinp sinp inp 1k
rinm sinm inm 1k

* code from one swept source, bits on the vddd supply through 1 kOhm
vcode code 0 32
.include bench/code.inc

* y from either vcm (trim) or the inputs (for the transconductance), from one source
vyin ysel 0 0
byin syin 0 v = v(vddd)*v(ysel)
bycm sycm 0 v = v(vddd)*(1 - v(ysel))
ryin syin y_in 1k
rycm sycm y_cm 1k

* trim state with the half-step unit, comparator off, the pins' own code and y bits unused
xpins u5 u4 u3 u2 u1 u0 cmp_en half_en u_yin u_ycm x_rx x_in out_pin out_load clamp bias_on vddd pins
+ half=1 xrx=1 outpin=0 outload=1
xdut vdd 0 vddd iref inp inm vcm vmid outp outm strobe cmp d5 d4 d3 d2 d1 d0 cmp_en half_en
+ y_in y_cm x_rx x_in out_pin out_load clamp bias_on pima_analog

.control
.include bench/measure/offset_cover.inc
.endc
.end
