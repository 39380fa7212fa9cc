* measure_trim_dac: output currents of a known transconductance and a trim offset of known steps
* The offset at the input rises by step for each code, and by step plus jump from code
* jumpcode-1 to jumpcode.
.param gm=5u step=1m jump=0 jumpcode=40

vinp inp 0 1.35
vinm inm 0 1.35
vcode code 0 0

* each output gives gm times the differential input plus the code's offset, read in series
bp 0 outp i = {gm}*(v(inp) - v(inm) + {step}*(v(code) - 32) + {jump}*u(v(code) - {jumpcode} + 0.5))
bm 0 outm i = -{gm}*(v(inp) - v(inm) + {step}*(v(code) - 32) + {jump}*u(v(code) - {jumpcode} + 0.5))
voutp outp 0 0
voutm outm 0 0

.control
.include bench/measure/trim_dac.inc
.endc
.end
