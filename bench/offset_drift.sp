* offset_drift: trim search at 27 C as the controller runs it, the volt offset at -40 and 85 C with that code, and the curr offset at 27 C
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

* sensors through 1 kOhm for volt, which leave the pins for curr
vinp sinp 0 1.35
vinm sinm 0 1.35
rinp sinp inp 1k
rinm sinm inm 1k

* current sources of 10 MOhm and 2 pF returned to vcm, no current but in the curr gain step
iinp vcm sense 0
vsense sense inp 0
finm inm vcm vsense 1
rsp inp vcm 10meg
rsm inm vcm 10meg
csp inp vcm 2p
csm inm vcm 2p

* code from one source, bits on the vddd supply through 1 kOhm
vcode code 0 32
.include bench/code.inc

* state from two sources: state 0 trim (y at vcm, loads, half-step unit in) or 1 out of
* trim, and curr 0 volt (y on the inputs, x on r_x) or 1 curr (y at vcm, x on the pins)
vstate state 0 0
vcurr curr 0 0
bhalf shalf 0 v = v(vddd)*(1 - v(state))
byin syin 0 v = v(vddd)*v(state)*(1 - v(curr))
bycm sycm 0 v = v(vddd)*(1 - v(state)*(1 - v(curr)))
brx srx 0 v = v(vddd)*(1 - v(curr))
bxin sxin 0 v = v(vddd)*v(curr)
bout sout 0 v = v(vddd)*v(state)
bload sload 0 v = v(vddd)*(1 - v(state))
rhalf shalf half_en 1k
ryin syin y_in 1k
rycm sycm y_cm 1k
rrx srx x_rx 1k
rxin sxin x_in 1k
rout sout out_pin 1k
rload sload out_load 1k

* comparator off, the pins' own code, state and half-step bits unused
xpins u5 u4 u3 u2 u1 u0 cmp_en u_half u_yin u_ycm u_rx u_xin u_out u_load clamp bias_on vddd pins
xdut vdd 0 vddd iref inp inm vcm vmid outp outm strobe cmp d5 d4 d3 d2 d1 d0 cmp_en half_en
+ y_in y_cm x_rx x_in out_pin out_load clamp bias_on pima_analog

* volt loads: 100 kOhm and 10 pF to vmid, current read in series; curr shorts them
voutp outp lp 0
voutm outm lm 0
rlp lp vmid 100k
rlm lm vmid 100k
clp outp vmid 10p
clm outm vmid 10p

.control
* search at 27 C whatever the corner's temperature
option temp=27
.include bench/measure/trim_search.inc
.include bench/measure/offset_drift.inc
.include bench/measure/curr_offset.inc
.endc
.end
