* trim_dac: input-referred trim span and largest step, volt state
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

* inputs through 1 kOhm
.param vd=0
vinp sinp 0 {1.35+vd/2}
vinm sinm 0 {1.35-vd/2}
rinp sinp inp 1k
rinm sinm inm 1k

* code from one swept source, bits on the vddd supply through 1 kOhm
vcode code 0 0
.include bench/code.inc

* volt state, the pins' own code bits unused
xpins u5 u4 u3 u2 u1 u0 cmp_en half_en y_in y_cm x_rx x_in out_pin out_load clamp bias_on vddd pins
+ yin=1 ycm=0 xrx=1 outpin=1 outload=0
xdut vdd 0 vddd iref inp inm vcm vmid outp outm strobe cmp d5 d4 d3 d2 d1 d0 cmp_en half_en
+ y_in y_cm x_rx x_in out_pin out_load clamp bias_on pima_analog

* loads: 100 kOhm and 10 pF to vmid, current read in series
voutp outp lp 0
voutm outm lm 0
rlp lp vmid 100k
rlm lm vmid 100k
clp outp vmid 10p
clm outm vmid 10p

.control
.include bench/measure/trim_dac.inc
.endc
.end
