* model_check: the compiled pima model against its own equations
.include CARDS

vmid vmid 0 1.65
vcm vcm 0 1.35

* voltage mode, outputs held at vmid
vinp inp 0 1.35
vinm inm 0 1.35
npima inp inm vcm vmid outp outm d5 d4 d3 d2 d1 d0 pima_volt
voutp outp vmid 0
voutm outm vmid 0

* code from one swept source, bits at 1.2 V
vcode code 0 0
b5 d5 0 v = 1.2*floor(v(code)/32 + 1e-3)
b4 d4 0 v = 1.2*(floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
b3 d3 0 v = 1.2*(floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
b2 d2 0 v = 1.2*(floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
b1 d1 0 v = 1.2*(floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
b0 d0 0 v = 1.2*(floor(v(code) + 1e-3) - 2*floor(v(code)/2 + 1e-3))

* current mode, a current into inp and out of inm, outputs held at vmid
iinp 0 csense 0
vsense csense cinp 0
finm cinm 0 vsense 1
ncurr cinp cinm vcm vmid coutp coutm d5 d4 d3 d2 d1 d0 pima_curr
vcoutp coutp vmid 0
vcoutm coutm vmid 0

.control
pre_osdi pima.osdi
set wr_singlescale
dc vcode 0 63 1
let idiff = i(voutp) - i(voutm)
wrdata codes.txt idiff

alter vcode dc=32
dc vinp 1.3 1.4 0.05
let idiff = i(voutp) - i(voutm)
let gm_uav = 1e6*(idiff[2] - idiff[0])/(2*0.1)
print gm_uav

dc iinp -0.5u 0.5u 0.5u
let cdiff = i(vcoutp) - i(vcoutm)
let cm_gain = (cdiff[2] - cdiff[0])/(2*1u)
print cm_gain
.endc
.end
