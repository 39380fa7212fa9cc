.subckt level_up in out outb present vddd vdd vss

* input inverter
xinvn inb in vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum length, light load
xinvp inb in vddd vddd sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ wide for the 1.08 V supply

* latch
xna a in vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide to flip the latch with 1.08 V on the gate
xnb b inb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xna
xpa a b vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak so the input side wins
xpb b a vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak so the input side wins

* release without vddd
* present is low while vddd is absent, and xrelease then holds a at vdd, so out
* is low and every gate it drives is open.
xrelease a present vdd vdd sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ beats xna, whose gate falls with vddd

* output buffers
xon out a vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong against xop for a low trip point
xop out a vdd vdd sg13_hv_pmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak for a low trip point
xobn outb out vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives four gate inverters
xobp outb out vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives four gate inverters

.ends level_up
