* measure_curr_offset: an amplifier whose trim leaves a known current offset
* In trim (state 0) the loads read gain times the code's correction less the
* offset, zero at code 32 plus vos/step with the half-step unit in. In curr
* (state 1 and curr 1) the outputs give gainc times the differential input
* current, plus an output offset that moves by istep for each code from 32,
* and by tempco for each kelvin from 27 C.
.param gain=10 step=1.05m vos=12m gainc=-2 ioff=10n istep=0 tempco=0

vcode code 0 32
vstate state 0 0
vcurr curr 0 0
vcm vcm 0 1.35

* sensors and loads that the measure takes off the pins and shorts
vinp sinp 0 1.35
vinm sinm 0 1.35
rinp sinp inp 1k
rinm sinm inm 1k
rlp lp 0 100k
rlm lm 0 100k

* differential input current, as in the bench
iinp vcm sense 0
vsense sense inp 0
finm inm vcm vsense 1
rsp inp vcm 10meg
rsm inm vcm 10meg

.subckt loads code state
bp lp 0 v = (1 - v(state))*{gain/2}*({step}*(v(code) - 32) - {vos})
bm lm 0 v = -(1 - v(state))*{gain/2}*({step}*(v(code) - 32) - {vos})
.ends loads
xdut code state loads

bp 0 outp i = v(state)*v(curr)*({gainc}*2*i(vsense) + {ioff} + {istep}*(v(code) - 32) + {tempco}*(temper - 27))/2
bm 0 outm i = -v(state)*v(curr)*({gainc}*2*i(vsense) + {ioff} + {istep}*(v(code) - 32) + {tempco}*(temper - 27))/2
voutp outp lp 0
voutm outm lm 0

.control
option temp=-40
.include bench/measure/trim_search.inc
.include bench/measure/curr_offset.inc
.endc
.end
