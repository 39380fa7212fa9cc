Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
the fix that is now in the design. Figures come from single ngspice runs of the
named bench or test case at the named corner, all of 2026-12-24. Where no bench
is named, the figure came from a one-off deck of the block alone that is not
kept in the repository.

Conveyor loop with a weak nulling resistor
------------------------------------------

The first nulling device (1 um by 4 um, gate one replica gate-source voltage
above g) sat close to threshold and gave several hundred kOhm. Above the zero
of Cc and Rz the loop gain then stays near gm1 Rz times the second stage gain,
so the unity-gain frequency moved to 4.7 MHz and the phase margin fell to 17
degrees in voltage mode and below zero with 2.4 pF and 10 MOhm on X (one
conveyor with an ideal break at its op-amp input, tt). The device is now 4 um
by 4 um, about twice 1/gm of MN1, which puts the zero in the left half plane.
Row loop_phase_margin then reads 71.7 to 98.3 degrees over the three corners
(CI signoff run at commit e6b241e).

Systematic op-amp offset from the mirror load
---------------------------------------------

The op-amp output sits at the gate of MN1 (about 1.43 V at tt) while its mirror
diode sits at 0.72 V. The 0.7 V difference in drain voltage gave 0.73 mV of
systematic offset between X and Y, which alone would use most of the 1 mV
window of the start-up row. The load is now a cascoded mirror, so both lower
devices see the same drain voltage, and the offset is 67 uV.

Operating point of the level shifters
-------------------------------------

With the real level shifters in pima_analog the operating point failed in
gmin and source stepping, and ngspice fell back to a transient operating point
(bench vm_dc, tt). The release stack of each level shifter carries only a few
nA, so its inner nodes float for Newton's method. Every simulation now runs
with rshunt=1e13, which puts 10 TOhm from each node to ground. At 3.6 V that is
0.36 pA, against the 2.6 nA trim unit.

The release stacks have since left the level shifters for one supply detector,
whose own stack still carries nA (see the level shifter without VDDD below).
A copy of the vm_dc deck without rshunt then converged in dynamic gmin stepping
at tt, ss_cold and ff_hot with the same gm, where the same copy before the
change still fell back to a transient operating point at tt (commit 7b04415
against 9378c10, 2026-12-25). No other bench was run without rshunt, so every
simulation keeps it.

Power-up transients
-------------------

The trim bench powers the amplifier and the controller up from zero, and some
mismatch samples stopped there with "timestep too small", between 3 and 6 us
into the 10 us supply ramp, or at a clock edge during the search (2 of 20
samples at tt, 3 of 20 at ss_cold in the first signoff runs). Starting from
uic, lowering gmin, a 20 us ramp and trapezoidal integration each cleared some
samples but not all. Allowing 40 Newton iterations for each time point
(itl4=40, now in every run) cleared the failures at clock edges, and a largest
step of 50 ns cleared the ramp on every failing sample tried. The start-up bench
limits its step to 20 ns for the same reason, and with 0.1 us steps it also read
3 us short. The 50 ns step makes each trim run about 1.7 times longer. The
50 ns step did not clear every later sample; see the time step collapse below.

Miller current in the output copies
-----------------------------------

Cc connects the op-amp output to X, so its current flows through MN1 and is
copied by MN2 to Z_P and by MN3 and MN4 to the negative outputs. The
transconductance therefore rises with frequency, by a zero near
1/(pi R_X Cc), about 120 kHz at tt. It adds 0.3% at 10 kHz and 1.45 dB of
peaking at 125 kHz ahead of the 159 kHz pole of the bench load (bench vm_ac,
tt). No row is missed, but the bandwidth figure is helped by the peaking. Moving
the compensation off X (for example cascode compensation through a low
impedance node of the op-amp) is the fix to try when the conveyor is next
revised.

Level shifter without VDDD
--------------------------

A plain cross-coupled level shifter keeps its last state when VDDD is removed,
because both input devices are then off. The first cut gave each level shifter
its own release, a four-device pMOS stack that fed node a a few nA with its
last gate on VDDD, and an nMOS on b. Those 80 devices and their nA nodes slowed
every whole-amplifier run. One supply detector (ip/supply_detect.spice) now
serves all sixteen. A three-device pMOS stack whose last gate sits on VDDD
biases a pMOS mirror, which pulls a sense node up against a long nMOS gated by
VDDD, and an inverter drives the present line at VDD level. While VDDD is
absent the line is low, and a small pMOS in each level shifter holds node a at
VDD, so out is low and every gate is open.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip
     - Trip, VDDD rising in 10 us
     - Detector, VDDD present
     - Detector, VDDD absent
     - Release
   * - tt
     - 0.54 V
     - 0.70 V
     - 0.076 nA
     - 10.1 nA
     - 7.6 us
   * - ss_cold
     - 0.51 V
     - 0.79 V
     - 0.014 nA
     - 0.23 nA
     - 31.8 us
   * - ff_hot
     - 0.56 V
     - 0.66 V
     - 3.2 nA
     - 38.5 nA
     - 6.4 us

The trip is the VDDD at which the line crosses VDD/2 in a DC sweep of a one-off
deck. It is 0.47 to 0.56 V at the crossing corners of crossings/libpima.toml,
and 0.47 to 0.62 V over ss, tt and ff devices at -40 and 85 C. The other
columns come from tests/cases/level_check.sp (commit 7b04415, 2026-12-25).
Release is the time from the start of the 10 us VDDD fall, with the input high,
to out falling through VDD/2. It was 8.0, 23.3 and 8.0 us with the stacks, each
of which drew 0.16 nA at tt and 4.2 nA at ff_hot with VDDD present and the
input high (too little to read at ss_cold). A whole-amplifier deck now holds
635 MOS devices in place of 692.

Three trials failed. A stack that drained into the sense node, without the
mirror, left sense 0.9 to 1.2 V below VDD with VDDD absent, so the inverter
drew microamps. With the inverter's pMOS at 0.6 by 0.4 um, the detector drew up
to 32 uA at ss_cold while sense lagged the 10 us VDD ramp of the test case. The
long 0.3 by 2 um pMOS limits that to 1.3 uA. A third diode in the stack cut the
current with VDDD present at ff_hot from 3.2 to 0.09 nA, but left about 5 pA to
lift sense at ss_cold.

