* class-a current amplifier: mn1 to mn4 on one source node and a 4 i_b tail
* mn1 carries the x current, mn2 copies it to zp, mn3 and mn4 take the opposite change

.subckt current_amp g x zp zm1 zm2 vbp vbpc vbn vbnc vb34 vdd vss

* i_b sources, low-voltage cascodes
xsx1 sxm vbp vdd vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ x branch at four times the output area, its error reaches the output twice
xsx2 sx vbp sxm vdd sg13_hv_pmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10/20 as two 10/10 in series, drawn in the output sources' units
xcx x vbpc sx vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ cascode threshold errors move the source's vds, so 16 um2
xsp sp vbp vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ w/l 0.5 for 0.4 V overdrive, 50 um2 for offset and flicker noise
xcp zp vbpc sp vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsm1 sm1 vbp vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcm1 zm1 vbpc sm1 vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsm2 sm2 vbp vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcm2 zm2 vbpc sm2 vdd sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* mn1 to mn4
* MN1 and MN2 give half of the offset and of the noise. Their gates load the
* op-amp's output and set the second pole with 50 pF on x, and their
* gate-source voltage sets g, which must stay below the op-amp pair's source
* with an input at 0.95 V at ss_cold.
xmn1 x g s vss sg13_hv_nmos w=20u l=14u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ w/l 1.4 for headroom at an input of 0.95 V, 280 um2 for offset
xmn2 zp g s vss sg13_hv_nmos w=20u l=14u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ matched to mn1
xmn3 zm1 vb34 s vss sg13_hv_nmos w=16u l=8u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ l of 8 um holds the gain with x and z 0.6 V apart
xmn4 zm2 vb34 s vss sg13_hv_nmos w=16u l=8u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* 4 i_b tail, low-voltage cascode
* The loop holds mn1 and mn2, so every tail error lands in mn3 and mn4 and
* half of it reaches zm1. The tail is therefore the largest device here, drawn
* as four series devices of the iref diode's length: one 104u/16u device
* carried 13 % more than 4 i_b, which pulled the trim loads 0.7 V low.
xtc s vbnc tail vss sg13_hv_nmos w=48u l=2u as=16.32p ad=16.32p ps=96.68u pd=96.68u
xtail1 tail vbn t1 vss sg13_hv_nmos w=104u l=4u as=35.36p ad=35.36p ps=208.7u pd=208.7u $ 52 times the iref diode's w/l, a quarter of the stack
xtail2 t1 vbn t2 vss sg13_hv_nmos w=104u l=4u as=35.36p ad=35.36p ps=208.7u pd=208.7u
xtail3 t2 vbn t3 vss sg13_hv_nmos w=104u l=4u as=35.36p ad=35.36p ps=208.7u pd=208.7u
xtail4 t3 vbn vss vss sg13_hv_nmos w=104u l=4u as=35.36p ad=35.36p ps=208.7u pd=208.7u

.ends current_amp
