* multiple-output second-generation current conveyor
* the op-amp senses at xfb, which meets x only at r_x

.subckt conveyor y x xfb zp zm1 zm2 vbp vbpc vbn vbnc vb34 vnull vdd vss

xop xfb y g vbp vbnc vdd vss opamp
xamp g x zp zm1 zm2 vbp vbpc vbn vbnc vb34 vdd vss current_amp

* miller compensation
xnull g vnull comp vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ triode near 2/gm of mn1, gate one mn replica above g so it tracks gm over corners
xcc x comp cap_cmim w=66u l=66u $ 6.5 pF sets gbw near 0.3 MHz

.ends conveyor