Run side by side on a shared machine, bench trim at tt without mismatch took
56,079 Newton iterations and 174 s of load time (220 s in all) against 60,163,
208 s and 263 s before the change. The offset (-0.526 mV), cycles (14.5) and
CMRR (104.26 dB) are unchanged, and the supply current is 37.040 uA against
37.046. Bench startup at ss_cold took 102 s against 110 s and settles in 17.73
us against 17.90. The level shifter outputs there now rise at 6.69 us of the
ramp (VDDD at 0.72 V) in place of 7.29 us (0.79 V), so the parked gates close
earlier (commit 7b04415 against 9378c10, 2026-12-25).

Comparator hysteresis and start
-------------------------------

A NAND set-reset latch at the comparator output loaded the latch nodes with a
capacitance that depended on the previous decision, which gave 0.28 mV of
hysteresis without mismatch. Equal inverter buffers and a NOR latch reduced
it to 6 uV. With trapezoidal integration the latch nodes rang at the reset edge
and flipped the set-reset latch in simulation, so the comparator benches use
gear integration. At ff_hot the first decision was wrong when the bench clock
started low, because the operating point was then taken in the evaluate
phase, so the comparator benches start the clock high.

Trim DAC glitches
-----------------

With the steering switches above the cascodes, the 100 ns overlap of d and n
shorted the conveyor's X node to VMID through both switches of a bit (about
1.3 pC). The switches now sit below separate cascodes for the out and dump
sides, so an overlap only splits the bit current, and the glitch is at most
about 4 fC. Switching off a bit left its cascode source to discharge through
the cascode, which drew a decaying current from out. Smaller cascode fingers
(0.5 um by 0.5 um) halved that tail.

Controller in ngspice
---------------------

ngspice does not expand $ROOT in sim_args and lowers the case of the path, so
vvp could not open the compiled controller. The d_cosim model names the file
as $ROOT/build/rtl/pima_ctrl.vvp, which signoff links into each run folder as a
relative name. A missing .vvp can leave ngspice waiting with no CPU use, so
every target that runs a cosimulation depends on the compiled file and has a
time-out. An adc_bridge with a dead band between in_low and in_high reads a
slow clock edge as 0, unknown, 1, which Icarus sees as two rising edges, so the
input bridge uses one threshold at half of VDDD.

Trim DAC bench run time
-----------------------

The first trim_dac bench took one operating point for each of the 64 codes
after alterparam and reset, 148 s at tt (bench trim_dac). It now sweeps one source whose value
is the code, with the bits derived from it, in a single DC sweep (68 s).

Trim DAC channel length
-----------------------

The first trim DAC drew each unit sink as one 0.35 um by 63 um finger, beyond
the 10 um limit of the hv nMOS model's fitted range. Each sink is now a series
stack of seven 9 um devices of the same width, so W/L and gate area are
unchanged. The carry DNL sigma at tt moved from 0.15 to 0.16 LSB over 100
mismatch samples (0.18 LSB over 200), against the 0.3 LSB target.

Input clamps and the break-before-make half cycle
-------------------------------------------------

With every gate break-before-make, a current-mode retrim left the input pin
open for half a clock cycle between S5 and S6 opening and S11 and S12 closing,
and a 0.5 uA source moved its 2 pF pin by 1.03 V (the single modes bench of
the time, tt). The clamps now close on the same rising edge that opens S5 and
S6. On the way back to CURR, X is open for the half cycle between S3 and S4 opening and S5 and S6
closing, and it ran towards a rail, so the pin jumped 168 mV when S5 and S6
closed on it while the clamp opened on the same edge. The clamps now stay
closed until the next rising edge, so X settles against the clamped pin first.
The clamps are the one exception to break-before-make. They join only a
current-source pin to VCM, which X already follows, so the overlap shorts
nothing.

Time step collapse during the supply ramp
-----------------------------------------

In the CI signoff run of 2026-12-24 at commit 0f8329e, three of the 20 ss_cold mismatch
samples of bench trim and the ss_cold run of bench startup stopped with
"Timestep too small ... trouble with node iref" between 5.7 and 7.3 us of the
supply ramp, as a level shifter output switched with VDDD near 0.6 to 0.8 V.
Tighter tolerances (vntol, trtol, gmin, chgtol) or more iterations (itl4)
moved which samples failed but did not stop it. Cause, as far as these
runs show (no single Newton iteration was traced): the IREF net and the
level shifter output nets carried only device capacitance, and IREF, fed from
10 MOhm, is a high-impedance node on which every mirror gate of the bias and
both conveyors hangs; the first cut had no wire load on either, although both
run across the block. Fix: estimated wire loads of 100 fF on IREF and 20 fF
on each level shifter output that runs to the gates or the DACs. The first
20 us of bench trim at ss_cold failed in 6 of 26 seeds before (seeds 1 to 3,
8, 14, 18 and 21 to 40) and in none of 42 seeds after (1 to 42), and in none
of 14 seeds at tt and 14 at ff_hot; bench startup at ss_cold settles in
17.39 us as before.

Op-amp pair out of saturation at the low end of the input range
---------------------------------------------------------------

The cascoded mirror load stacked two nMOS gate-source voltages on the diode
side of the op-amp pair (1.55 V at tt, 1.76 V at ss_cold), so with an input
below about 1.0 V the pair left saturation and X_FB stopped following Y. At
1.2 V common mode and 0.5 V peak differential an input reaches 0.95 V, and THD
was -34.9 dB at tt and -12.4 dB at ss_cold (bench vm_thd with vic=1.2,
2026-12-24, before the fix). The load is now a low-voltage cascode whose
cascode gates take the vbnc line, so the diode side sits at one gate-source
voltage (0.72 V at tt, 0.82 V at ss_cold). The output side of the pair sits at
the gate of MN1, one MN1 gate-source voltage above the common source of the
current amplifier, and with the old 40 um by 2 um device setting that source
it kept only 52 mV across the pair at ss_cold. That device is now 320 um by
1 um, deeper in weak inversion, which lowers the common source and leaves 88 mV
at ss_cold, 146 mV at tt and 211 mV at ff_hot with Y at 0.95 V and full signal
current (operating point of the whole amplifier at 1.2 V common mode and
-0.5 V differential). X_FB then follows Y within 0.85 mV at ss_cold there.
THD at 1.2 V common mode is -63.5 dB at tt, -60.8 dB at ss_cold and -64.6 dB at
ff_hot, and at 1.5 V -66.6, -65.1 and -66.7 dB (signoff sim of vm_thd at
vic=1.2 and 1.5, schematic, 2026-12-24). Rows thd_cm_low and thd_cm_high hold
both ends at every corner.

