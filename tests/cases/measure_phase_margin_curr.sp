* measure_phase_margin_curr: current-mode margins of two two-pole loops, under both names
.param gaina=1e4 pole2a=200k gainb=1e4 pole2b=200k

* loop gain gain/((1+s/10)(1+s/pole2)) with x fed back to y
.subckt follower y x params: gain=1 pole2=1
eerror drive 0 y x {gain}
r1 drive n1 1k
c1 n1 0 {1/(6.283185307179586e3*10)}
ebuffer n2 0 n1 0 1
r2 n2 x 1k
c2 x 0 {1/(6.283185307179586e3*pole2)}
.ends

vy y 0 dc 0 ac 1
xa y xa follower gain={gaina} pole2={pole2a}
xb y xb follower gain={gainb} pole2={pole2b}

.control
ac dec 40 1k 100meg
let t = v(xa)/v(y)
.include bench/measure/phase_margin.inc
.include bench/measure/phase_margin_curr.inc
let t = v(xb)/v(y)
.include bench/measure/phase_margin.inc
.include bench/measure/phase_margin_curr.inc
.endc
.end
