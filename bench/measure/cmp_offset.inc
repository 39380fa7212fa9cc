set lower = -10e-3
set upper = 10e-3
repeat 16
  let trial = ($lower + $upper)/2
  alterparam difference = $&trial
  reset
  tran 2n 16u 0 20n
  let decided = v(out)[length(v(out))-1]
  let threshold = v(vdd)[0]/2
  if decided > threshold
    set upper = $&trial
  else
    set lower = $&trial
  end
  destroy all
end
let offset_mv = ($lower + $upper)/2*1e3

* a search that never turned ends at an end of the range, which is no trip point
if abs(offset_mv) > 9.999
  echo no trip point within 10 mV
else
  print offset_mv
end