Clamps and gates in reset
-------------------------

The clamp enable was decoded from mode synchronisers that had no reset, so
with EN low and CLK not yet running it was unknown in Icarus and random in
silicon, where a 1.5 V sensor could meet VCM through S11 and S12. Leaving CURR
by the mode pins also dropped the clamps, because they followed CM, and the
0.5 uA source then drove its 2 pF pin towards a junction. The controller now
keeps the last selected mode for the clamps in PARK and TRIM (current mode
until voltage mode is selected), and in reset it drives S2, S5, S6 and the
clamps straight from the mode pins.

EN falling used to reset every switch target at once, so in VOLT S1 opened
and S2 closed on the same event. A gate that closes on a clock edge while EN
is low needs a flop that EN does not reset, and such a flop is unknown at
power-up until the clock runs, which the reset test counts as an unknown
output. EN low therefore opens S1 and S7 to S10 at once and keeps them open
until the first falling edge after reset ends. The first version also opened
S2 in reset. With CM selected, X was then held through S5, S6 and the clamps
at VCM while Y floated, the op-amp drove X against the clamps, and VCM
delivered 124 pC between EN falling and S5 and S6 opening in the retrim
(bench modes_retrim, tt, 2026-12-24, commit 8696e2e, in a copy of the run with
a 100 ns step, because the bench's own run stopped there with "timestep too
small"). S2 now stays closed in reset unless VM is selected. S1 is open
throughout reset, so S2 can close at once without an overlap.

Reset decode after the switching review
---------------------------------------

The first review of the switching rules found that a change of the mode pins
just before or during reset could leave a current source unheld or let S1 and
S2 meet (findings S1 to S4 in the design review). In reset S5, S6 and the
clamps then followed CM alone. The clamps now close in reset unless VM alone
is selected, and reset counts as current mode for the clamps afterwards. In
the first version S5 and S6 closed with the clamps. On the extracted core,
VCM then delivered 5.87 pC against 2 when EN rose again in current mode (row
modes_curr_en_high_vcm, clean-clone CI run at commit a45891a), 1.12 pC on the
schematic. With S5 and S6 closed X sits on the pin, and the clamp ties the pin
to VCM, so the untrimmed offset between X and Y drove about 160 nA through
the clamps for the whole of reset and the first steps of the trim. S5 and S6
now stay open in reset, X follows R_X, and a current source at the pin returns
through the clamps alone. The charge is now 0.00014 pC (bench modes_retrim,
tt, extracted core, commit 6123993, 2026-12-24).

The reset decode cannot know which source is on the pins. Closing the clamps
unless VM alone is selected holds a current source whatever the pins do in
reset, but it ties a voltage sensor to VCM when VM falls before EN. In bench
modes_volt, VM falls 5 us before EN in VOLT, and VCM and the sensor pins
delivered 603 pC and 533 pC through the clamps against 0.1 (tt, extracted
core, commit 6123993, in a copy of the signoff run folder). These rows stay
as missed, and the README tells the user to hold VM alone through reset with
a voltage sensor.

S2 is held open until S1's gate is off by an interlock beside the level
shifters. The first interlock was a NOR of the S2 request and S1's level
shifter output, and it let S2's gate line rise through 0.5 V 0.1 ns before
S1's fell through it (row modes_volt_vm_en_low_gap, -0.1 ns against 0, same
run). The NOR's pull-up turns on as soon as S1's line falls below about
2.6 V. A detector with a strong nMOS and a weak long pMOS, which trips near
the nMOS threshold, now feeds the NOR. In a scratch deck of the two level
shifters, the interlock and the four Y gates, the gap at 0.5 V went from
-0.13, -0.08 and -0.18 ns to 1.87, 1.86 and 2.35 ns at tt, ss at -40 C and
3.0 V, and ff at 85 C and 3.0 V (ngspice, outside the project, 2026-12-24).
In the mode bench the gap is now 2 ns, and the two charge rows of the case
read 603.0 and 532.5 pC, as before (bench modes_volt, tt, extracted core,
signoff sim at commit 3eae1ed, 2026-12-24).

Trim run stopped in the supply ramp
-----------------------------------

In the clean-clone run of .ci/run at commit 10ba8f4, the trim run at ss_cold,
mismatch sample 10, stopped with "timestep too small" at 6.93 us, during the
supply ramp, with ngspice naming node y_cm. The same sample stopped the same
way in an earlier run of that tree that was cut short. Copies of the run cut
at 30 us went through with the first interlock (a plain NOR on ly_in), with
no interlock, and with the controller of commit 7c8bc85, so the stop came
from the low-trip detector and the new reset decode together, not from
either alone. The detector's two nodes carried no capacitance but the
devices' own, and its output rises through a weak pMOS while VDD ramps. Each
node now carries a 5 fF wire estimate, as the other gate lines do. The copy
of the failing run then went through, as it did with 10 fF or with a
stronger detector pMOS (0.5 um by 2 um). The wire estimates also widen the
interlock's gap at 0.5 V to 3.13, 3.09 and 3.92 ns at tt, ss at -40 C and
3.0 V, and ff at 85 C and 3.0 V (same scratch deck as above). With them
all 20 samples of the trim at ss_cold went through, with the trimmed offset
within -0.772 to 0.737 mV, 14.5 cycles to DONE and CMRR 67.9 dB at worst
(signoff sim, ss_cold, 20 samples, commit 2fbb0a6, 2026-12-24). The trim at
tt and ff_hot and the mode benches have not been run with them.

Mode bench run time
-------------------

On the machine that runs CI the three mode benches took 11.3 (modes_curr),
14.5 (modes_retrim) and 18.2 minutes (modes_volt) at tt with four runs sharing
the machine (commit 6123993, ngspice on copies of the run folders), and 9.5,
13.2 and 17.0 minutes with three (signoff sim at commit 3eae1ed). The
modes_curr of commit 7c8bc85, which ran within the 10 minute default in the
clean-clone run at commit a45891a, now also stopped at 10 minutes (signoff
sim, tt, 2026-12-24). The machine is slower than the one of that run, so
signoff/libpima.toml sets patience = 6, which gives every run 60 minutes.
Trim runs took 9 to 11 minutes each with eight runs sharing the machine in a
clean-clone run of .ci/run at commit 957b350, twice their time alone, so a
mode bench could pass 30 minutes in CI.

