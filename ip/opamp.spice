* conveyor op-amp: pmos pair, nmos mirror load, pmos tail
* inp is x_fb and inm is y, out drives the gates of mn1 and mn2

.subckt opamp inp inm out comp vbp vbnc vdd vss

* tail, 1 uA from the i_b gate line
xtail tail vbp vdd vdd sg13_hv_pmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ w/l a sixth of the i_b source for a third of its current

* pair, bodies on the tail for headroom at ss_cold
xin1 mirror inp s1 tail sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ weak inversion, large area for offset
xin2 out inm s2 tail sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ matched to xin1

* pair degeneration, 200 kOhm a side
* The pair's transconductance is then near 1/200 kOhm in rhigh, like r_x, so
* the loop closes below the zero that the compensation current makes at x
* (about 2/(r_x cc)) at every corner, and the transconductance does not peak.
xrd1a s1 d1 vss rhigh w=1u l=67.6u $ r_x's 100 kOhm segment
xrd1b d1 tail vss rhigh w=1u l=67.6u
xrd2a s2 d2 vss rhigh w=1u l=67.6u
xrd2b d2 tail vss rhigh w=1u l=67.6u

* low-voltage cascode mirror load
* The diode side sits at one gate-source voltage, so the pair stays saturated
* with an input at 0.95 V. The cascodes hold both lower drains at one vds, and
* the source of xcas2 takes the compensation current.
xload1 low mirror l1 vss sg13_hv_nmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ large area, its mismatch is referred through the degenerated pair
xload2 comp mirror l2 vss sg13_hv_nmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matched to xload1
xcas1 mirror vbnc low vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ high w/l leaves the lower devices vds above their saturation
xcas2 out vbnc comp vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* load degeneration, 200 kOhm a side
* It holds the load's transconductance near the pair's, so a load threshold
* error reaches the input about one to one and not several times over.
xrl1a l1 e1 vss rhigh w=1u l=67.6u
xrl1b e1 vss vss rhigh w=1u l=67.6u
xrl2a l2 e2 vss rhigh w=1u l=67.6u
xrl2b e2 vss vss rhigh w=1u l=67.6u

.ends opamp
