* curr_offset: trim search with cm held, as the controller runs it, then the current-mode offset with that code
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

* differential input current, sources of 10 MOhm and 2 pF returned to vcm, no signal but in the gain sweep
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

* state from one source: 0 trim with cm held (y at vcm, x on r_x, loads, half-step unit in, pins clamped), 1 curr
vstate state 0 0
bhalf shalf 0 v = v(vddd)*(1 - v(state))
brx srx 0 v = v(vddd)*(1 - v(state))
bxin sxin 0 v = v(vddd)*v(state)
bout sout 0 v = v(vddd)*v(state)
bload sload 0 v = v(vddd)*(1 - v(state))
bclamp sclamp 0 v = v(vddd)*(1 - v(state))
rhalf shalf half_en 1k
rrx srx x_rx 1k
rxin sxin x_in 1k
rout sout out_pin 1k
rload sload out_load 1k
rclamp sclamp clamp 1k

* comparator off, y at vcm throughout, the pins' own code, state and half-step bits unused
xpins u5 u4 u3 u2 u1 u0 cmp_en u_half y_in y_cm u_rx u_xin u_out u_load u_clamp bias_on vddd pins
+ yin=0 ycm=1
xdut vdd 0 vddd iref inp inm vcm vmid outp outm strobe cmp d5 d4 d3 d2 d1 d0 cmp_en half_en
+ y_in y_cm x_rx x_in out_pin out_load clamp bias_on pima_analog

* outputs held at vmid, current read in series
voutp outp vmid 0
voutm outm vmid 0

.control
.include bench/measure/trim_search.inc
.include bench/measure/curr_offset.inc
.endc
.end
