pima_ctrl d_cosim smoke test: trim against code 37.5, then VOLT, PARK and CURR

.param vddd=1.2
.param period=10u
.param threshold=37.5

.include controller.inc

* supply and control pins
vvddd vddd 0 {vddd}

vclk clk_source 0 pulse(0 {vddd} 5u 10n 10n {period/2-10n} {period})
ven en_source 0 pwl(0 0 40.3u 0 40.31u {vddd})
vvm vm_source 0 pwl(0 {vddd} 300u {vddd} 300.01u 0)
vcm cm_source 0 pwl(0 0 240u 0 240.01u {vddd})
rclk clk_source clk 1k
ren en_source en 1k
rvm vm_source vm 1k
rcm cm_source cm 1k
cclk clk 0 5f
cen en 0 5f
cvm vm 0 5f
ccm cm 0 5f

xcontroller clk en vm cm cmp strobe done t5 t4 t3 t2 t1 t0 cmp_en half_en
+ sw_y_in sw_y_cm sw_rx sw_x_in sw_out sw_load sw_clamp bias_on vddd pima_ctrl_xspice

* code read back in units of one step
bcode code 0 v = (32*v(t5) + 16*v(t4) + 8*v(t3) + 4*v(t2) + 2*v(t1) + v(t0)) / {vddd}
vthreshold threshold 0 {threshold}

* comparator stand-in
* The decision is latched on the falling clock edge and held low while
* cmp_en is low, like the comparator and its down shifter.
acompare [%vd(threshold code)] [above] compare_bridge
.model compare_bridge adc_bridge in_low=0 in_high=0
aenable [cmp_en] [enable_d] enable_bridge
.model enable_bridge adc_bridge in_low={vddd/2} in_high={vddd/2}
aclock [clk] [clk_d] enable_bridge
agate [above enable_d] decision and_gate
.model and_gate d_and
alatch decision ~clk_d null null cmp_d null latch_dff
.model latch_dff d_dff ic=0
adecision [cmp_d] [cmp_drive] decision_bridge
.model decision_bridge dac_bridge out_low=0 out_high={vddd} t_rise=10n t_fall=10n
rcmp cmp_drive cmp 1k
ccmp cmp 0 5f

* gate word: y_in 64, y_cm 32, rx 16, x_in 8, out 4, load 2, clamp 1
bgates gates 0 v = (64*v(sw_y_in) + 32*v(sw_y_cm) + 16*v(sw_rx) + 8*v(sw_x_in)
+ + 4*v(sw_out) + 2*v(sw_load) + v(sw_clamp)) / {vddd}

.tran 100n 360u

.control
set num_threads=1
save en done code gates cmp_en vddd
run

* measures that fail keep these values and fail the test
let t_en = -1
let t_done = -1
let code_at_done = -1
let code_end = -1
let gates_reset = -1
let gates_volt = -1
let gates_park = -1
let gates_curr = -1
let enable_after = -1
let level = -1
meas tran level find v(vddd) at=1u
let half_level = level / 2
meas tran t_en when v(en)=half_level rise=1
meas tran t_done when v(done)=half_level rise=1
meas tran code_at_done find v(code) when v(done)=half_level rise=1
meas tran code_end find v(code) at=355u
meas tran gates_reset find v(gates) at=38u
meas tran gates_volt find v(gates) at=230u
meas tran gates_park find v(gates) at=290u
meas tran gates_curr find v(gates) at=350u
meas tran enable_after find v(cmp_en) at=220u

let cycles = (t_done - t_en) / 10u
let code = code_end
let timing_ok = (t_en gt 0) & (t_done gt t_en) & (cycles le 16)
let code_ok = (abs(code_at_done - 37) lt 0.1) & (abs(code_end - 37) lt 0.1)
let gates_ok = (abs(gates_reset - 16) lt 0.1) & (abs(gates_volt - 84) lt 0.1)
let gates_ok = gates_ok & (abs(gates_park - 50) lt 0.1) & (abs(gates_curr - 44) lt 0.1)
let pass = timing_ok & code_ok & gates_ok & (enable_after lt half_level)
print cycles code gates_reset gates_volt gates_park gates_curr pass
.endc

.end
