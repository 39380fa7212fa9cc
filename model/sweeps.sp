* sweeps: linearity, frequency response and trim codes of the Verilog-A model
vmid vmid 0 {vdd/2}
vcm vcm 0 1.35

* voltage mode, inputs through 1 kOhm about 1.35 V, outputs into 100 kOhm and 10 pF
vdiff diff 0 dc 0
binp sinp 0 v = 1.35 + v(diff)/2
binm sinm 0 v = 1.35 - v(diff)/2
rinp sinp inp 1k
rinm sinm inm 1k
vcode code 0 32
b5 d5 0 v = {vddd}*floor(v(code)/32 + 1e-3)
b4 d4 0 v = {vddd}*(floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
b3 d3 0 v = {vddd}*(floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
b2 d2 0 v = {vddd}*(floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
b1 d1 0 v = {vddd}*(floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
b0 d0 0 v = {vddd}*(floor(v(code) + 1e-3) - 2*floor(v(code)/2 + 1e-3))
npima inp inm vcm vmid outp outm d5 d4 d3 d2 d1 d0 pima_volt
voutp outp lp 0
voutm outm lm 0
rlp lp vmid 100k
rlm lm vmid 100k
clp outp vmid 10p
clm outm vmid 10p

* voltage mode ac, differential source, outputs held at vmid
vacp acp 0 dc 1.35 ac 0.5
vacm acm 0 dc 1.35 ac 0.5 180
racp acp acinp 1k
racm acm acinm 1k
nac acinp acinm vcm vmid acoutp acoutm d5 d4 d3 d2 d1 d0 pima_volt
vacoutp acoutp vmid 0
vacoutm acoutm vmid 0

* the same source into 100 kOhm and 10 pF, as bench vm_ac
rldp acp ldinp 1k
rldm acm ldinm 1k
nload ldinp ldinm vcm vmid ldoutp ldoutm d5 d4 d3 d2 d1 d0 pima_volt
rldlp ldoutp vmid 100k
rldlm ldoutm vmid 100k
cldlp ldoutp vmid 10p
cldlm ldoutm vmid 10p

* current mode, sources of 10 MOhm and 2 pF, outputs held at vmid
iinp 0 csense dc 0 ac 0.5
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
set wr_singlescale
set wr_vecnames

* linearity over +-0.5 V differential
dc vdiff -0.5 0.5 0.01
let iout_ua = 1e6*(i(voutp) - i(voutm))/2
wrdata linearity.txt iout_ua

* trim codes, zero differential input
dc vcode 0 63 1
let idiff = i(voutp) - i(voutm)
wrdata trim_codes.txt idiff

* frequency response in both modes
ac dec 20 100 10meg
let gm = (i(vacoutp) - i(vacoutm))/2
let gain = (i(vcoutp) - i(vcoutm))/(2*0.5)
let gm_re = real(gm)
let gm_im = imag(gm)
let gain_re = real(gain)
let gain_im = imag(gain)
let vout = v(ldoutp) - v(ldoutm)
let vout_re = real(vout)
let vout_im = imag(vout)
wrdata frequency.txt gm_re gm_im gain_re gain_im vout_re vout_im
.endc
.end
