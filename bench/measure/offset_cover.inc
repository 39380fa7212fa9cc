* load voltage at both ends of the code, y at vcm
dc vcode 0 63 63
let across = v(xdut.lp) - v(xdut.lm)
let half_span = (across[1] - across[0])/2
set half_span = "$&half_span"

* the trim's centre
alter vcode dc=32
op
let centre = v(xdut.lp) - v(xdut.lm)
set centre = "$&centre"

* mean level of the two loads against vmid, where the z outputs must stay saturated
let load_level_mv = 500*(v(xdut.lp) + v(xdut.lm)) - 1000*v(vmid)
print load_level_mv

* share of half the span that the search must cover, positive above the centre code
let cover_pct = -100*$centre/$half_span
print cover_pct

* input-referred, from a 10 mV step with y on the inputs
alter vyin dc=1
dc vinp 1.345 1.355 10m
let step = v(xdut.lp) - v(xdut.lm)
let gain = (step[1] - step[0])/10m
let offset_mv = -1000*$centre/gain
let half_span_mv = 1000*abs($half_span/gain)
print offset_mv half_span_mv
