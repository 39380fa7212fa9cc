* modes_volt: a voltage sensor on the pins from power-up through trim, volt, park by the pins, volt, en low and high again,
* and vm falling half a cycle before en falls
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
* en at 12.5 us, park at 257.5 us, volt at 297.5 us, en low from 337.5 to 357.5 us,
* and after the second trim, in VOLT again from about 500 us, vm low at 522.5 us
* and en low at 527.5 us, before the synchroniser takes vm, so that s1 opens and
* s2 closes on the same event and the clamps close with neither pin set
ven sen 0 pwl(0 0 12.5u 0 12.51u {vddd} 337.5u {vddd} 337.51u 0 357.5u 0 357.51u {vddd} 527.5u {vddd} 527.51u 0)
vvm svm 0 pwl(0 0 10u {vddd} 257.5u {vddd} 257.51u 0 297.5u 0 297.51u {vddd} 522.5u {vddd} 522.51u 0)
vcmpin scm 0 0
vclk sclk 0 pulse(0 {vddd} 0 10n 10n 4.99u 10u)
ren sen en 1k
rvm svm vm 1k
rcm scm cm 1k
rclk sclk clk 1k

* sensor at 1.5 V against vcm at 1.2 V, 10 kHz and 0.5 V peak differential, on the pins throughout
* current read in series
vinp sinp wavep pwl(0 0 10u 1.5)
vinm sinm wavem pwl(0 0 10u 1.5)
vwavep wavep 0 sin(0 0.25 10k)
vwavem wavem 0 sin(0 -0.25 10k)
vsensep sinp rsinp 0
vsensem sinm rsinm 0
rinp rsinp inp 1k
rinm rsinm inm 1k

* controller, its outputs through 1 kOhm
xctrl clk en vm cm cmp strobe done d5 d4 d3 d2 d1 d0 cmp_en_pin half_pin
+ y_in y_cm x_rx x_in out_pin out_load clamp bias_on vddd pima_ctrl_xspice

xdut vdd 0 vddd iref inp inm vcm vmid outp outm strobe cmp d5 d4 d3 d2 d1 d0 cmp_en_pin half_pin
+ y_in y_cm x_rx x_in out_pin out_load clamp bias_on pima_analog

* loads: 100 kOhm and 10 pF to vmid, current read in series
voutp outp lp 0
voutm outm lm 0
rlp lp vmid 100k
rlm lm vmid 100k
clp outp vmid 10p
clm outm vmid 10p

.control
save xdut.ly_in xdut.ly_cm en done vddd vcm#branch vsensep#branch vsensem#branch voutp#branch voutm#branch
* 100 ns steps at most, because the clock level shifter stopped one run with a
* time step too small at a clock edge with 250 ns
tran 20n 535u 0 100n

.include bench/measure/modes_volt.inc

* time points of the run, for the table of run times
let time_points = length(time)
print time_points
.endc
.end