Comparator decision node
------------------------

The cmp net carried only the cosimulation's input bridge, and the down
shifter's output rang to -0.53 V at each decision in the review of the first
landing (bench trim, ss_cold, no mismatch). Every controller input in bench/controller.inc now carries 15 fF,
an estimate of 5 fF of standard-cell gate and 10 fF of wire. The lowest cmp
voltage is now -45.8 mV and the highest 1.127 V, with code 32 and 0.75 mV of
offset after trim, as before (bench trim, ss_cold, no mismatch, 2026-12-24,
commit ee23fb3, with cmp saved in a copy of the run's deck).

Y gates switched on one edge
----------------------------

To check that bench modes_volt can fail, S1 and S2 were made to switch
together on the rising edge in a copy of the tree, by a patch whose first
lines mark it as a deliberate test bug::

    -    assign sw_y_in = target_rise[Y_IN] && target_fall[Y_IN];
    -    assign sw_y_cm = target_rise[Y_CM] && target_fall[Y_CM] || (early && !vm);
    +    assign sw_y_in = target_rise[Y_IN];
    +    assign sw_y_cm = target_rise[Y_CM] || (early && !vm);

The four gap rows failed. At each Y change, and when EN fell in VOLT, the
closing gate's level shifter output rose through 0.5 V 1.9 ns before the
opening gate's fell through it, against at least 2500 ns. In an earlier run of
the same fault with the waveforms saved (commit 8696e2e), VCM carried peaks of
72 and 75 uA during the overlap. The charge rows passed. The overlap lasts a few
nanoseconds, so it moves about as much charge as the Y node and the gate
charge do in a clean change, 0.008 to 0.033 pC against 0.1. The charge rows
therefore catch only an overlap of about 10 ns or more, and the gap rows
catch a gate on the wrong edge. Clean, the gaps are 4998 ns at each change
and 37498 ns from EN falling to S2 closing after EN rises again, and the
largest charge is 0.034 pC (bench modes_volt, tt, 2026-12-24, commit b224ca1,
both runs).


Core layout against the rules
-----------------------------

The first DRC run of the core failed M4.d, the least Metal4 area, on spines
that carried a single track (the Y and X_FB ports). Every spine now runs at
least 1 um. It also failed LU.a in the row of I_B sources, which had six
fingers, about 41 um, between well ties. Ties now sit at most four fingers
apart, and the op-amp load group, which had six fingers between substrate
ties without a DRC error, got the same spacing (signoff run of
signoff/core.toml, 2026-12-24).

The project's LU.b measurement first reported no violation on a layout with
no substrate tie at all, because KLayout's Region.interacting returns nothing
when it is given the same region object. The tie region is now copied before
the test, and the case without a tie is one of the tests of layout/rules.py.

Trim bench run time
-------------------

A trim run on the extracted core took 345 s at tt without mismatch while
other runs shared the machine (signoff sim, 2026-12-24, commit cb4aa3d). Its
statistics, from a copy of that run with the step limit removed, show where
the time goes: 12,858 accepted and 4,200 rejected time points, 55,104 Newton
iterations, and 233 of 292 s spent loading the device models. The step limit
is therefore not what costs time: 200 ns in place of 50 ns took 276 s, and no
limit 293 s. The steps are short because ngspice lowers trtol to 1 whenever an
XSPICE device is present, here the controller's bridges. With trtol back at 7
(`set xtrtol=7`) a run took 177 s with a 200 ns limit and 151 s with 50 ns,
with the same figures to five digits where it finished, but the 50 ns run
stopped with "timestep too small" at the clock edge at 140 us. A change that
makes a run fail on one sample in two trials cannot go into 61 runs, so the
bench keeps trtol at 1 and the 50 ns limit, and the CI time stays open in the
pending list (copies of run tt of bench trim, 2026-12-24, one run each).

A second trial of trtol 7 on the tree of commit fc36682 (copies of run tt of
bench trim without mismatch, four runs sharing the machine, 2026-12-25) gave
19,394 accepted time points with trtol 1 and 50 ns steps, 12,172 with trtol 7
and 50 ns, and 8,971 with trtol 7 and 200 ns, with the offset the same to six
digits. About 80 points in each clock edge go to the clock level shifter,
whose output switches in 0.1 to 0.2 ns. With trtol 7 and 200 ns, signoff sim
of bench trim at ss_cold with 20 samples then stopped 11 of 21 runs with
"time reversal in Icarus Shim VPI" at 5.002 us, where EN crosses the
controller's threshold in the supply ramp: the analog solver rejected a time
point after Icarus had moved past it, which trtol 1 avoids. Bench modes_volt
with trtol 7 and 100 ns stopped at tt with "timestep too small" at the clock
edge at 400 us. Both benches keep trtol 1. The project's tests now run on
every core (2.3 minutes in place of about 6). Listing the mode benches first
in signoff/libpima.toml did not make them start first: in the clean-clone
run of commit f14ec31 the trim runs took all eight places while the mode
benches waited, as before. The mode rows follow the locked rows, and the order
of the benches was taken back.


A third trial kept trtol at 1 and changed only the step limit and the
windows: 200 ns steps at most, and each averaging window 5 us after its change
in place of 10 us, ending the run at 212 us (copies of runs tt, ss_cold and
ss_cold samples 4 and 10 of bench trim, twelve runs sharing the machine,
2026-12-25). All four ran through the supply ramp, sample 10 included, with
15,553 to 15,942 time points against 19,394, and the trimmed offsets of tt
and samples 4 and 10 within 0.003 mV of the same runs in the clean-clone CI at
commit f14ec31. The CMRR fell from 104.3 to 88.4 dB at tt without mismatch and
from 80.6 to 70.0 dB in sample 4, so 5 us does not settle the
common-mode steps to the few microvolts that row cmrr reads without mismatch,
and the windows stay at 10 us. The 200 ns limit alone is the next change to
run across all 61 trim runs.

Start-up stop at ss_cold
------------------------

In the clean-clone run of .ci/run at commit f14ec31 (2026-12-25), the run of
bench startup at ss_cold stopped with "timestep too small" at 7.28 us, with
trouble at node iref, where the S2 detector switches in the supply ramp. The
same run went through before the 5 fF wire estimates went onto the detector.
Copies of the stopped run went through with 2 fF, 10 fF or no estimate on
the detector, and with 5 fF and a largest step of 10 ns in place of 20 ns,
settling in 17.9 us each time. The bench now takes 10 ns steps, which leaves
the circuit as it is; copies of the tt and ff_hot runs with 10 ns settled in
14.24 and 10.45 us, as with 20 ns (14.24 and 10.44 us). Every other run of
that CI run gave its figure, and the run took 117 minutes, about 35 of them
with four to six scratch runs sharing the machine.

The 200 ns limit alone then went into a clean-clone run of .ci/run (commit
44d0799, 2026-12-25). Each round of eight trim runs took about seven
minutes, against ten to twelve with 50 ns, but mismatch sample 10 at tt stopped with
"timestep too small" at 5.27 us, just after EN crossed the controller's
threshold in the supply ramp, and a copy of that run stopped at the same
time point. Samples 12 and 15 at ss_cold stopped in the ramp too, at 6.93 and
6.88 us, and the other 58 trim runs went through. The bench is back at 50 ns, with which all 61 trim runs went
through in the clean-clone run at commit f14ec31.

A copy of that stopped run with a dummy source whose flat PWL waveform has a
corner every 50 ns up to 12 us, so that the steps stay short through the ramp
and may reach 200 ns after it, went through, with the trimmed offset within
1e-6 mV of the same sample at 50 ns in the run at commit f14ec31 and 17,000
time points (2026-12-25, one run). It has not been run on the other 60
samples.

Trim code read as one less in the model
---------------------------------------

The first cut of model/pima.va summed the six code bits in one expression,
each bit written as 2^k * (0.5 + 0.5 * tanh((V(dk) - vth)/vwidth)). Compiled
by OpenVAF, the term with weight 2 came out as tanh alone, so every code read
one less than it was (code 0 as -1, code 32 as 31), and the model's offset at
code 32 came out +0.53 mV against -0.53 mV for the transistors (bench model,
tt, 2026-12-25). A small test module reproduced it: 2 * (0.5 + 0.5 * tanh(x))
gave -1 for x = -30, while 32 * (0.5 + 0.5 * tanh(x)), and 2 * b with b
computed in a statement of its own, gave the right values. Each bit is now computed into its own
variable and the code is summed with real weights. The model's offset at code
32 then agreed with the transistors within 0.002 mV, and the test case
tests/cases/model_check.sp checks every one of the 64 codes against the model's
equations.

Measurements that read a stale value
------------------------------------

The known-answer tests of the benches' measurements (tests/test_measure*.py,
2026-12-25) found three ways in which a measurement could print a figure from
an input that was missing. In ngspice a failed let or measure keeps the value
that the name held before. In bench loop, both conveyors in current mode are
read in one plot, so a conveyor whose loop gain never crossed 0 dB, or whose
nodes could not be read, printed the other conveyor's margin again. The margin
lines now clear their vectors before each conveyor and use t up after it. A
find at the stop time of a transient failed where the last time point rounded
below it (1.4e-20 s short in a test deck), and in bench startup that skipped
the check for an error still above 1 mV at the end. Benches startup and trim
now take the last point of the run by index. A comparator that never turned
drove the offset search to an end of its range, which read as an offset of
10 mV, so no offset is now printed there. In the first two cases ngspice
also printed an error, which voids the run in signoff, but the comparator's
search gave no sign at all. Bench core_follow still prints the larger error of
the conveyor that can be read when the other cannot, beside ngspice's error.

