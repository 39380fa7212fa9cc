* wake_up: en rising after power-down to x_fb within 1 mV of y in both conveyors, gates as the controller sets them with vm held
.include ip/core.spice
.include ip/pima_analog.spice
.include bench/pins.inc

* supplies up; the run starts from the operating point of power-down, the
* state after a long time with en low
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vmid vmid 0 {vdd/2}
vcm vcm 0 1.35
iref 0 iref 1u
rref iref 0 10meg
estrobe strobe 0 vddd 0 1 $ the controller holds the strobe high outside the trim

* sensor at vcm through 1 kOhm on each pin
vinp sinp 0 1.35
vinm sinm 0 1.35
rinp sinp inp 1k
rinm sinm inm 1k

* en rises at 0, just after a rising clock edge, the latest case for the gates below
* With vm alone, s2 stays open through reset, so y floats, and s2 and the trim
* loads close on the first falling edge after reset ends, 25 us after en. The
* trial code 100000, the half-step unit and the comparator follow 5 us later.
* Each line is on the vddd supply through 1 kOhm.
vwake wake 0 pwl(0 0 10n 1)
vparked parked 0 pwl(0 0 25u 0 25.01u 1)
vtrial trial 0 pwl(0 0 30u 0 30.01u 1)
bbias sbias 0 v = v(vddd)*v(wake)
bycm sycm 0 v = v(vddd)*v(parked)
bload sload 0 v = v(vddd)*v(parked)
bd5 sd5 0 v = v(vddd)*v(trial)
bhalf shalf 0 v = v(vddd)*v(trial)
bcmpen scmpen 0 v = v(vddd)*v(trial)
rbias sbias bias_on 1k
rycm sycm y_cm 1k
rload sload out_load 1k
rd5 sd5 d5 1k
rhalf shalf half_en 1k
rcmpen scmpen cmp_en 1k

* s3 and s4 closed throughout, the rest open, the pins' own lines above unused
xpins u5 d4 d3 d2 d1 d0 u_cmpen u_half y_in u_ycm x_rx x_in out_pin u_load clamp u_bias vddd pins
+ code=0 xrx=1
xdut vdd 0 vddd iref inp inm vcm vmid outp outm strobe cmp d5 d4 d3 d2 d1 d0 cmp_en half_en
+ y_in y_cm x_rx x_in out_pin out_load clamp bias_on pima_analog

* output pins to 100 kOhm and 10 pF
rlp outp vmid 100k
rlm outm vmid 100k
clp outp vmid 10p
clm outm vmid 10p

.control
* 10 ns steps at most, as in bench startup
tran 0.01u 70u 0 0.01u
.include bench/measure/startup.inc
.endc
.end
