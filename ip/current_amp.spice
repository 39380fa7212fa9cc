* class-a current amplifier: mn1 to mn4 on one source node and a 4 i_b tail
* mn1 carries the x current, mn2 copies it to zp, mn3 and mn4 take the opposite change

.subckt current_amp g x zp zm1 zm2 vbp vbpc vbn vbnc vb34 vdd vss

* i_b sources, low-voltage cascodes
xsx1 sxm vbp vdd vdd sg13_hv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ x branch at four times the output area, its error reaches the output twice
xsx2 sx vbp sxm vdd sg13_hv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 5/10 as two 5/5 in series, so it is drawn in the output sources' 5 um units
xcx x vbpc sx vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ short cascode, small vdsat
xsp sp vbp vdd vdd sg13_hv_pmos w=2.5u l=5u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ w/l 0.5 for 0.4 V overdrive, low noise
xcp zp vbpc sp vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsm1 sm1 vbp vdd vdd sg13_hv_pmos w=2.5u l=5u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xcm1 zm1 vbpc sm1 vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsm2 sm2 vbp vdd vdd sg13_hv_pmos w=2.5u l=5u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xcm2 zm2 vbpc sm2 vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* mn1 to mn4
xmn1 x g s vss sg13_hv_nmos w=18u l=6u as=6.12p ad=6.12p ps=36.68u pd=36.68u $ 2.25 times the area of mn3 at the same w/l, gm/i near 10
xmn2 zp g s vss sg13_hv_nmos w=18u l=6u as=6.12p ad=6.12p ps=36.68u pd=36.68u $ matched to mn1
xmn3 zm1 vb34 s vss sg13_hv_nmos w=12u l=4u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ l of 4 um holds the gain with x and z 0.6 V apart
xmn4 zm2 vb34 s vss sg13_hv_nmos w=12u l=4u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* 4 i_b tail, low-voltage cascode
xtc s vbnc tail vss sg13_hv_nmos w=24u l=1u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xtail tail vbn vss vss sg13_hv_nmos w=26u l=4u as=8.84p ad=8.84p ps=52.68u pd=52.68u $ 13 times the iref diode

.ends current_amp
