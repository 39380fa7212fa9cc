* model_dc: Verilog-A model on the conditions of benches vm_dc and cm_dc

* supplies and references
vmid vmid 0 {vdd/2}
vcm vcm 0 1.35

* inputs through 1 kOhm
vinp sinp 0 1.35
vinm sinm 0 1.35
rinp sinp inp 1k
rinm sinm inm 1k

* mid code
v5 d5 0 {vddd}
v4 d4 0 0
v3 d3 0 0
v2 d2 0 0
v1 d1 0 0
v0 d0 0 0

npima inp inm vcm vmid outp outm d5 d4 d3 d2 d1 d0 pima_volt

* loads: 100 kOhm and 10 pF to vmid, current read in series
voutp outp lp 0
voutm outm lm 0
rlp lp vmid 100k
rlm lm vmid 100k
clp outp vmid 10p
clm outm vmid 10p

* current mode: differential input current, sources of 10 MOhm and 2 pF, outputs held at vmid
iinp 0 csense 0
vsense csense cinp 0
finm cinm 0 vsense 1
rsp cinp 0 10meg
rsm cinm 0 10meg
csp cinp 0 2p
csm cinm 0 2p
ncurr cinp cinm vcm vmid coutp coutm d5 d4 d3 d2 d1 d0 pima_curr
vcoutp coutp vmid 0
vcoutm coutm vmid 0

.control
pre_osdi pima.osdi
dc vinp 1.3 1.4 0.05
let idiff = i(voutp) - i(voutm)
let gm_uav = 1e6*(idiff[2] - idiff[0])/(2*0.1)
let idiff_rest = idiff[1]
print gm_uav idiff_rest

dc iinp -0.5u 0.5u 0.5u
let cdiff = i(vcoutp) - i(vcoutm)
let cm_gain = (cdiff[2] - cdiff[0])/(2*1u)
print cm_gain
.endc
.end
