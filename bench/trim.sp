* trim: start-up trim by the controller from power-up, then offset, supply current and cmrr in volt
.include ip/core.spice
.include ip/pima_analog.spice
.include bench/controller.inc

* supplies ramp together in 4 us, en rises at 5 us, so the bias starts from
* power-down as en rises
* The steps are held to 50 ns through the ramp by the breakpoints of vramp
* alone, where the level shifters and the detector switch with vddd near 0.6 V,
* so that the rest of the run may take 200 ns steps.
vdd vdd 0 pwl(0 0 4u {vdd})
vddd vddd 0 pwl(0 0 4u {vddd})
evmid vmid 0 vdd 0 0.5
vcm vcm 0 pwl(0 0 4u 1.35)
vramp ramp 0 pwl(0n 0 50n 0 100n 0 150n 0 200n 0 250n 0 300n 0 350n 0 400n 0 450n 0
+ 500n 0 550n 0 600n 0 650n 0 700n 0 750n 0 800n 0 850n 0 900n 0 950n 0
+ 1000n 0 1050n 0 1100n 0 1150n 0 1200n 0 1250n 0 1300n 0 1350n 0 1400n 0 1450n 0
+ 1500n 0 1550n 0 1600n 0 1650n 0 1700n 0 1750n 0 1800n 0 1850n 0 1900n 0 1950n 0
+ 2000n 0 2050n 0 2100n 0 2150n 0 2200n 0 2250n 0 2300n 0 2350n 0 2400n 0 2450n 0
+ 2500n 0 2550n 0 2600n 0 2650n 0 2700n 0 2750n 0 2800n 0 2850n 0 2900n 0 2950n 0
+ 3000n 0 3050n 0 3100n 0 3150n 0 3200n 0 3250n 0 3300n 0 3350n 0 3400n 0 3450n 0
+ 3500n 0 3550n 0 3600n 0 3650n 0 3700n 0 3750n 0 3800n 0 3850n 0 3900n 0 3950n 0
+ 4000n 0 4050n 0 4100n 0 4150n 0 4200n 0 4250n 0 4300n 0 4350n 0 4400n 0 4450n 0
+ 4500n 0 4550n 0 4600n 0 4650n 0 4700n 0 4750n 0 4800n 0 4850n 0 4900n 0 4950n 0
+ 5000n 0)
rramp ramp 0 1k
iref 0 iref 1u
rref iref 0 10meg

* controller pins through 1 kOhm with 10 ns edges, voltage mode selected
ven sen 0 pwl(0 0 5u 0 5.01u {vddd})
evm svm 0 vddd 0 1
vcmpin scm 0 0
vclk sclk 0 pulse(0 {vddd} 0 10n 10n 4.99u 10u)
ren sen en 1k
rvm svm vm 1k
rcm scm cm 1k
rclk sclk clk 1k

* inputs through 1 kOhm, up with the supply: offset at 1.35 V, 10 mV step for gm, then 1.2 and 1.5 V
vinp sinp 0 pwl(0 0 4u 1.35 170u 1.35 170.01u 1.355 190u 1.355 191u 1.2 210u 1.2 211u 1.5)
vinm sinm 0 pwl(0 0 4u 1.35 170u 1.35 170.01u 1.345 190u 1.345 191u 1.2 210u 1.2 211u 1.5)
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
save en done d5 d4 d3 d2 d1 d0 outp outm vmid vdd vddd xdut.lp xdut.lm xdut.lstrobe vdd#branch vddd#branch
tran 20n 230u 0 200n

.include bench/measure/trim.inc

* time points of the run, for the table of run times
let time_points = length(time)
print time_points
.endc
.end
