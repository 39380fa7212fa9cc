* trim timing, at the controller's threshold of half vddd
let level = vecmax(v(vddd))
let half = level/2
set half = "$&half"
meas tran ten when v(en)=$half rise=1
meas tran tdone when v(done)=$half rise=1
let cycles = (tdone - ten)/10u
let code = (32*v(d5) + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0))/level
* the last point of the run, because a find at the stop time fails where the
* last time point rounds below it
let final_code = code[length(code)-1]

* output currents averaged over one clock period
let idiff = (v(outp) - v(outm))/100k
meas tran i135 avg idiff from=160u to=170u
meas tran istep avg idiff from=180u to=190u
meas tran i120 avg idiff from=200u to=210u
meas tran i150 avg idiff from=220u to=230u
let gmdiff = (istep - i135)/10m
let offset_mv = -1000*i135/gmdiff
let offset120 = -i120/gmdiff
let offset150 = -i150/gmdiff
let offset135 = -i135/gmdiff
let spread = max(max(offset120, offset135), offset150) - min(min(offset120, offset135), offset150)
let cmrr_db = 20*log10(0.3/spread)

* untrimmed: mid code with the half-step unit, read across the trim loads before the msb strobe
let iload = (v(xdut.lp) - v(xdut.lm))/1meg
meas tran iraw avg iload from=60u to=70u
let offset_raw_mv = -1000*iraw/gmdiff

* supply current in volt, with the reference
let isupply = -vdd#branch - vddd#branch
meas tran isum avg isupply from=160u to=170u
let idd_ua = 1e6*(isum + 1u)

* strobe edges on the 3.3 V side from DONE to the end of the run
let strobe_high = v(xdut.lstrobe) gt vecmax(v(vdd))/2
let points = length(strobe_high)
let after_done = time[1,points-1] gt tdone
let flips = abs(strobe_high[1,points-1] - strobe_high[0,points-2])
let strobe_edges = mean(flips*after_done)*(points-1)

print cycles final_code offset_mv offset_raw_mv cmrr_db idd_ua strobe_edges