Mode memory across reset
------------------------

Rows modes_volt_vm_en_low_vcm and modes_volt_vm_en_low_sensor miss because
the reset decode reads the mode pins alone, and with neither pin set it must
hold a current source. To keep the clamps off a voltage sensor when VM falls
just before EN, the controller was given a flop that EN does not reset, set
while VOLT is selected and cleared while CURR is, and the decode left the
clamps and S2 open in reset while it was set and neither pin was. In a copy of
the controller, the logic bench counted no miss of the T1 case, but the reset
test found 18 unknown outputs (the clamps and S2 from power-up with neither
pin set, and the clamps after reset with both set, since PARK never writes
the flop), so row
logic_reset fails (bench/logic/run.py on a copy of commit 50abf54,
2026-12-25). Any state that lasts through reset is undefined at power-up,
because EN is the controller's only reset, and in silicon it could leave a
current source unheld from power-up. The change was not kept. A memory of the
mode needs a power-on reset from the supplies, which the design does not
have, and the rows stay missed.

Input noise at ss_cold
----------------------

The stretch row noise reads 573.8 nV/rtHz at ss_cold and 432.7 at tt against
400 (clean-clone CI run at commit 50abf54). A copy of that run's ss_cold deck
(extracted core) was run again with a summary of each device's contribution
at 10 kHz. Of the output noise power, the fingers of MN1 and MN2 give 47 %,
the I_B pMOS sources 19 %, the current amplifier's tail 17 % and MN3 and MN4
8 %. R_X gives 2 % and the 100 kOhm loads 1.5 %. Flicker noise is 58 % of
the MN1 and MN2 share and 80 % of the tail's, and channel thermal noise is
about 30 % of the total. The current amplifier's devices, not the op-amp's
pair, set the noise, so the row can only be met with several times the gate
area in MN1 to MN4, the tail and the I_B sources, which means a new core
layout. The tail's share suggests that its noise does not cancel between Z_P
and Z_M1, whose devices differ in length, which was not looked into further.
The row stays missed.

Untrimmed offset by device
--------------------------

Row offset_cover misses at tt (mean -1.8 %, sigma 29.3 % of half the trim's
span) and at ss_cold (mean -2.0 %, sigma 32.0 %), 20 samples each (signoff
sim of offset_cover on the schematic, commit 9ab36f6, 2026-12-25), so the
offset was broken down by device. Copies of the bench's tt and ss_cold decks
without mismatch were run with one device's delvto or factuo moved by one
sigma of the kit's mismatch model at a time
(7 mV and 0.5 % over the square root of the nMOS area in um2, 4.5 mV and 0.4 %
for the pMOS), and the change of the trim loads' voltage at code 32 with the
half-step unit was read from an operating point. The 3 nm width and length
terms were added from the factuo sensitivity. Each DAC sink stack was moved as
one device, and the DACs' switches and cascodes were not moved. R_X and the
trim loads were moved by 1 % of their value. The variance is
the sum of the squares, referred to the input by the loads' gain from a 10 mV
step (9.07 at tt, 8.40 at ss_cold). The sum gives a sigma of 9.8 mV at tt and
15.1 mV at ss_cold, against 9.56 and 14.8 mV from the 20 samples of
offset_cover (same commit and date).

