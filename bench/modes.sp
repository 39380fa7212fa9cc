* modes: trim from power-up, volt, park, curr with a current-mode retrim, and back to volt
.include ip/core.spice
.include ip/pima_analog.spice
.include bench/controller.inc

* supplies ramp together in 10 us, en rises with vddd
vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
evmid vmid 0 vdd 0 0.5
vcm vcm 0 pwl(0 0 10u 1.2)
iref 0 iref 1u
rref iref 0 10meg

* controller pins through 1 kOhm with 10 ns edges
* volt, park at 270 us, curr at 305 us, retrim from 460 to 480 us, park at 650 us, volt at 690 us
ven sen 0 pwl(0 0 10u {vddd} 460u {vddd} 460.01u 0 480u 0 480.01u {vddd})
vvm svm 0 pwl(0 0 10u {vddd} 270u {vddd} 270.01u 0 690u 0 690.01u {vddd})
vcmpin scm 0 pwl(0 0 305u 0 305.01u {vddd} 650u {vddd} 650.01u 0)
vclk sclk 0 pulse(0 {vddd} 0 10n 10n 4.99u 10u)
ren sen en 1k
rvm svm vm 1k
rcm scm cm 1k
rclk sclk clk 1k

* voltage source at 1.5 V against vcm at 1.2 V, 10 kHz and 0.5 V peak differential from 160 us
* the bench switch takes it off the pins from 300 to 680 us, while the current source drives them
vinp sinp wavep pwl(0 0 10u 1.5)
vinm sinm wavem pwl(0 0 10u 1.5)
vwavep wavep 0 sin(0 0.25 10k 160u)
vwavem wavem 0 sin(0 -0.25 10k 160u)
vconnect connect 0 pwl(0 1 300u 1 300.01u 0 680u 0 680.01u 1)
sinp sinp rsinp connect 0 bench_switch
sinm sinm rsinm connect 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13
rinp rsinp inp 1k
rinm rsinm inm 1k

* current source of 10 MOhm and 2 pF, 10 kHz and 0.5 uA peak from 300 to 680 us
binp 0 inp i = (time > 300u)*(time < 680u)*0.5u*sin(2*pi*10k*(time - 300u))
binm 0 inm i = -(time > 300u)*(time < 680u)*0.5u*sin(2*pi*10k*(time - 300u))
rsp inp 0 10meg
rsm inm 0 10meg
csp inp 0 2p
csm inm 0 2p

* controller, its outputs through 1 kOhm
xctrl clk en vm cm cmp done d5 d4 d3 d2 d1 d0 cmp_en_pin half_pin
+ y_in y_cm x_rx x_in out_pin out_load clamp vddd pima_ctrl_xspice

xdut vdd 0 vddd iref inp inm vcm vmid outp outm clk cmp d5 d4 d3 d2 d1 d0 cmp_en_pin half_pin
+ y_in y_cm x_rx x_in out_pin out_load clamp pima_analog

* loads: 100 kOhm and 10 pF to vmid, current read in series
voutp outp lp 0
voutm outm lm 0
rlp lp vmid 100k
rlm lm vmid 100k
clp outp vmid 10p
clm outm vmid 10p

.control
save en done inp inm vcm vcm#branch voutp#branch voutm#branch vddd
tran 20n 740u 0 250n

* mode figures from the sine's peaks
let idiff = i(voutp) - i(voutm)
meas tran volt_peak find idiff at=185u
meas tran volt_trough find idiff at=235u
meas tran curr_peak find idiff at=425u
meas tran curr_trough find idiff at=375u
let gm_uav = 1e6*(volt_peak - volt_trough)/2/(2*0.5)
let gain = (curr_peak - curr_trough)/2/(2*0.5u)

* current between the inputs and vcm during each change, as its mean over the change
* A conducting path through the gates shows at its full value, while the charge that a
* closing clamp moves into the pin capacitance averages to nA.
let ivcm = abs(vcm#branch)*1e6
meas tran volt_to_park_ua avg ivcm from=265u to=305u
meas tran park_to_curr_ua avg ivcm from=305u to=345u
meas tran park_to_volt_ua avg ivcm from=685u to=725u
meas tran volt_to_park_peak_ua max ivcm from=265u to=305u
meas tran park_to_curr_peak_ua max ivcm from=305u to=345u
meas tran park_to_volt_peak_ua max ivcm from=685u to=725u

* pin excursion during the current-mode retrim
let excursion = 1000*max(abs(v(inp) - v(vcm)), abs(v(inm) - v(vcm)))
meas tran retrim_pin_mv max excursion from=460u to=640u
meas tran curr_pin_mv max excursion from=350u to=450u

* the retrim finishes
let level = vecmax(v(vddd))
let half = level/2
set half = "$&half"
meas tran tretrim when v(done)=$half rise=2
let retrim_cycles = (tretrim - 480u)/10u

print gm_uav gain volt_to_park_ua park_to_curr_ua park_to_volt_ua retrim_pin_mv curr_pin_mv retrim_cycles
.endc
.end
