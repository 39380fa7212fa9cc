* bias: iref mirrors, cascode gates, mn3/mn4 gate, dac and comparator currents
* every current is a ratio of what enters iref, after the source's own shunt

.subckt bias iref vbn vbp vbpc vbnc vb34 idaca idacb icmp on onb vdd vss

* iref diode
xref iref iref vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA per square keeps iref near 0.8 V

* power-down, on low
* The nmos mirror gate line leaves the iref diode for vss and every other gate
* line goes to the rail that turns its devices off. The diode keeps the
* reference, so the pin stays near 0.8 V and never reaches a junction.
xconnect iref on vbn vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate line only, no dc current
xoffn vbn onb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds against leakage only
xoffnc vbnc onb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff34 vb34 onb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffp vbp on vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffpc vbpc on vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffpd pd on vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ dac and comparator line

* i_b pmos reference, 3 uA, gate taken above its cascode so the diode sits at the sources' vds
xnb vbp vbn vss vss sg13_hv_nmos w=6.5u l=4u as=2.21p ad=2.21p ps=13.68u pd=13.68u $ 3.25 times the iref diode
xcb vbp vbpc sb vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsb sb vbp vdd vdd sg13_hv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ the i_b sources' size, so their ratio holds

* pmos cascode gate, 1 uA
xnpc vbpc vbn vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ w/l 1/8 puts the source 0.5 V below vdd

* nmos cascode gate, 1 uA
xsnc snc vbp vdd vdd sg13_hv_pmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnc vbnc vbnc vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter of the w/l of the iref diode, so the tail keeps about one overdrive of vds
xsnc2 vbnc vbpc snc vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* mn3/mn4 gate, 1 uA
xss ss vbp vdd vdd sg13_hv_pmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsc vb34 vbpc ss vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrep1 vb34 vb34 low vss sg13_hv_nmos w=8u l=6u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ half of mn3's density, so the common source sits a little below low and g leaves the op-amp pair 0.12 V at ss_cold with an input at 0.95 V
xlow low low vss vss sg13_hv_nmos w=320u l=1u as=108.8p ad=108.8p ps=640.68u pd=640.68u $ deep weak inversion keeps the common source low

* dac and comparator currents
xnd pd vbn vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of iref
xpd pd pd vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpda idaca pd vdd vdd sg13_hv_pmos w=1u l=5.1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 64 units of 2.63 nA, ratio set at tt
xpdb idacb pd vdd vdd sg13_hv_pmos w=1u l=5.1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcmp icmp pd vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 uA

.ends bias