======================================================================  ===========  ========  =============  =============
Device or matched group, both conveyors                                 tt share     tt sigma  ss_cold share  ss_cold sigma
======================================================================  ===========  ========  =============  =============
MN1, MN2                                                                48.2 %       6.81 mV   48.5 %         10.51 mV
4 I_B tail (xtail, xtc)                                                 27.5 %       5.15 mV   28.1 %         8.00 mV
MN3, MN4                                                                12.4 %       3.46 mV   12.6 %         5.36 mV
X-branch source (xsx1, xsx2, xcx)                                       4.0 %        1.97 mV   4.3 %          3.15 mV
Z_P source (xsp, xcp)                                                   2.5 %        1.56 mV   2.6 %          2.44 mV
Z_M1 source (xsm1, xcm1)                                                2.5 %        1.56 mV   2.6 %          2.44 mV
Op-amp mirror load (xload1, xload2)                                     1.5 %        1.20 mV   0.5 %          1.06 mV
Op-amp input pair (xin1, xin2)                                          1.1 %        1.03 mV   0.5 %          1.03 mV
Bias, shared by both conveyors                                          0.1 %        0.37 mV   0.2 %          0.60 mV
Trim DAC sinks                                                          under 0.1 %  0.11 mV   under 0.1 %    0.17 mV
Trim loads at 1 % each                                                  under 0.1 %  0.20 mV   under 0.1 %    0.26 mV
Z_M2 source, op-amp tail and load cascodes, nulling device, R_X at 1 %  under 0.1 %  0.02 mV   under 0.1 %    0.02 mV
Sum                                                                                  9.81 mV                  15.1 mV
======================================================================  ===========  ========  =============  =============

The threshold terms are over 99 % of every large share. MN1 to MN4 reach the
output directly, because the loop holds the X current and MN2 follows MN1's
gate. For the same reason an error of the 4 I_B tail against the I_B sources
cannot enter MN1 or MN2 and divides between MN3 and MN4, so it reaches Z_M1
at half its size. The plan's budget for the untrimmed offset did not count
the tail. Where a group's sigma is given as 0.02 mV, each of its devices gave
less.

Compensation current in the Z copies
------------------------------------

The Z outputs copy the current of MN1, which is the X current less whatever
the X node's capacitance takes. With Cc from X to g, Cc takes s Cc V_x, so the
transconductance rises from a zero near 2/(R_X Cc) (122 kHz at tt) until the
loop closes near gm_a/Cc. The ratio of the two, 2/(gm_a R_X), does not
depend on Cc, and with the op-amp's gm_a of about 12.5 uS it was 0.4, so the
transconductance into held outputs peaked by 7.75 dB at tt (bench vm_gm,
schematic, commit 347879e). Cascode compensation, Cc from X to the source of
the op-amp's output cascode, kept the same ratio and still peaked by 6.9 dB
(one-off deck of the whole amplifier on the schematics, tt, 2026-12-25), but
raised the current-mode phase margin with 50 pF on each pin from 21 to 59
degrees, because the second pole then scales with Cc over the gate
capacitance of MN1 and MN2 rather than with gm1 over the pin capacitance.

Lowering the op-amp's current to lower gm_a left the output cascode, which
carries the compensation current, too weak: the margin with 50 pF fell to 35
to 38 degrees at tt. The pair is now degenerated by 200 kOhm of rhigh a side,
so gm_a is near 3.6 uS at tt and follows R_X over the corners, and the
transconductance no longer peaks at any corner.

Degeneration and the load's mismatch
------------------------------------

With the pair degenerated and the load unchanged (4u/8u), a threshold error
of the load reached the input multiplied by its gm over the pair's reduced
gm_a. The untrimmed offset's sigma grew from 29.3 % to 48.9 % of half the
trim's span at tt, the load alone giving 15.2 % (20 draws of a one-off DC
deck in the trim state, the other devices' mismatch switched off with the
kit's mm_ok, 2026-12-25). The load is now 8u/16u and degenerated by 200 kOhm
a side, so its error reaches the input about one to one.

Gate capacitance of MN1 and MN2
-------------------------------

With cascode compensation the second pole in current mode falls with the gate
capacitance on g. MN1 and MN2 at 24u/12u for offset left 39.6 degrees of
margin with 50 pF on each pin at ff_hot and Cc of 3.7 pF (one-off deck, whole
amplifier, schematics). MN1 and MN2 are now 12u/12u, a lower w/l for less
gm per unit of mismatch and noise at a smaller gate, with Cc at 5.4 pF: 60.2
degrees at ff_hot, 72.7 at tt and 78.5 at ss_cold, and a bandwidth into
100 kOhm and 10 pF of 92.6, 82.8 and 74.6 kHz (same decks).

Noise of the degenerated op-amp
-------------------------------

The degenerated op-amp with the old current amplifier raised the input noise
at ss_cold from 573.8 to 691.1 nV/rtHz (bench vm_noise, schematic), its
resistors and load giving 30 % of the output noise power. The larger current
amplifier brings it to 472.6 nV/rtHz (same bench, schematic, with the
netlists of the redesign). Of that, MN1 and MN2 give 33 % (61 % of it
thermal), the degeneration resistors 15 %, the X-branch source 10 %, the
tail 8 % and MN3 and MN4 7 %. The resistors' share is the price of gm_a near
2/R_X, which the flat transconductance needs.

Tail ratio and the trim loads' level
------------------------------------

The first resized tail, one 104u/16u device mirrored from the 2u/4u IREF
diode at the same w/l, carried 13 % more than 4 I_B, because the ratio of two
devices of different length does not hold. The Z outputs then sank about
0.8 uA in the trim state, and the 1 MOhm loads sat 0.73 V below VMID at tt
(one-off DC deck, schematic), where a code step across the loads fell to
0.9 mV at ss_cold against 12.5 mV before (design review, Z1). A 26u/4u tail
put them back within 0.12 V, and the tail is now four series devices of
104u/4u, the diode's length, with the same area as the long device. The pMOS
reference of the I_B line is drawn at the sources' size (5u/10u) for the
same reason. The loads now sit 50, 100 and 18 mV below VMID at tt, ss_cold
and ff_hot without mismatch.

