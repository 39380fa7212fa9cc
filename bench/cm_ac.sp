* cm_ac: current-mode gain at 10 kHz from sources with capacitance, outputs held at mid-supply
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

* differential ac input current, sources of 10 MOhm and cpin
* each pin has its own current source, read in series, so that cpin takes its share of the source current
.param cpin=50p
iinp 0 sensep dc 0 ac 0.5
iinm 0 sensem dc 0 ac 0.5 180
vsensep sensep inp 0
vsensem sensem inm 0
rsp inp vmid 10meg
rsm inm vmid 10meg
csp inp vmid {cpin}
csm inm vmid {cpin}

* curr state, mid code
xpins d5 d4 d3 d2 d1 d0 cmp_en half_en y_in y_cm x_rx x_in out_pin out_load clamp bias_on vddd pins
+ code=32 yin=0 ycm=1 xrx=0 xin=1 outpin=1 outload=0
xdut vdd 0 vddd iref inp inm vcm vmid outp outm strobe cmp d5 d4 d3 d2 d1 d0 cmp_en half_en
+ y_in y_cm x_rx x_in out_pin out_load clamp bias_on pima_analog

* outputs held at vmid, current read in series
voutp outp vmid 0
voutm outm vmid 0

.control
.include bench/measure/cm_ac.inc
.endc
.end
