* measure_offset_cover: trim loads of a known input offset, trim step and gain
* The loads read gain times the input less the offset, plus step for each code
* above 32, about vmid plus level. The input reaches the loads only with y on
* the inputs.
.param gain=10 step=1.05m vos=12m level=0

vcode code 0 32
vmid vmid 0 1.65
vyin ysel 0 0
vinp inp 0 1.35
vinm inm 0 1.35

.subckt loads code ysel inp inm vmid
bp lp 0 v = v(vmid) + {level} + {gain/2}*(v(ysel)*(v(inp) - v(inm)) - {vos} + {step}*(v(code) - 32))
bm lm 0 v = v(vmid) + {level} - {gain/2}*(v(ysel)*(v(inp) - v(inm)) - {vos} + {step}*(v(code) - 32))
.ends loads
xdut code ysel inp inm vmid loads

.control
.include bench/measure/offset_cover.inc
.endc
.end
