* blocks_dc: core with its bias and both trim dacs, dc parameters of the model

* supplies and reference
vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
iref 0 iref 1u
rref iref 0 10meg

* comparator off, so its bias output rests at vdd
vicmp icmp vdd 0

xbias iref vbn vbp vbpc vbnc vb34 idaca idacb icmp vdd 0 vdd 0 bias

* x_fb meets x at r_x, x current read in series, each z output on its own source
xcore ya xa ra zpa zm1a vmid ra yb xb rb zpb zm1b vmid rb vbp vbpc vbn vbnc vb34 vdd 0 core
vixa xa ra 0
vixb xb rb 0
vya ya 0 1.35
vyb yb 0 1.35
vzpa zpa vmid 0
vzm1a zm1a vmid 0
vzpb zpb vmid 0
vzm1b zm1b vmid 0

* both trim dacs on one code, 0 or 63, outputs held at the x voltage
xdaca outa vmid idaca c c c c c c n n n n n n 0 vdd vdd 0 trim_dac
xdacb outb vmid idacb c c c c c c n n n n n n 0 vdd vdd 0 trim_dac
vouta outa 0 1.35
voutb outb 0 1.35
vcode code 0 0
bc c 0 v = v(vdd)*v(code)
bn n 0 v = v(vdd)*(1 - v(code))

* a second core for the full input span, y moved symmetrically about 1.35 V
irefl 0 irefl 1u
rrefl irefl 0 10meg
xbiasl irefl vbnl vbpl vbpcl vbncl vb34l idacal idacbl vdd vdd 0 vdd 0 bias
xcorel yal ral ral lzpa lzm1a vmid ral ybl rbl rbl lzpb lzm1b vmid rbl vbpl vbpcl vbnl vbncl vb34l vdd 0 core
rdacal idacal 0 1meg
rdacbl idacbl 0 1meg
vspan span 0 0
byal yal 0 v = 1.35 + v(span)/2
bybl ybl 0 v = 1.35 - v(span)/2
vlzpa lzpa vmid 0
vlzm1a lzm1a vmid 0
vlzpb lzpb vmid 0
vlzm1b lzm1b vmid 0

.control
* rest point, code 0
op
let xa_rest = v(ra)
let xb_rest = v(rb)
let ixa_rest = i(vixa)
let ixb_rest = i(vixb)
let izpa_rest = i(vzpa)
let izm1a_rest = i(vzm1a)
let izpb_rest = i(vzpb)
let izm1b_rest = i(vzm1b)
let idaca_code0 = i(vouta)
let idacb_code0 = i(voutb)
print xa_rest xb_rest ixa_rest ixb_rest izpa_rest izm1a_rest izpb_rest izm1b_rest idaca_code0 idacb_code0

* y of a swept over the span of bench vm_dc
dc vya 1.3 1.4 0.05
let a_xa_low = v(ra)[0]
let a_xa_high = v(ra)[2]
let a_xb_low = v(rb)[0]
let a_xb_high = v(rb)[2]
let a_ixa_low = i(vixa)[0]
let a_ixa_high = i(vixa)[2]
let a_ixb_low = i(vixb)[0]
let a_ixb_high = i(vixb)[2]
let a_izpa_low = i(vzpa)[0]
let a_izpa_high = i(vzpa)[2]
let a_izm1a_low = i(vzm1a)[0]
let a_izm1a_high = i(vzm1a)[2]
let a_izpb_low = i(vzpb)[0]
let a_izpb_high = i(vzpb)[2]
let a_izm1b_low = i(vzm1b)[0]
let a_izm1b_high = i(vzm1b)[2]
print a_xa_low a_xa_high a_xb_low a_xb_high a_ixa_low a_ixa_high a_ixb_low a_ixb_high
print a_izpa_low a_izpa_high a_izm1a_low a_izm1a_high a_izpb_low a_izpb_high a_izm1b_low a_izm1b_high

* y of b swept
dc vyb 1.3 1.4 0.05
let b_xa_low = v(ra)[0]
let b_xa_high = v(ra)[2]
let b_xb_low = v(rb)[0]
let b_xb_high = v(rb)[2]
let b_ixa_low = i(vixa)[0]
let b_ixa_high = i(vixa)[2]
let b_ixb_low = i(vixb)[0]
let b_ixb_high = i(vixb)[2]
let b_izpa_low = i(vzpa)[0]
let b_izpa_high = i(vzpa)[2]
let b_izm1a_low = i(vzm1a)[0]
let b_izm1a_high = i(vzm1a)[2]
let b_izpb_low = i(vzpb)[0]
let b_izpb_high = i(vzpb)[2]
let b_izm1b_low = i(vzm1b)[0]
let b_izm1b_high = i(vzm1b)[2]
print b_xa_low b_xa_high b_xb_low b_xb_high b_ixa_low b_ixa_high b_ixb_low b_ixb_high
print b_izpa_low b_izpa_high b_izm1a_low b_izm1a_high b_izpb_low b_izpb_high b_izm1b_low b_izm1b_high

* each z output moved 50 mV either way from vmid
dc vzpa -0.05 0.05 0.05
let zpa_low = i(vzpa)[0]
let zpa_high = i(vzpa)[2]
print zpa_low zpa_high
dc vzm1a -0.05 0.05 0.05
let zm1a_low = i(vzm1a)[0]
let zm1a_high = i(vzm1a)[2]
print zm1a_low zm1a_high
dc vzpb -0.05 0.05 0.05
let zpb_low = i(vzpb)[0]
let zpb_high = i(vzpb)[2]
print zpb_low zpb_high
dc vzm1b -0.05 0.05 0.05
let zm1b_low = i(vzm1b)[0]
let zm1b_high = i(vzm1b)[2]
print zm1b_low zm1b_high

* output current difference over +-0.5 V differential
dc vspan -0.5 0.5 0.05
let span_out = i(vlzpa) + i(vlzm1b) - i(vlzpb) - i(vlzm1a)
wrdata blocks_span.txt span_out

* dacs at code 63
alter vcode dc=1
op
let idaca_code63 = i(vouta)
let idacb_code63 = i(voutb)
print idaca_code63 idacb_code63
.endc
.end
