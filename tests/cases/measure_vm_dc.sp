* measure_vm_dc: output currents of a known transconductance and an r_x replica of known value
.param gm=5u rx=400k

vinp inp 0 1.35
vinm inm 0 1.35

* each output gives gm times the differential input, read in series
bp 0 outp i = {gm}*(v(inp) - v(inm))
bm 0 outm i = -{gm}*(v(inp) - v(inm))
voutp outp 0 0
voutm outm 0 0

vrx rxa 0 1
rrx rxa 0 {rx}

.control
.include bench/measure/vm_dc.inc
.endc
.end