Headroom at the low end of the input range
------------------------------------------

MN1 and MN2 at 12u/12u ran at twice the density of MN3 and raised g, so with
an input at 0.95 V at ss_cold the op-amp's output-side pair device kept only
29 to 41 mV and X_FB missed Y by 7.75 mV, and THD at 1.2 V common mode fell
to -40.5 dB at ss_cold and -29.7 dB at the crossing ss_cold_rbcs (bench
vm_thd, schematic, and design review Z2). Lowering the common source by a
denser MN3 replica alone took the tail cascode to 64 mV at ff_hot and moved
the current gain with 50 pF at 10 kHz to -1.954 there. MN1 and MN2 are now
20u/14u and the replica runs at half MN3's density: 127 mV left at ss_cold,
THD at 1.2 V -68.9 dB at ss_cold and -56.0 dB at ss_cold_rbcs, and the gain
-2.006 at ff_hot (one-off decks and bench vm_thd, schematic). The larger gate
needed Cc of 6.5 pF to keep 57.5 degrees with 50 pF on each pin at ff_hot.

Model fit of the new response
-----------------------------

bench model fitted three poles and a zero to the X-to-Z response up to 5 MHz.
With cascode compensation the response in voltage mode falls through a
pole-zero pair near 80 and 130 kHz and then flattens, where the compensation
current reaches the Z copies, and the fit missed it by 48 % (bench model, tt,
schematic). The fit now runs to 1 MHz, where it stays within 3 %.

Operating point of the core follow bench
----------------------------------------

At ss_cold, bench core_follow took its operating points for a differential
input of 0 and +0.3 V from ngspice's transient fallback, after gmin and source
stepping had failed. At tt and ff_hot, and on the schematic, dynamic gmin
stepping converged. Each X node sees only the cascoded I_B source, the drain
of MN1 and R_X to the other X node, so only the conveyor loops set its level,
and Newton's method does not find it from the all-zero start. In a copy of the
ss_cold run, nodesets on the two X nodes alone were enough for gmin stepping
to converge, while nodesets on IREF or on the bias lines were not. The only
nets without a DC path are the bodies of the six R_X strips in the extraction,
which signoff ties to ground through 1e15 Ohm, and tying them through 1 GOhm
changed nothing.

The 10 us transient had not settled the loops. It read 386.12 uV for conveyor
B at +0.3 V, where conveyor A of the mirrored layout read 315.56 uV at -0.3 V
from a converged operating point, and a fallback run for 1 ms read 316.35 uV.
The bench now starts each X node at its Y with a nodeset, which ngspice
releases before the final iterations, so the result is the circuit's own
operating point, and gmin stepping converges at every corner. Figure
follow_uv reads 301.31 uV at tt, 315.56 at ss_cold and 263.11 at ff_hot,
against 301.31, 386.12 and 263.11 before (signoff sim of core_follow,
extracted core, commits 9378c10 and a966d6d, 2026-12-25). Row follow still
fails with the op-amp pair's gates swapped, by 1.8 to 2.4 V (fault
pair_gates_swapped, 2026-12-25).

Trim bench run time, the supply ramp and the strobe
---------------------------------------------------

Copies of run tt of bench trim (no mismatch, 2026-12-25, three to five runs
sharing the machine) were made with one change at a time and ngspice's
statistics read at the end of each. The first four are of commit 9378c10, the
rest of commit 902de28 with the gated strobe.

.. list-table::
   :header-rows: 1

   * - Copy
     - Accepted time points
     - Newton iterations
     - Device load time (s)
   * - as landed: ramp, 50 ns steps
     - 15,177
     - 60,163
     - 172
   * - level shifters without their release stacks
     - 14,462
     - 56,467
     - 135
   * - strobe gated
     - 12,319
     - 44,952
     - 132
   * - gated, 200 ns steps, a breakpoint every 50 ns through the ramp
     - 10,248
     - 41,144
     - 124
   * - gated, supplies up, EN rising at 5 us, 200 ns steps
     - 9,094
     - 37,834
     - 115
   * - as above with xtrtol 3
     - 6,728
     - 29,104
     -
   * - as above with xtrtol 7
     - 5,309
     - 23,283
     -

Every copy gave the same trimmed offset within 0.1 uV and the same cycle
count within 0.001 cycle. The breakpoints doubled the points in the ramp
(1,555 against 775), because ngspice restarts with a short step after each
one. In the trim window, three quarters of the remaining points lie within
20 ns of a clock edge, where the strobe's level shifter, the code lines and
the comparator's latch switch in 0.1 to 0.2 ns.

A start from an operating point with the supplies up and EN low (commit
b6cd2cc) went through all 21 runs at ss_cold with trtol 1 and all 21 with
trtol 7, with the same offsets to 1 uV. At ff_hot without mismatch it failed
(signoff sim, trtol 7, commit b6cd2cc and again at 39b4325). In reset with VM
alone selected, Y and the Z outputs have no DC path but rshunt, so the
operating point is ill-posed. Gmin and source stepping failed, and ngspice's
transient operating point ended in too many analog and event-driven
alternations at the comparator's bridge, with no transient run at all. The
bench now ramps the supplies from zero, where the operating point is trivial,
in 4 us under a breakpoint source with a corner every 50 ns, and raises EN at
5 us, after the supplies are valid, where it crossed the controller's
threshold before. The remaining steps may take 200 ns. The runs at tt and
ff_hot without mismatch took 5,656 and 5,649 time points and about 95 s each
with two runs sharing the machine (signoff sim at commit 2e32f85), and the
offset at tt was -0.52611 mV as in every run above.

