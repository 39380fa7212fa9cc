* loop: conveyor loop phase margin in the whole amplifier, volt and curr
* the loop gain is taken from each conveyor's closed-loop follower response t = x_fb/y, as l = t/(1-t)
.include ip/core.spice
.include ip/pima_analog.spice
.include bench/pins.inc

* supplies and references
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vmid vmid 0 {vdd/2}
iref 0 iref 1u
rref iref 0 10meg
estrobe strobe 0 vddd 0 1 $ the controller holds the strobe high outside the trim

* mode: volt=1 drives the inputs through 1 kOhm, volt=0 leaves the current sources alone
.param volt=1 acp=1 acm=0 acc=0
vcm vcm 0 dc 1.35 ac {acc}
vinp sinp 0 dc 1.35 ac {acp}
vinm sinm 0 dc 1.35 ac {acm}
rinp sinp inp {1k + (1-volt)*1e12}
rinm sinm inm {1k + (1-volt)*1e12}

* current-source inputs, 10 MOhm and the source's capacitance
.param cpin=2p
iinp 0 inp 0
iinm 0 inm 0
rsp inp vmid 10meg
rsm inm vmid 10meg
csp inp 0 {cpin}
csm inm 0 {cpin}

xpins d5 d4 d3 d2 d1 d0 cmp_en half_en y_in y_cm x_rx x_in out_pin out_load clamp bias_on vddd pins
+ code=32 yin={volt} ycm={1-volt} xrx={volt} xin={1-volt} outpin=1 outload=0
xdut vdd 0 vddd iref inp inm vcm vmid outp outm strobe cmp d5 d4 d3 d2 d1 d0 cmp_en half_en
+ y_in y_cm x_rx x_in out_pin out_load clamp bias_on pima_analog

* outputs: 100 kOhm and 10 pF in volt, held at vmid in curr
rlp outp vmid {100k*volt + 1}
rlm outm vmid {100k*volt + 1}
clp outp vmid 10p
clm outm vmid 10p

.control

* volt, conveyor a from inp
ac dec 40 1k 100meg
let t = v(xdut.xfba)/v(xdut.ya)
.include bench/measure/phase_margin.inc

* volt, conveyor b from inm
alterparam acp=0
alterparam acm=1
reset
ac dec 40 1k 100meg
let t = v(xdut.xfbb)/v(xdut.yb)
.include bench/measure/phase_margin.inc

* curr, both conveyors from vcm
alterparam volt=0
alterparam acm=0
alterparam acc=1
reset
ac dec 40 1k 100meg
let t = v(xdut.xfba)/v(xdut.ya)
.include bench/measure/phase_margin.inc
.include bench/measure/phase_margin_curr.inc
let t = v(xdut.xfbb)/v(xdut.yb)
.include bench/measure/phase_margin.inc
.include bench/measure/phase_margin_curr.inc
.endc
.end
