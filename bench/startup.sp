* startup: supply ramp to x_fb within 1 mV of y in both conveyors, parked
.include ip/core.spice
.include ip/pima_analog.spice
.include bench/pins.inc

* supplies ramp together in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
evmid vmid 0 vdd 0 0.5
vcm vcm 0 1.35
iref 0 iref 1u
rref iref 0 10meg
estrobe strobe 0 vddd 0 1 $ the controller holds the strobe high outside the trim

* inputs through 1 kOhm
vinp sinp 0 1.35
vinm sinm 0 1.35
rinp sinp inp 1k
rinm sinm inm 1k

* parked, the state in which the trim starts, with the bias enabled as vddd
* becomes valid
xpins d5 d4 d3 d2 d1 d0 cmp_en half_en y_in y_cm x_rx x_in out_pin out_load clamp bias_on vddd pins
+ code=32 ycm=1 xrx=1 outload=1
xdut vdd 0 vddd iref inp inm vcm vmid outp outm strobe cmp d5 d4 d3 d2 d1 d0 cmp_en half_en
+ y_in y_cm x_rx x_in out_pin out_load clamp bias_on pima_analog

* output pins to 100 kOhm and 10 pF
rlp outp vmid 100k
rlm outm vmid 100k
clp outp vmid 10p
clm outm vmid 10p

.control
* 10 ns steps at most; with 20 ns the run at ss_cold stopped with a time step
* too small at 7.3 us, where the S2 detector switches in the ramp
tran 0.01u 100u 0 0.01u
.include bench/measure/startup.inc
.endc
.end
