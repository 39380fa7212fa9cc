let errora = abs(v(xdut.xfba) - v(xdut.ya))
let errorb = abs(v(xdut.xfbb) - v(xdut.yb))
meas tran settlea when errora=1m cross=last
meas tran settleb when errorb=1m cross=last
meas tran lasta find errora at=100u
meas tran lastb find errorb at=100u
let settle_us = 1e6*max(settlea, settleb)
if lasta >= 1m or lastb >= 1m
  echo not settled at the end of the run
  let settle_us = 100
end
print settle_us
