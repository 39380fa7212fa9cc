* search at 27 C whatever the corner's temperature
option temp=27

* successive approximation from code 100000, msb first
* The comparator's output is high, asking for a higher code, when the
* load on outm sits above the load on outp. Each decision keeps or clears
* the trial bit and sets the next one.
set code = 32
set weight = 32
repeat 6
  alter vcode dc = $code
  op
  let across = v(xdut.lp) - v(xdut.lm)
  let trial = $code
  if across ge 0
    let trial = $code - $weight
  end
  let next = $weight/2
  let trial = trial + next
  set code = "$&trial"
  set weight = "$&next"
end
let final_code = $code - $weight
set final_code = "$&final_code"
print final_code

* volt state, half-step unit out, offset from a 10 mV differential step
alter vcode dc = $final_code
alter vstate dc = 1
foreach degrees 27 -40 85
  option temp=$degrees
  dc vinp 1.345 1.355 10m
  let idiff = i(voutp) - i(voutm)
  let gm = (idiff[1] - idiff[0])/10m
  let offset = -1000*(idiff[0] + idiff[1])/(2*gm)
  let gm_uav = 1e6*gm
  echo temp $degrees
  print gm_uav
  if $degrees eq 27
    let trimmed_mv = offset
    print trimmed_mv
  else
    let drift_mv = offset
    print drift_mv
  end
end
