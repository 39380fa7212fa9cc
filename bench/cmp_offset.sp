comparator offset

.param difference=0
* Gear integration with a tight reltol, because trapezoidal ringing on the
* latch nodes at the reset edge flipped the set-reset latch in simulation.
.option method=gear reltol=1e-4

vvdd vdd 0 {vdd}
vvss vss 0 0
vmid mid 0 {vdd/2}

* differential input through the 1 MOhm loads
vdiff difference 0 {difference}
bsourcep sourcep 0 v = v(mid) + v(difference)/2
bsourcem sourcem 0 v = v(mid) - v(difference)/2
rinp sourcep inp 1meg
rinm sourcem inm 1meg
cinp inp 0 0.4p
cinm inm 0 0.4p

* clock starts high so the operating point is taken in reset
vclk clkdrive 0 pulse({vdd} 0 5u 10n 10n 4.99u 10u)
rclk clkdrive clk 1k
ven endrive 0 {vdd}
ren endrive en 1k
bbias vdd ib i = 0.5u*(1-exp(-max(v(vdd)-v(ib),0)/0.05))

xcomparator inp inm clk en ib out vdd vss comparator
cout out 0 10f

* binary search on the trip point
* Every trial starts from a fresh operating point and reads the second
* strobe, so no decision carries over from one trial to the next. The
* mismatch draw is kept across alterparam and reset.
.control
save v(out) v(vdd)
.include bench/measure/cmp_offset.inc
.endc

.end
