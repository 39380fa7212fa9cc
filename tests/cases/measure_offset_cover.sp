* measure_offset_cover: trim loads of a known input offset, trim step and gain
* The loads read gain times the input less the offset, plus step for each code
* above 32. The input reaches the loads only with y on the inputs.
.param gain=10 step=1.05m vos=12m

vcode code 0 32
vyin ysel 0 0
vinp inp 0 1.35
vinm inm 0 1.35

.subckt loads code ysel inp inm
bp lp 0 v = {gain/2}*(v(ysel)*(v(inp) - v(inm)) - {vos} + {step}*(v(code) - 32))
bm lm 0 v = -{gain/2}*(v(ysel)*(v(inp) - v(inm)) - {vos} + {step}*(v(code) - 32))
.ends loads
xdut code ysel inp inm loads

.control
.include bench/measure/offset_cover.inc
.endc
.end
