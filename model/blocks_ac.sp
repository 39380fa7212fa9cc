* blocks_ac: core with its bias in each mode, x to z response and output capacitance

* supplies and reference
vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
vcm vcm 0 1.35
iref 0 iref 1u
rref iref 0 10meg
irefc 0 irefc 1u
rrefc irefc 0 10meg

* volt: y driven differentially, x_fb meets x at r_x, z outputs held at vmid
xbias iref vbn vbp vbpc vbnc vb34 idaca idacb vdd vdd 0 vdd 0 bias
xcore ya ra ra zpa zm1a vmid ra yb rb rb zpb zm1b vmid rb vbp vbpc vbn vbnc vb34 vdd 0 core
vya ya 0 dc 1.35 ac 0.5
vyb yb 0 dc 1.35 ac 0.5 180
vzpa zpa vmid dc 0 ac 0
vzm1a zm1a vmid 0
vzpb zpb vmid 0
vzm1b zm1b vmid dc 0 ac 0
rdaca idaca 0 1meg
rdacb idacb 0 1meg

* curr: y at vcm, x and x_fb on the input pins, r_x left open, sources of 10 MOhm and 2 pF
xbiasc irefc vbnx vbpc_ vbpcc vbncc vb34c idacac idacbc vdd vdd 0 vdd 0 bias
xcorec vcm ina ina czpa czm1a vmid rfa vcm inb inb czpb czm1b vmid rfb vbpc_ vbpcc vbnx vbncc vb34c vdd 0 core
iina 0 ina dc 0 ac 0.5
iinb 0 inb dc 0 ac 0.5 180
rsa ina 0 10meg
rsb inb 0 10meg
csa ina 0 2p
csb inb 0 2p
vczpa czpa vmid 0
vczm1a czm1a vmid 0
vczpb czpb vmid 0
vczm1b czm1b vmid 0
rdacac idacac 0 1meg
rdacbc idacbc 0 1meg

.control
* curr: x node seen from the pin
dc iina -0.5u 0.5u 0.5u
let ina_low = v(ina)[0]
let ina_high = v(ina)[2]
print ina_low ina_high

* x to z response in both modes, differential output current
ac dec 20 100 10meg
let hv = i(vzpa) + i(vzm1b) - i(vzpb) - i(vzm1a)
let hi = i(vczpa) + i(vczm1b) - i(vczpb) - i(vczm1a)
let freq = frequency
wrdata blocks_ac.txt real(hv) imag(hv) real(hi) imag(hi)

* output capacitance of zp of a and zm1 of b at 1 MHz
alter vya acmag=0
alter vyb acmag=0
alter iina acmag=0
alter iinb acmag=0
alter vzpa acmag=1
alter vzm1b acmag=1
ac lin 1 1meg 1meg
let czpa = imag(i(vzpa))/(2*pi*1meg)
let czm1b = imag(i(vzm1b))/(2*pi*1meg)
print czpa czm1b
.endc
.end
