* multiple-output second-generation current conveyor
* the op-amp senses at xfb, which meets x only at r_x

.subckt conveyor y x xfb zp zm1 zm2 vbp vbpc vbn vbnc vb34 vdd vss

xop xfb y g comp vbp vbnc vdd vss opamp
xamp g x zp zm1 zm2 vbp vbpc vbn vbnc vb34 vdd vss current_amp

* cascode miller compensation
* Cc returns to the source of the op-amp's output cascode, not to g, so that
* 50 pF of source capacitance on x in current mode leaves the second pole far
* above the loop's bandwidth.
xcc x comp cap_cmim w=50u l=50u $ 3.7 pF, loop near 110 kHz with the degenerated pair

.ends conveyor
