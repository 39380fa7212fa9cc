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
