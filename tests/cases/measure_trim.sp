* measure_trim: controller pins, outputs and supply currents of known timing and level
* The outputs hold the current of each input-referred offset in its window and a large
* current between the windows. Offsets are in volts.
.param level=1.2 tdone=150u code=37 gm=10u offset135=0.4m offset120=0.1m offset150=0.25m offsetraw=-12m
+ idd=30u iddd=2u strobe_stop=143u

* supplies, and en with the digital supply, all ramped in 10 us
vdd vdd 0 3.3
vddd vddd 0 pwl(0 0 10u {level})
ven en 0 pwl(0 0 10u {level})
idd vdd 0 pwl(0 0 159.8u 0 159.9u {idd} 170.1u {idd} 170.2u 0)
iddd vddd 0 pwl(0 {5*iddd} 159.8u {5*iddd} 159.9u {iddd} 170.1u {iddd} 170.2u {5*iddd})

* done rises in 1 us about tdone, and the code goes from the trial code to code at tdone
vdone done 0 pwl(0 0 {tdone-0.5u} 0 {tdone+0.5u} {level})
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
vd5 d5 0 pwl(0 0 10u {level} {tdone} {level} {tdone+10n} {b5*level})
vd4 d4 0 pwl(0 0 {tdone} 0 {tdone+10n} {b4*level})
vd3 d3 0 pwl(0 0 {tdone} 0 {tdone+10n} {b3*level})
vd2 d2 0 pwl(0 0 {tdone} 0 {tdone+10n} {b2*level})
vd1 d1 0 pwl(0 0 {tdone} 0 {tdone+10n} {b1*level})
vd0 d0 0 pwl(0 0 {tdone} 0 {tdone+10n} {b0*level})

* outputs across 100 kOhm: offset at 1.35 V, 10 mV step, then 1.2 and 1.5 V
.param guard={100k*gm*0.1} v135={-100k*gm*offset135} vstep={100k*gm*(10m-offset135)}
.param v120={-100k*gm*offset120} v150={-100k*gm*offset150}
voutm outm 0 0.1
voutp outp outm pwl(0 {guard} 159.8u {guard} 159.9u {v135} 170.1u {v135} 170.2u {guard}
+ 179.8u {guard} 179.9u {vstep} 190.1u {vstep} 190.2u {guard}
+ 199.8u {guard} 199.9u {v120} 210.1u {v120} 210.2u {guard}
+ 219.8u {guard} 219.9u {v150} 230u {v150})

* trim loads of 1 MOhm before the msb strobe, and the comparator strobe on the 3.3 V side,
* falling at 10 us + k 10 us and rising 5 us later until strobe_stop, then high
.subckt loads ground params: gm=1 offsetraw=0 guard=0 strobe_stop=143u
vlm lm ground 1.65
vlp lp lm pwl(0 {10*guard} 59.8u {10*guard} 59.9u {-1meg*gm*offsetraw} 70.1u {-1meg*gm*offsetraw} 70.2u {10*guard})
vclock clock ground pulse(3.3 0 10u 10n 10n 4.99u 10u)
bstrobe lstrobe ground v = time < {strobe_stop} ? v(clock) : 3.3
.ends
xdut 0 loads gm={gm} offsetraw={offsetraw} guard={guard} strobe_stop={strobe_stop}

.control
tran 20n 230u 0 50n
.include bench/measure/trim.inc
.endc
.end
