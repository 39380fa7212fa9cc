* power: trim from power-up into volt, then en low with and without vddd
.include ip/core.spice
.include ip/pima_analog.spice
.include bench/controller.inc

* supplies ramp together in 4 us; vddd falls from 390 to 400 us
* The supply detector's inverter draws up to 4.4 uA while its sense node
* crosses, for about 60 us after vddd falls at ss_cold, so the reading without
* vddd starts 90 us after.
vdd vdd 0 pwl(0 0 4u {vdd})
vddd vddd 0 pwl(0 0 4u {vddd} 390u {vddd} 400u 0)
evmid vmid 0 vdd 0 0.5
vcm vcm 0 pwl(0 0 4u 1.35)

* reference, its own current read in series
iref 0 iref_source 1u
rref iref_source 0 10meg
vsenseref iref_source iref 0

* controller pins through 1 kOhm with 10 ns edges
* en at 5 us as in bench trim, low from 172.5 us, 2.5 us after a rising clock
* edge; vm alone throughout, from a pin on the vddd supply
ven sen 0 pwl(0 0 5u 0 5.01u {vddd} 172.5u {vddd} 172.51u 0)
evm svm 0 vddd 0 1
vcmpin scm 0 0
vclk sclk 0 pulse(0 {vddd} 0 10n 10n 4.99u 10u)
ren sen en 1k
rvm svm vm 1k
rcm scm cm 1k
rclk sclk clk 1k

* sensor at vcm through 1 kOhm on each pin
vinp sinp 0 pwl(0 0 4u 1.35)
vinm sinm 0 pwl(0 0 4u 1.35)
rinp sinp inp 1k
rinm sinm inm 1k

* controller, its outputs through 1 kOhm
xctrl clk en vm cm cmp strobe done d5 d4 d3 d2 d1 d0 cmp_en_pin half_pin
+ y_in y_cm x_rx x_in out_pin out_load clamp bias_on vddd pima_ctrl_xspice

xdut vdd 0 vddd iref inp inm vcm vmid outp outm strobe cmp d5 d4 d3 d2 d1 d0 cmp_en_pin half_pin
+ y_in y_cm x_rx x_in out_pin out_load clamp bias_on pima_analog

* loads: 100 kOhm and 10 pF to vmid
rlp outp vmid 100k
rlm outm vmid 100k
clp outp vmid 10p
clm outm vmid 10p

.control
save vdd#branch vddd#branch vsenseref#branch
tran 20n 500u 0 100n

.include bench/measure/power.inc

* time points of the run, for the table of run times
let time_points = length(time)
print time_points
.endc
.end
