* control pins of pima_analog, each a driver on the vddd supply through 1 kOhm
* code is the trim code, the rest are 0 or 1

.subckt pins d5 d4 d3 d2 d1 d0 cmp_en half_en y_in y_cm x_rx x_in out_pin out_load clamp bias_on vddd
+ params: code=32 cmpen=0 half=0 yin=0 ycm=1 xrx=1 xin=0 outpin=0 outload=1 clampon=0 biason=1
e5 s5 0 vddd 0 {floor(code/32)}
e4 s4 0 vddd 0 {(floor(code/16)-2*floor(code/32))}
e3 s3 0 vddd 0 {(floor(code/8)-2*floor(code/16))}
e2 s2 0 vddd 0 {(floor(code/4)-2*floor(code/8))}
e1 s1 0 vddd 0 {(floor(code/2)-2*floor(code/4))}
e0 s0 0 vddd 0 {(code-2*floor(code/2))}
ecmpen scmpen 0 vddd 0 {cmpen}
ehalf shalf 0 vddd 0 {half}
eyin syin 0 vddd 0 {yin}
eycm sycm 0 vddd 0 {ycm}
exrx sxrx 0 vddd 0 {xrx}
exin sxin 0 vddd 0 {xin}
eoutpin soutpin 0 vddd 0 {outpin}
eoutload soutload 0 vddd 0 {outload}
eclamp sclamp 0 vddd 0 {clampon}
ebias sbias 0 vddd 0 {biason}
r5 s5 d5 1k
r4 s4 d4 1k
r3 s3 d3 1k
r2 s2 d2 1k
r1 s1 d1 1k
r0 s0 d0 1k
rcmpen scmpen cmp_en 1k
rhalf shalf half_en 1k
ryin syin y_in 1k
rycm sycm y_cm 1k
rxrx sxrx x_rx 1k
rxin sxin x_in 1k
routpin soutpin out_pin 1k
routload soutload out_load 1k
rclamp sclamp clamp 1k
rbias sbias bias_on 1k
.ends pins
