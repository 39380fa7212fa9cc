* multiple-output second-generation current conveyor
* the op-amp senses at xfb, which meets x only at r_x

.subckt conveyor y x xfb zp zm1 zm2 vbp vbpc vbn vbnc vb34 vdd vss

xop xfb y g comp vbp vbnc vdd vss opamp
xamp g x zp zm1 zm2 vbp vbpc vbn vbnc vb34 vdd vss current_amp

* cascode miller compensation
* Cc returns to the source of the op-amp's output cascode, not to g. With
* 50 pF of source capacitance on x in current mode the second pole then stays
* well above the loop's crossing, and no nulling resistor is needed.
xcc x comp cap_cmim w=66u l=66u $ 6.5 pF, loop crossing near 60 to 110 kHz with the degenerated pair

.ends conveyor
