.subckt pima_ctrl_xspice clk en vm cm cmp strobe done t5 t4 t3 t2 t1 t0 cmp_en half_en
+ sw_y_in sw_y_cm sw_rx sw_x_in sw_out sw_load sw_clamp bias_on vddd

* inputs
* in_low equals in_high, so a slow edge never reads as unknown. An x on
* clk would give Icarus two rising edges (0 to x, x to 1) on one clock.
abridge_in [clk en vm cm cmp] [clk_d en_d vm_d cm_d cmp_d] pima_ctrl_in
.model pima_ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2}

* input loads, estimated
* Each input carries 5 fF of standard-cell gate and 10 fF of wire. The cmp net
* had no load but the bridge, so the down shifter rang 0.5 V below ground at
* each decision.
cclk clk 0 15f
cen en 0 15f
cvm vm 0 15f
ccm cm 0 15f
ccmp cmp 0 15f

* logic
acontroller [clk_d en_d vm_d cm_d cmp_d]
+ [bias_on_d strobe_d done_d t5_d t4_d t3_d t2_d t1_d t0_d cmp_en_d half_en_d
+ sw_y_in_d sw_y_cm_d sw_rx_d sw_x_in_d sw_out_d sw_load_d sw_clamp_d] pima_ctrl_logic
* signoff links the compiled controller into each run folder, because ngspice
* lowers the case of this path
.model pima_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pima_ctrl.vvp"]

* outputs
* The vddd pin is kept for the gate-level netlist. The bridges take
* their level from the vddd parameter.
abridge_out [bias_on_d strobe_d done_d t5_d t4_d t3_d t2_d t1_d t0_d cmp_en_d half_en_d
+ sw_y_in_d sw_y_cm_d sw_rx_d sw_x_in_d sw_out_d sw_load_d sw_clamp_d]
+ [bias_on_s strobe_s done t5_s t4_s t3_s t2_s t1_s t0_s cmp_en_s half_en_s
+ sw_y_in_s sw_y_cm_s sw_rx_s sw_x_in_s sw_out_s sw_load_s sw_clamp_s] pima_ctrl_out
.model pima_ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=10n t_fall=10n

* each output to pima_analog drives through 1 kOhm, the source resistance of the
* digital pins; done goes to no gate
rbias bias_on_s bias_on 1k
rstrobe strobe_s strobe 1k
r5 t5_s t5 1k
r4 t4_s t4 1k
r3 t3_s t3 1k
r2 t2_s t2 1k
r1 t1_s t1 1k
r0 t0_s t0 1k
rcmpen cmp_en_s cmp_en 1k
rhalf half_en_s half_en 1k
ryin sw_y_in_s sw_y_in 1k
rycm sw_y_cm_s sw_y_cm 1k
rxrx sw_rx_s sw_rx 1k
rxin sw_x_in_s sw_x_in 1k
rout sw_out_s sw_out 1k
rload sw_load_s sw_load 1k
rclamp sw_clamp_s sw_clamp 1k

.ends
