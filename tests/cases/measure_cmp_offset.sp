* measure_cmp_offset: a comparator that decides high above a known differential input
.param difference=0 trip=2.5m high=1 low=0

vvdd vdd 0 3.3
vdiff difference 0 {difference}
bout out 0 v = v(difference) > {trip} ? {high}*v(vdd) : {low}*v(vdd)
rout out 0 1meg

.control
save v(out) v(vdd)
.include bench/measure/cmp_offset.inc
.endc
.end
