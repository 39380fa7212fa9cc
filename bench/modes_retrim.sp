* modes_retrim: power-up and trim in current mode, then a retrim with the current source on the pins and cm held,
* then cm falling in CURR and en falling before the synchroniser takes cm
.include ip/conveyor.spice
.include ip/core.spice
.include ip/pima_analog.spice
.include bench/controller.inc

* supplies ramp together in 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
evmid vmid 0 vdd 0 0.5
vcm vcm 0 pwl(0 0 10u 1.2)
iref 0 iref 1u
rref iref 0 10meg

* controller pins through 1 kOhm with 10 ns edges, each control edge 2.5 us from a clock edge
* cm with the supply, en at 12.5 us, en low from 177.5 to 197.5 us, cm low at
* 352.5 us and en low at 357.5 us, so that S5 and S6 open and S3 and S4 close
* on the same event; with neither mode pin set the clamps stay open and the
* source floats, the usage limit that the datasheet states
ven sen 0 pwl(0 0 12.5u 0 12.51u {vddd} 177.5u {vddd} 177.51u 0 197.5u 0 197.51u {vddd} 357.5u {vddd} 357.51u 0)
vvm svm 0 0
vcmpin scm 0 pwl(0 0 10u {vddd} 352.5u {vddd} 352.51u 0)
vclk sclk 0 pulse(0 {vddd} 0 10n 10n 4.99u 10u)
ren sen en 1k
rvm svm vm 1k
rcm scm cm 1k
rclk sclk clk 1k

* current source of 10 MOhm and 2 pF, 10 kHz and 0.5 uA peak, on the pins throughout
* Its 10 MOhm and 2 pF return to vcm, so that vcm delivers no standing current
* and its charge during a change is what the gates move.
binp vcm inp i = 0.5u*sin(2*pi*10k*time)
binm vcm inm i = -0.5u*sin(2*pi*10k*time)
rsp inp vcm 10meg
rsm inm vcm 10meg
csp inp vcm 2p
csm inm vcm 2p

* controller, its outputs through 1 kOhm
xctrl clk en vm cm cmp strobe done d5 d4 d3 d2 d1 d0 cmp_en_pin half_pin
+ y_in y_cm x_rx x_in out_pin out_load clamp bias_on vddd pima_ctrl_xspice

xdut vdd 0 vddd iref inp inm vcm_pin vmid outp outm strobe cmp d5 d4 d3 d2 d1 d0 cmp_en_pin half_pin
+ y_in y_cm x_rx x_in out_pin out_load clamp bias_on pima_analog

* the amplifier's vcm pin, current read in series
vsensecm vcm vcm_pin 0

* outputs held at vmid, current read in series
voutp outp vmid 0
voutm outm vmid 0

.control
save en done vddd inp inm vcm vsensecm#branch
* 100 ns steps at most, because the clock level shifter stopped one run with a
* time step too small at a clock edge with 250 ns
tran 20n 382u 0 100n

.include bench/measure/modes_retrim.inc

* time points of the run, for the table of run times
let time_points = length(time)
print time_points
.endc
.end
