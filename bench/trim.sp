* trim: trim by the controller from en rising, then offset, supply current and cmrr in volt
.include ip/core.spice
.include ip/pima_analog.spice
.include bench/controller.inc

* supplies up, en low until 5 us
* The run starts from an operating point with the controller in reset, as a
* user enables the amplifier once both supplies are valid; row startup takes
* the supply ramp. The ramp here cost a sixth of the time points and stopped
* runs with a time step too small unless every step was held to 50 ns.
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
evmid vmid 0 vdd 0 0.5
vcm vcm 0 1.35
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

* inputs through 1 kOhm: offset at 1.35 V, 10 mV step for gm, then 1.2 and 1.5 V
vinp sinp 0 pwl(0 1.35 170u 1.35 170.01u 1.355 190u 1.355 191u 1.2 210u 1.2 211u 1.5)
vinm sinm 0 pwl(0 1.35 170u 1.35 170.01u 1.345 190u 1.345 191u 1.2 210u 1.2 211u 1.5)
rinp sinp inp 1k
rinm sinm inm 1k

* controller, its outputs through 1 kOhm
xctrl clk en vm cm cmp strobe done d5 d4 d3 d2 d1 d0 cmp_en_pin half_pin
+ y_in y_cm x_rx x_in out_pin out_load clamp vddd pima_ctrl_xspice

xdut vdd 0 vddd iref inp inm vcm vmid outp outm strobe cmp d5 d4 d3 d2 d1 d0 cmp_en_pin half_pin
+ y_in y_cm x_rx x_in out_pin out_load clamp pima_analog

* loads: 100 kOhm and 10 pF to vmid
rlp outp vmid 100k
rlm outm vmid 100k
clp outp vmid 10p
clm outm vmid 10p

* with set and reset both low the comparator's decision latch has no
* preferred state at the operating point, so it starts low
.nodeset v(xdut.xcmp.decision)=0

.control
save en done d5 d4 d3 d2 d1 d0 outp outm vmid vdd vddd xdut.lp xdut.lm xdut.lstrobe vdd#branch vddd#branch
tran 20n 230u 0 200n

.include bench/measure/trim.inc

* time points of the run, for the table of run times
let time_points = length(time)
print time_points
.endc
.end
