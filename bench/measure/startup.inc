let errora = abs(v(xdut.xfba) - v(xdut.ya))
let errorb = abs(v(xdut.xfbb) - v(xdut.yb))
meas tran settlea when errora=1m cross=last
meas tran settleb when errorb=1m cross=last
* the last point of the run, because a find at the stop time fails where the
* last time point rounds below it
let lasta = errora[length(errora)-1]
let lastb = errorb[length(errorb)-1]
print lasta lastb
let settle_us = 1e6*max(settlea, settleb)
if lasta >= 1m or lastb >= 1m
  echo not settled at the end of the run
  let settle_us = 100
end
print settle_us
