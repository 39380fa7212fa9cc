.subckt supply_detect vddd present vdd vss

* bias stack, cut off by vddd
* The last device has its gate on vddd, so the stack passes 10 nA with vddd
* absent and 0.04 nA once vddd is up (tt). Every well is on vdd, and the body
* effect on xcut deepens the cut-off.
xbias bias bias vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ mirror reference, longest in the model's range
xdrop drop drop bias vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one diode drop ahead of the cut-off
xcut vss vddd drop vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ closes as vddd rises

* sense
xpull sense bias vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copies the stack current
xsense sense vddd vss vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, trips at 0.51 to 0.56 V of vddd over the corners

* output at vdd level, high while vddd is present
xinvn present sense vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ strong against xinvp, so present falls early
xinvp present sense vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, limits the current while sense lags a vdd ramp

.ends supply_detect
