* trim code bits d5 to d0 from the voltage of node code, on the vddd supply through 1 kOhm
b5 s5 0 v = v(vddd)*floor(v(code)/32 + 1e-3)
b4 s4 0 v = v(vddd)*(floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
b3 s3 0 v = v(vddd)*(floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
b2 s2 0 v = v(vddd)*(floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
b1 s1 0 v = v(vddd)*(floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
b0 s0 0 v = v(vddd)*(floor(v(code) + 1e-3) - 2*floor(v(code)/2 + 1e-3))
r5 s5 d5 1k
r4 s4 d4 1k
r3 s3 d3 1k
r2 s2 d2 1k
r1 s1 d1 1k
r0 s0 d0 1k
