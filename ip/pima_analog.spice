* pima_analog: core, 18 gates, two trim dacs, trim loads, comparator, bias with its power-down, level shifters and their supply detector
* control inputs are at vddd level from the controller, cmp is the decision back at vddd level

.subckt pima_analog vdd vss vddd iref inp inm vcm vmid outp outm strobe cmp
+ d5 d4 d3 d2 d1 d0 cmp_en half_en y_in y_cm x_rx x_in out_pin out_load clamp bias_on

xbias iref vbn vbp vbpc vbnc vb34 idaca idacb icmp lbias_on lbias_onb vdd vss bias
* outp side sums zp of a and zm1 of b, zm2 of both returns to vmid
xcore ya xa xfba op om vmid ra yb xb xfbb om op vmid rb vbp vbpc vbn vbnc vb34 vdd vss core
xwop op vss cparasitic c=40f
xwom om vss cparasitic c=40f

* supply detector, releases every level shifter while vddd is absent
xdetect vddd vddd_present vdd vss supply_detect
xwpresent vddd_present vss cparasitic c=20f $ wire along the shifter row, estimated

* level shifters up
xlstrobe strobe lstrobe lstrobeb vddd_present vddd vdd vss level_up
xl5 d5 ld5 ln5 vddd_present vddd vdd vss level_up
xl4 d4 ld4 ln4 vddd_present vddd vdd vss level_up
xl3 d3 ld3 ln3 vddd_present vddd vdd vss level_up
xl2 d2 ld2 ln2 vddd_present vddd vdd vss level_up
xl1 d1 ld1 ln1 vddd_present vddd vdd vss level_up
xl0 d0 ld0 ln0 vddd_present vddd vdd vss level_up
xlen cmp_en lcmp_en lcmp_enb vddd_present vddd vdd vss level_up
xlhalf half_en lhalf lhalfb vddd_present vddd vdd vss level_up
xlyin y_in ly_in ly_inb vddd_present vddd vdd vss level_up
xlycm y_cm ly_cm_req ly_cm_reqb vddd_present vddd vdd vss level_up
xlxrx x_rx lx_rx lx_rxb vddd_present vddd vdd vss level_up
xlxin x_in lx_in lx_inb vddd_present vddd vdd vss level_up
xlout out_pin lout lout_b vddd_present vddd vdd vss level_up
xlload out_load lload lload_b vddd_present vddd vdd vss level_up
xlclamp clamp lclamp lclamp_b vddd_present vddd vdd vss level_up
xlbias bias_on lbias_on lbias_onb vddd_present vddd vdd vss level_up

* s2 interlock
* S2's gate line rises only once the detector reads S1's line low, at 0.53 to
* 0.77 V over the corners, where S1 already passes under 1 nA. EN falling just
* after VM opens S1 and closes S2 on one event, and the shifters fall slower
* than they rise. A plain NOR on ly_in released S2 at its own trip point, 0.1 ns
* before ly_in reached 0.5 V, so a low-trip detector feeds it instead.
xildn ildn ly_in vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong against xildp, trips near the nMOS threshold
xildp ildn ly_in vdd vdd sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, long
xwild ildn vss cparasitic c=5f $ wire, estimated
xwilb ildb vss cparasitic c=5f $ wire, estimated
xilbn ildb ildn vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xilbp ildb ildn vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xilpa ilp ly_cm_reqb vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair, twice the tgate inverter's width
xilpb ly_cm ildb ilp vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xilna ly_cm ly_cm_reqb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xilnb ly_cm ildb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* conveyor a gates
xs1a ya inp ly_in vdd vss tgate
xs2a ya vcm ly_cm vdd vss tgate
xs3a xa ra lx_rx vdd vss tgate
xs4a xfba ra lx_rx vdd vss tgate
xs5a xa inp lx_in vdd vss tgate
xs6a xfba inp lx_in vdd vss tgate

* conveyor b gates
xs1b yb inm ly_in vdd vss tgate
xs2b yb vcm ly_cm vdd vss tgate
xs3b xb rb lx_rx vdd vss tgate
xs4b xfbb rb lx_rx vdd vss tgate
xs5b xb inm lx_in vdd vss tgate
xs6b xfbb inm lx_in vdd vss tgate

* output gates
xs7 op outp lout vdd vss tgate
xs8 om outm lout vdd vss tgate
xs9 op lp lload vdd vss tgate
xs10 om lm lload vdd vss tgate

* input clamps for current mode
xs11 inp vcm lclamp vdd vss tgate
xs12 inm vcm lclamp vdd vss tgate

* trim loads, 1 MOhm each
xrlp lp vmid vss rhigh w=1u l=676u $ 1 um wide for matching, 10 mV across it per 1 mV of input offset
xrlm lm vmid vss rhigh w=1u l=676u

* trim dacs: a takes the code, b its complement and the half-step unit
xdaca xa vmid idaca ld5 ld4 ld3 ld2 ld1 ld0 ln5 ln4 ln3 ln2 ln1 ln0 vss vdd vdd vss trim_dac
xdacb xb vmid idacb ln5 ln4 ln3 ln2 ln1 ln0 ld5 ld4 ld3 ld2 ld1 ld0 lhalf lhalfb vdd vss trim_dac

* comparator, inputs crossed so that 1 asks for a higher code
xcmp lm lp lstrobe lcmp_en icmp lcmp vdd vss comparator
xld lcmp cmp vddd vdd vss level_down

* estimated wire loads on the pins
xwinp inp vss cparasitic c=50f
xwinm inm vss cparasitic c=50f
xwoutp outp vss cparasitic c=50f
xwoutm outm vss cparasitic c=50f
xwvcm vcm vss cparasitic c=50f
xwiref iref vss cparasitic c=50f $ pin net to the bias
xwvbn vbn vss cparasitic c=100f $ bias to the mirror gates of both conveyors

* estimated wire loads on the level shifter outputs, each routed from the shifter row to its gates
xwlstrobe lstrobe vss cparasitic c=20f
xwlcmpen lcmp_en vss cparasitic c=20f
xwld5 ld5 vss cparasitic c=20f $ code lines run to both dacs
xwln5 ln5 vss cparasitic c=20f
xwld4 ld4 vss cparasitic c=20f
xwln4 ln4 vss cparasitic c=20f
xwld3 ld3 vss cparasitic c=20f
xwln3 ln3 vss cparasitic c=20f
xwld2 ld2 vss cparasitic c=20f
xwln2 ln2 vss cparasitic c=20f
xwld1 ld1 vss cparasitic c=20f
xwln1 ln1 vss cparasitic c=20f
xwld0 ld0 vss cparasitic c=20f
xwln0 ln0 vss cparasitic c=20f
xwlhalf lhalf vss cparasitic c=20f
xwlhalfb lhalfb vss cparasitic c=20f
xwlyin ly_in vss cparasitic c=20f $ gate lines run to both conveyors' switches
xwlycm ly_cm vss cparasitic c=20f
xwlxrx lx_rx vss cparasitic c=20f
xwlxin lx_in vss cparasitic c=20f
xwlout lout vss cparasitic c=20f
xwlload lload vss cparasitic c=20f
xwlclamp lclamp vss cparasitic c=20f
xwlbias lbias_on vss cparasitic c=20f $ both bias lines run along the bias only
xwlbiasb lbias_onb vss cparasitic c=20f

.ends pima_analog
