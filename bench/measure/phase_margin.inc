* a failed let or measure keeps the last conveyor's value, so clear them first
* and use t up at the end
unlet l lmag lph fc phc pm_deg
let l = t/(1-t)
let lmag = db(l)
let lph = 180/pi*cph(l)
meas ac fc when lmag=0 fall=1
meas ac phc find lph when lmag=0 fall=1
let pm_deg = 180 + phc
print pm_deg
unlet t
