* core: two conveyors and r_x, the block that is drawn
.include opamp.spice
.include current_amp.spice
.include conveyor.spice

.subckt core ya xa xfba zpa zm1a zm2a ra yb xb xfbb zpb zm1b zm2b rb vbp vbpc vbn vbnc vb34 vdd vss

xa ya xa xfba zpa zm1a zm2a vbp vbpc vbn vbnc vb34 vdd vss conveyor
xb yb xb xfbb zpb zm1b zm2b vbp vbpc vbn vbnc vb34 vdd vss conveyor

* r_x, four 100 kOhm segments
xr1 ra r1 vss rhigh w=1u l=67.6u $ 1 um wide for matching, 67.6 um per 100 kOhm
xr2 r1 r2 vss rhigh w=1u l=67.6u
xr3 r2 r3 vss rhigh w=1u l=67.6u
xr4 r3 rb vss rhigh w=1u l=67.6u

.ends core
