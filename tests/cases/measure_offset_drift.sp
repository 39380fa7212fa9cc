* measure_offset_drift: an amplifier of known offset, trim step and temperature drift
* In trim (state 0) the loads read gain times the code's correction less the offset,
* zero at code 32 plus vos/step with the half-step unit in. In volt (state 1) the
* outputs give gm times the input less the remaining offset, which moves by drift
* for each kelvin from 27 C.
.param gain=10 gm=10u step=1.05m vos=12m drift=50u

vcode code 0 32
vstate state 0 0
vinp inp 0 1.35
vinm inm 0 1.35

.subckt loads code state
bp lp 0 v = (1 - v(state))*{gain/2}*({step}*(v(code) - 32) - {vos} - {drift}*(temper - 27))
bm lm 0 v = -(1 - v(state))*{gain/2}*({step}*(v(code) - 32) - {vos} - {drift}*(temper - 27))
.ends loads
xdut code state loads

bp 0 outp i = v(state)*{gm/2}*(v(inp) - v(inm) - {vos} - {drift}*(temper - 27) + {step}*(v(code) - 31.5))
bm 0 outm i = -v(state)*{gm/2}*(v(inp) - v(inm) - {vos} - {drift}*(temper - 27) + {step}*(v(code) - 31.5))
voutp outp 0 0
voutm outm 0 0

.control
option temp=27
.include bench/measure/trim_search.inc
.include bench/measure/offset_drift.inc
.endc
.end
