* cm_dc: current-mode gain, outputs held at mid-supply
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

* differential input current, sources of 10 MOhm and 2 pF
iinp 0 sense 0
vsense sense inp 0
finm inm 0 vsense 1
rsp inp 0 10meg
rsm inm 0 10meg
csp inp 0 2p
csm inm 0 2p

* curr state, mid code
xpins d5 d4 d3 d2 d1 d0 cmp_en half_en y_in y_cm x_rx x_in out_pin out_load clamp bias_on vddd pins
+ code=32 yin=0 ycm=1 xrx=0 xin=1 outpin=1 outload=0
xdut vdd 0 vddd iref inp inm vcm vmid outp outm strobe cmp d5 d4 d3 d2 d1 d0 cmp_en half_en
+ y_in y_cm x_rx x_in out_pin out_load clamp bias_on pima_analog

* outputs held at vmid, current read in series
voutp outp vmid 0
voutm outm vmid 0

.control
.include bench/measure/cm_dc.inc
.endc
.end
