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
* Each line then follows the vddd supply itself, as a standard cell's output
* follows its rail, so every line falls with vddd when it is switched off.
xctrl clk en vm cm cmp c_strobe done c_d5 c_d4 c_d3 c_d2 c_d1 c_d0 c_cmp_en c_half
+ c_y_in c_y_cm c_x_rx c_x_in c_out c_load c_clamp c_bias_on vddd pima_ctrl_xspice
bstrobe f_strobe 0 v = v(c_strobe)*v(vddd)/{vddd}
bd5 f_d5 0 v = v(c_d5)*v(vddd)/{vddd}
bd4 f_d4 0 v = v(c_d4)*v(vddd)/{vddd}
bd3 f_d3 0 v = v(c_d3)*v(vddd)/{vddd}
bd2 f_d2 0 v = v(c_d2)*v(vddd)/{vddd}
bd1 f_d1 0 v = v(c_d1)*v(vddd)/{vddd}
bd0 f_d0 0 v = v(c_d0)*v(vddd)/{vddd}
bcmpen f_cmp_en 0 v = v(c_cmp_en)*v(vddd)/{vddd}
bhalf f_half 0 v = v(c_half)*v(vddd)/{vddd}
byin f_y_in 0 v = v(c_y_in)*v(vddd)/{vddd}
bycm f_y_cm 0 v = v(c_y_cm)*v(vddd)/{vddd}
bxrx f_x_rx 0 v = v(c_x_rx)*v(vddd)/{vddd}
bxin f_x_in 0 v = v(c_x_in)*v(vddd)/{vddd}
bout f_out 0 v = v(c_out)*v(vddd)/{vddd}
bload f_load 0 v = v(c_load)*v(vddd)/{vddd}
bclamp f_clamp 0 v = v(c_clamp)*v(vddd)/{vddd}
bbias f_bias_on 0 v = v(c_bias_on)*v(vddd)/{vddd}
rstrobe f_strobe strobe 1k
rd5 f_d5 d5 1k
rd4 f_d4 d4 1k
rd3 f_d3 d3 1k
rd2 f_d2 d2 1k
rd1 f_d1 d1 1k
rd0 f_d0 d0 1k
rcmpen f_cmp_en cmp_en_pin 1k
rhalf f_half half_pin 1k
ryin f_y_in y_in 1k
rycm f_y_cm y_cm 1k
rxrx f_x_rx x_rx 1k
rxin f_x_in x_in 1k
rout f_out out_pin 1k
rload f_load out_load 1k
rclamp f_clamp clamp 1k
rbias f_bias_on bias_on 1k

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