Trtol 7 failed before at EN crossing its threshold in the supply ramp (time
reversal in Icarus's shim), at the clock edge at 140 us of the trim bench,
after the comparator was switched off, where the ungated strobe's level
shifter still toggled, and at a clock edge inside the second trim of bench
modes_volt at 400 us. With the first two gone, the ramped bench took trtol 7
(set xtrtol=7) and went through all 42 runs at ss_cold and ff_hot (signoff
sim at commit 2e32f85). In the clean-clone CI run of commit b7ca66a, however,
tt samples 18 and 19 stopped with a time step too small 14 ns after the clock
edges at 130 us and 100 us, inside the trim, where the code lines and the
strobe switch, as in modes_volt before. The other 59 runs went through, the
trim runs took 13.5 minutes of the 25-minute CI run, and the whole run ended
SIGNOFF FAIL on the two runs that gave no value. Copies of the two stopped
runs with trtol 1 went through. The bench keeps trtol 1, which costs about
three fifths more Newton iterations than 7. In the clean-clone CI run of
commit 5437981 all 61 trim runs went through with 9,088 to 9,540 time points,
about 3 minutes each with eight sharing the machine, and the whole run took
32.8 minutes with a review sharing the machine. The run at commit c0024bb,
with the machine otherwise idle, took 26.2 minutes, 16.7 of them in the trim
runs.

Pins-only clamps, first cut
---------------------------

The first cut of the rule that the mode pins alone decide the clamps while EN
is low (commit 902de28) reset curr_last to 0 and let a raw term, CM alone on
the pins, hold the clamps from reset until a mode was registered. The review
of that cut (design review, W2 to W6) showed three faults in it. CM alone held
through reset and released before the synchroniser registered it opened the
clamps at once, for up to 19.5 us, because nothing kept the pins' state from
EN rising. VM and then CM selected in PARK before any mode was registered
closed S1 while the pins still held the clamps, for 5 us, because the raw
term did not give way to S1. And the raw term fell on the edge on which the
registered clamp term rose, 10 ps apart after routing. A latch now keeps CM
alone from EN rising, the raw term gives way once S1 is due to close, and it
lasts two cycles past the first registered mode. The 14 cases that the
controller's bench gained for these fail on the controller of 902de28 and
pass now.

The second cut was reviewed in turn (design review, Y1 to Y5). The latch
held the clamps after EN rose even when VM alone or both pins followed
before the first clock edge, so that CM was never registered: a voltage
sensor stayed tied to VCM for up to 47 us, and with both pins until EN fell.
The latch's term now also needs VM low. The pins' term still fell on the
rising edge on which the registered clamp term rose when VOLT was the first
mode registered and CM followed, so its last stage is now taken on the
falling edge. Eight cases in the controller's bench select VM alone or both
pins with a voltage sensor before the first edge after EN; they fail on the
controller of 509f5ad (20 failures) and pass now.

The first strobe gate, CLK or not cmp_en, held off a runt pulse at the rising
edge on which cmp_en rises by 0.10 ns at the fast corner, a margin that no
timing check covered. The gate now opens through a copy of cmp_en taken on
the falling edge, so it needs no margin.

Wake-up with Y floating
-----------------------

With VM alone held, S2 stays open through reset and Y floats. Once the bias
is switched off with EN, the op-amp's tail node falls, and when EN rises its
tail current charges the pair's sources and well with Y still floating. The
gate-to-well capacitance carries Y up with them, so the pair never turns on
and Y and X_FB ride to the supply: Y reached 3.41 V at tt and 2.83 V at
ss_cold from the operating point of power-down. When S2 closes 25 us after EN
(EN just after a rising clock edge, the latest case), X swings down from the
rail, undershoots to 0.87 V at tt and 0.62 V at ss_cold, and comes within
1 mV of Y 17 and 23 us later. Row wake_up reads 42.2 us at tt, 48.3 us at
ss_cold and 33.3 us at ff_hot against 50 (signoff sim of bench wake_up,
extracted core, on the tree of commit 6ba2503, 2026-12-26). With CM alone or
neither pin S2 holds Y at VCM in reset, and the conveyors settle as at start-up.
The bias start alone cannot prevent this, because any tail current lifts a
floating Y. Closing S2 in reset with VM alone, through the interlock that
already orders S1 and S2 when EN falls, would hold Y at VCM, but it changes a
switching rule and has not been reviewed, so the thin margin at ss_cold is
listed in signoff/pending.

The first wake-up reading was taken in a running trim, in the bench that
now reads the shutdown current, and gave 67.5 us at tt. The comparator's
strobe kicks X_FB by 1.08 mV for about 50 ns at each of its rising edges
in TRIM, so the last excursion beyond 1 mV was a strobe 67.5 us after EN, not
an unsettled loop. Bench wake_up therefore drives the gates as the
controller does with VM held, and keeps the strobe high.

Supply detector with VDDD removed
---------------------------------

The first reading of the VDD current with VDDD switched off, 40 to 50 us
after VDDD fell, gave 438.6 nA at ss_cold. The supply detector's output
inverter conducts up to 4.4 uA while its sense node crosses the inverter's
threshold, which takes about 60 us after VDDD falls at ss_cold (one-off run
of tests/cases/level_check.sp with VDDD removed at 400 us). After that it
draws 0.24 nA. The bench now reads the current from 90 us after VDDD falls:
0.55 nA at ss_cold (signoff sim of bench power, extracted core, on the tree of
commit 6ba2503, 2026-12-26).

Charge on VCM at EN falling
---------------------------

The op-amp's input pair sits in a well of its own on the tail node. When the
bias turns off, the pair drains the tail into the floating op-amp output
until it stops conducting, so the tail falls by about 0.7 V within 0.3 us and
by 0.9 V within 20 us, and it draws Y down through the gate-to-well
capacitance. Where S2 holds Y on VCM at that moment, VCM delivers the charge.
With VM falling in VOLT and EN half a cycle later, S2 closes on the same EN
edge, and row modes_volt_vm_en_low_vcm reads 0.1216 pC against 0.1, where it
read 0.0188 pC with the bias always on (signoff sim of bench modes_volt at tt,
extracted core, on the tree of commit 6ba2503, 2026-12-26). A one-off deck of
that EN edge alone, with the gates driven from sources, gave 0.010 pC
without the bias going off and 0.147 pC with it. EN falling with VM held
leaves Y floating, and VCM then delivers 6.4e-7 pC. In current mode, with CM
held, VCM takes 0.21 pC at EN falling and 0.24 pC at EN rising, against the
2 pC of those rows.

Three changes were tried in that deck. A weak pull-up on the vbp line gave
0.144 pC, because the vbp diode lifts the line as fast by itself, and the
vbnc line left to its diode gave 0.159 pC. With the pair's bodies on VDD in
place of the tail, on the schematic core, the charge fell to 0.061 pC, but
that moves the pair's well in the drawn core and costs the headroom for
which the bodies were put on the tail, so it waits for a revision of the
conveyor with its own review. The row is listed in signoff/pending.
