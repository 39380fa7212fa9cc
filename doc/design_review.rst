Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who saw only the requirements and the plan. They worked concrete cases
through it by hand and reported only faults that they could show. The table
keeps each finding with its fix and the run that covers it. Findings R11 to
R17 come from a later review of the first landing, read as built and simulated
outside CI. Status is as of
the run named under Coverage. A finding is closed only where that run shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Coverage and status
   * - R1
     - Trim span at tt: 63 steps of 2.5 nA across 400 kOhm give exactly 63 mV,
       and the 10 MOhm shunt of the IREF source takes about 70 nA, which
       leaves about 59 mV.
     - serious
     - The unit is a fixed share of the current that enters IREF, set with
       the 10 MOhm source in place, for about 2.63 nA and a 1.05 mV step.
       The unit sinks are cascoded.
     - Row trim_span with the 10 MOhm IREF source: 66.25 mV against 63, and
       row trim_step 1.052 mV against 1.1 (bench trim_dac, tt, schematic, CI
       signoff run at commit e6b241e).
       Closed on the schematic.
   * - R2
     - Untrimmed offset against the trim range: an X-branch error reaches
       OUTP - OUTM twice, so sigma is about 9 mV at tt and 11 mV at ss_cold
       with equal branches, and about one sample in ten would hit a code end
       at ss_cold.
     - serious
     - The X-branch pMOS source has four times the area of an output source,
       MN1 and MN2 2.25 times the area of MN3 and MN4.
     - Row offset_untrimmed (20 samples at three corners) and the final code
       that bench trim prints for every sample. In the CI signoff run at
       commit e6b241e the untrimmed offset spans -25.9 to 26.7 mV over the 60
       samples and the final codes 16 to 46, none at 0 or 63: closed on the
       schematic for those samples.
   * - R3
     - A plain successive-approximation search ends on one side of its
       threshold, so the residual is a whole step of one sign.
     - minor
     - One extra unit into X of conveyor B during TRIM only, removed with
       DONE.
     - Rows offset_trimmed and offset_trimmed_stretch (bench trim): -0.78 to
       0.67 mV over 60 samples in the CI signoff run at commit e6b241e.
   * - R4
     - PARK to VOLT opened S2 and closed S1 on one edge through separate level
       shifters, so a 1.5 V sensor met a 1.2 V VCM for the skew. With VDD up
       before VDDD every gate settled by mismatch.
     - minor
     - Gates open on a rising edge and close on the next falling edge. Level
       shifter outputs are low without VDDD.
     - Bench modes_volt, with a 1.5 V sensor against a 1.2 V VCM on the pins
       throughout, prints the gap between the opening and the closing Y gate
       from their level shifter outputs and the charge from VCM and each
       sensor pin for each change (rows modes_*_gap, modes_*_vcm and
       modes_*_sensor, see R14). The supply-order case is the level shifter
       test with VDDD absent at power-up and removed later
       (tests/cases/level_check.sp).
   * - R5
     - Power-up with EN already high: the MSB was strobed 35 to 45 us after
       EN, inside the 50 us start-up limit, and an EN tied high never resets
       the controller.
     - serious
     - Settle cycles 2 to 6, so the MSB strobe falls at least 75 us after EN,
       and DONE at cycle 14. EN must stay low until both supplies are valid,
       as the pin table states.
     - Bench trim runs from power-up with EN rising together with the
       supplies and reaches DONE 14.5 cycles after EN at tt. Row startup:
       14.0 us (tt), 17.4 us (ss_cold) and 11.1 us (ff_hot) against 50
       (CI signoff run at commit e6b241e).
       Row logic_reset: no output unknown after EN falls in 24 power-ups of
       the controller in Icarus, with the clock running or held
       (bench logic, signoff sim at commit 71de257, 2026-12-25).
   * - R6
     - In CURR, PARK and TRIM open S5 and S6, and the input current source
       drives its 2 pF pin to a junction within about 7 us.
     - minor
     - S11 and S12 tie INP and INM to VCM in PARK and TRIM while CM selects
       current mode. They make before they break against S5 and S6. They
       close on the rising edge that opens S5 and S6 and open one rising edge
       after S5 and S6 close, because half a cycle of break-before-make let a
       0.5 uA source move the pin by 1 V, and X, left open for that half
       cycle, moved the pin by 168 mV when S5 and S6 closed on it.
     - Row modes_retrim_pin, the pin's largest excursion from VCM from EN
       falling in CURR through the retrim back into CURR (bench modes_retrim),
       and rows modes_curr_park_pin and modes_park_curr_pin (bench
       modes_curr), see R12.
   * - R7
     - CURR loop stability: the X node carries the pin's 2 pF and the
       junctions, about 2.4 pF, so a 1 MHz GBW gives 20 to 30 degrees.
     - serious
     - GBW about 0.3 MHz with a 6.5 pF Miller capacitor, and MN1 to MN4 near
       10/V of gm/I.
     - Row loop_phase_margin, both conveyors in VOLT and CURR at every corner
       (bench loop): at least 72.6 (tt), 83.1 (ss_cold) and 71.7 degrees
       (ff_hot) against 45, on the schematic (CI signoff run at commit
       e6b241e). Closed on the schematic.
   * - R8
     - An rhigh nulling resistor moves to 0.66 of its tt value at ff_hot
       while 1/gm of MN1 rises 1.19 times, which moves the zero into the right
       half plane.
     - minor
     - Triode nMOS nulling resistor with its gate one MN replica
       gate-source voltage above the op-amp output.
     - Row loop_phase_margin at ss_cold and ff_hot, as for R7.
   * - R9
     - The noise budget divided one output's current noise by the
       differential transconductance. Referred correctly it is about 330
       nV/rtHz.
     - minor
     - Budget corrected, MN1 to MN4 near 10/V of gm/I.
     - Stretch row noise (bench vm_noise, estimated from .noise, CI signoff
       run at commit e6b241e): 428.6 (tt), 566.6 (ss_cold) and 306.8
       nV/rtHz (ff_hot) against 400. Open, in
       signoff/pending.
   * - R10
     - The CI estimate counted 20 comparator runs where 60 were expected.
     - none
     - A row with samples and no corners runs at the typical corner only, so
       20 is right. The 90 s a trim run was an estimate.
     - The first trim runs took 150 to 190 s each on one thread. In the CI
       run at commit e6b241e the trim run at tt took 220 s with eight runs
       sharing the cores, and the whole of .ci/run 41 minutes.
   * - R11
     - With EN low and CLK not yet running the clamp enable decoded mode
       synchronisers that had no reset, so it was unknown in Icarus and random
       in silicon, where a 1.5 V sensor could meet VCM through S11.
     - serious
     - In reset the controller drives S2, S5, S6 and the clamps from the mode
       pins without the clock, and resets the synchronisers with EN. Every
       other output is reset by EN.
     - Row modes_power_up_pin: CM selected and the clock held for five cycles
       after the supply ramp, EN rising while the clock is held, then trim and
       CURR, 11.6 mV against 50 (bench modes_curr, tt, schematic,
       2026-12-24, commit b224ca1). Row
       logic_reset: no output unknown after EN falls, with the clock held
       and each setting of the mode pins (bench logic, signoff sim at commit
       71de257, 2026-12-25).
   * - R12
     - Leaving CURR by the mode pins dropped the clamps, and the current source
       drove its pin towards a junction.
     - serious
     - The clamps follow the last selected mode in PARK and TRIM, current mode
       until voltage mode is selected. The memory does not survive EN low,
       where the clamps follow the pins.
     - Rows modes_curr_park_pin and modes_park_curr_pin: 2.2 and 13.7 mV
       against 50, and rows modes_curr_park_vcm and modes_park_curr_vcm: 0.46
       and 0.19 pC against 2 (bench modes_curr, tt, schematic,
       2026-12-24, commit b224ca1).
   * - R13
     - EN falling reset every switch target at once, so in VOLT S1 opened and
       S2 closed on the same event, and in CURR S5 and S6, S3 and S4 and the
       clamps all changed at once.
     - minor
     - EN falling opens S1 and S7 to S10 at once and closes S3 and S4 at once.
       S2, S5, S6 and the clamps follow the pins (S2 closed unless VM is
       selected, the others closed while CM alone is selected), so in CURR
       they stay as they were. The parked set closes on the first falling
       edge after reset ends rather than while EN is low, because a gate
       that closed on a clock edge in reset would need a flop that is unknown
       at power-up until the clock runs.
     - Row modes_en_low_gap: 37498 ns from S1 opening to S2 closing after EN
       rises again, and rows modes_volt_en_low_vcm and
       modes_volt_en_high_vcm: 0.0000004 and 0.024 pC against 0.1
       (bench modes_volt, tt, schematic, 2026-12-24, commit b224ca1). In
       CURR, rows modes_curr_en_low_vcm and
       modes_curr_en_high_vcm: 0.55 and 1.12 pC against 2, and row
       modes_retrim_pin: 2.3 mV against 50 (bench modes_retrim, tt,
       schematic, 2026-12-24, commit b224ca1).
       The switching rule waits for an independent review (pending).
   * - R14
     - The modes bench judged the mean VCM current over 40 us, which hides a
       short overlap; the sensor was off the pins where gates moved, and the
       control edges fell on clock edges.
     - serious
     - Benches modes_volt, modes_curr and modes_retrim keep each source on the
       pins throughout, place every control edge 2.5 us from a clock edge,
       and judge each change by the charge from VCM and the sensor pins, the
       pin excursion, and the gap between the Y gates from their level
       shifter outputs.
     - With S1 and S2 switched on one edge in a copy of the tree, the four gap
       rows failed at -1.9 ns against at least 2500, and the charge rows
       passed, since an overlap of a few ns moves no more charge than a clean
       change (see the design notes). Clean, the gaps are 4998 ns and the
       voltage-mode charges at most 0.034 pC (bench modes_volt, tt,
       schematic, 2026-12-24, commit b224ca1).
   * - R15
     - The op-amp's cascoded mirror load stacked two nMOS gate-source
       voltages on the pair's diode side, so with an input below about 1.0 V
       the pair left saturation. At 1.2 V common mode and 0.5 V peak
       differential THD was -34.9 dB at tt and -12.4 dB at ss_cold.
     - serious
     - A low-voltage cascode load with its cascode gates on vbnc, and a
       deeper weak-inversion device for the current amplifier's common
       source, which lowers the op-amp output side (see the design notes).
     - Rows thd_cm_low and thd_cm_high at every corner: -60.8 dB worst at
       1.2 V and -65.1 dB at 1.5 V (ss_cold) on the schematic, and -57.9 dB
       at 1.35 V on the extracted core at ss_cold (signoff sim of vm_thd,
       2026-12-24). At the crossings, -46.1 dB worst at 1.2 V (ss, -40 C,
       3.0 V, res and cap bcs), met with 6 dB to spare (see Crossings of
       the ranges). The CI figures are in the README.
   * - R16
     - The comparator's decision node undershot to -0.53 V at each decision
       because no controller input carried a load.
     - minor
     - Each controller input in the cosimulation carries 15 fF, 5 fF of
       standard-cell gate and 10 fF of wire.
     - Lowest cmp voltage -45.8 mV (bench trim, ss_cold, no mismatch,
       2026-12-24, commit ee23fb3, cmp saved in a copy of the deck).
   * - R17
     - A clean-clone run of .ci/run took 53 minutes against the 30 minute aim,
       the 61 trim runs most of it.
     - budget
     - The modes bench is split into three shorter benches that run in
       parallel. The trim bench's time step trials (step limit, trtol) are in
       the design notes: trtol 7 halves a run but stopped one trial run, so
       it is not taken.
     - Closed by the changes of R24: 26.2 minutes at commit c0024bb.

Review of the switching change
------------------------------

The controller's switching rules after R11 to R13 (the X gates and clamps
make before they break, the clamps follow the last selected mode, and in
reset S2, S5, S6 and the clamps follow the mode pins) were read by a reviewer
who had no part in them, against the specification and the plan, at commit
afb9f54. Each case was simulated in Icarus with a scratch testbench around
the controller alone, except S7, which was worked by hand. Nothing was
run in ngspice. The findings as first written are kept below, and their
status after the change is in the second review that follows. Times are in us, with rising clock
edges at 5 + 10k and pin edges 2.5 us from a clock edge.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix to try
     - Coverage
   * - S1
     - VM falls and EN falls before the change takes effect (VM low at 202.5,
       EN low at 207.5). S1 opens and S2 closes on the same event, because
       S2's reset term is the raw pin, so a sensor meets VCM for the level
       shifters' skew.
     - minor
     - Close S2 in reset only after S1's level shifter output has fallen.
     - A modes_volt case with VM falling 2.5 us before EN, on the charge and
       gap rows.
   * - S2
     - CM falls, or VM rises, in CURR and EN falls before the change takes
       effect. On EN falling S5 and S6 open and S3 and S4 close on the same
       event, and the clamps stay open.
     - minor
     - In reset, decode S5, S6 and the clamps as "VOLT alone not selected".
     - A modes_retrim case with CM falling 2.5 us before EN.
   * - S3
     - CM falls while EN is low (EN low at 202.5, CM low at 222.5). S5, S6
       and the clamps open together and the current-source pin has no path
       until CM returns or the clock runs, which is R12's failing case again.
     - serious
     - As S2. The datasheet must then say that the clamps tie the pins to
       VCM in reset when neither mode pin is set.
     - A modes_retrim case with CM falling 20 us into EN low, on the pin row.
   * - S4
     - CM rises one to two cycles after EN rises. The pin-decoded S5, S6 and
       clamp terms end at the fourth rising edge, before the registered clamp
       target exists, and the pin is left unheld for 10 to 20 us.
     - minor
     - Keep the pin-decoded terms until the registered clamp target is set.
     - An Icarus case with CM rising after each of the first four edges.
   * - S5
     - VOLT selected while clamped (CURR, PARK by CM falling, then VM; or CM
       and then VM during TRIM). S1 closes on a falling edge while the clamps
       are held until the next rising edge, so the sensor meets VCM through
       S11 for 5 us.
     - minor
     - Release the held clamp when S2 opens for the voltage mode.
     - A modes_volt case CURR to PARK to VOLT with the sensor applied at VM
       rising, on the charge row.
   * - S6
     - Y floats for the whole of reset with VM selected, and without a bound
       at power-up with the clock held. Every S1 and S2 handover floats Y for
       half a cycle, which the plan's own rule sets.
     - minor
     - Close S2 in reset through the interlock of S1, or record the float as
       intended.
     - The Y node during EN low in modes_volt.
   * - S7
     - S2, S5, S6 and the clamps each hold through EN falling only because
       one term clears while another sets, so a short glitch can reach the
       level shifters in gates (worked by hand; zero-delay Icarus cannot
       show it).
     - minor
     - A gate-level run with delays after synthesis; reset those flops to 1
       where it shows a glitch.
     - The controller's gate-level reset test.
   * - S8
     - The README said at commit afb9f54 that EN falling opens S2, and that
       the parked set closes two and a half cycles after EN rises. The code
       keeps S2 closed unless VM is set, and the set closes on the second
       falling edge, 1.5 to 2.5 cycles after EN rises.
     - minor
     - The first statement was corrected at commit 174ce21. The second is
       corrected with this table.
     - Icarus runs of EN rising with VM and with neither pin set.
   * - S9
     - With EN declared low and never toggled, every output stays unknown in
       Icarus.
     - none
     - The reset test drives EN from unknown or high to low.
     - Row logic_reset, when its test is written.

Found sound, by the same Icarus runs: power-up with the clock held and CM
selected, VM selected or neither; every output known after reset with the
clock running and held, given an EN edge; EN rising in each mode; TRIM to VOLT
and to CURR; VOLT to PARK and back; CURR to PARK and back, including a
one-cycle PARK; CURR to VOLT and VOLT to CURR directly; VM = CM = 1; EN falling
with the pins held, in VOLT, in CURR and mid-trim, and EN low and high again
within one cycle; mode pins changing during TRIM from the second step on; the
clock stopping after EN falls.

Second review of the switching change
-------------------------------------

The changes made for S1 to S9 (S2 held open by an interlock until S1's gate
is off, S5 and S6 open in reset, the clamps closed in reset unless VM alone
is selected, and reset counted as current mode for the clamps) were read by a
second reviewer who had no part in them, against the specification, the plan
and the change from commit 7c8bc85, at commit 6123993. The controller was run
alone in Icarus on a scratch testbench, 88 cases, each also on the controller
of commit 7c8bc85. The interlock and the charges were worked by hand, and
nothing was run in ngspice or at gate level.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - #
     - Finding of the second review
     - Status
   * - S1
     - Closed for the Y gates by the interlock. The case now fails on T1.
     - Row modes_volt_vm_en_low_gap read -0.1 ns against 0 with the first
       interlock, which released S2 at its own trip point. With the
       low-trip detector it is in the design notes.
   * - S2
     - The clamps now close when EN falls after CM falls in CURR, so the pin
       is held. S5 and S6 open as S3 and S4 close (T2).
     - Rows modes_curr_cm_en_low_vcm and modes_curr_cm_en_low_pin
       (bench modes_retrim).
   * - S3
     - Closed. With CM falling 20 us into EN low the clamps stay on, also with
       the clock stopped, and through TRIM and PARK until CM returns.
     - Icarus only. The case is not in a bench.
   * - S4
     - Closed. With CM rising after each of the first ten half cycles after
       EN rises, the pin is never unheld.
     - Icarus only.
   * - S5
     - Closed. S1 and the clamps are never closed together, from CURR through
       PARK to VOLT, from CURR to VOLT directly, and with VM rising in TRIM.
     - Icarus only.
   * - S6
     - Open by intent. Y floats in reset while VM alone is selected, because
       R13 closes the parked set only on a clock edge after reset.
     - Stated in the README.
   * - S7
     - Open. The raw EN term is a shorter path than the reset through the
       flops, which makes a glitch less likely, but it remains a race.
     - Needs the gate-level run of the controller's flow.
   * - S8
     - The README said "the second falling edge after EN rises", which is the
       third when EN rises in the first half of a cycle.
     - Corrected in the README.
   * - S9
     - Open. With EN never toggled every output stays unknown in Icarus.
     - The reset test drives EN from unknown or high to low. Row
       logic_reset: 0 unknown outputs (bench logic, signoff sim at commit
       71de257, 2026-12-25).
   * - T1
     - Serious. With neither pin or both pins set in reset, the clamps tie a
       voltage sensor to VCM, and because reset counts as current mode they
       stay on through TRIM and PARK until VOLT is selected. Case: VOLT, VM
       low at 522.5, EN low at 527.5 (bench modes_volt). The choice between
       this and S3 is a trade-off of the reset decode, which cannot know the
       source on the pins.
     - Kept. The README tells the user to hold VM alone through reset with a
       voltage sensor. Rows modes_volt_vm_en_low_vcm and
       modes_volt_vm_en_low_sensor are missed and listed in signoff/pending.
   * - T2
     - Minor. EN falling in CURR opens S5 and S6 and closes S3, S4 and the
       clamps on the same event, so the make-before-break order rests on
       the level shifters rising faster than they fall.
     - Open. Row modes_retrim_en_low_vcm shows no charge at tt. Other corners
       and a gate-level run are not done.
   * - T3
     - Minor. With VM = CM = 1 in reset, Y floated while the pins were
       clamped, because S2's reset term read "VM not set".
     - Fixed. S2's reset term is "VM alone not selected", as the clamps'.
       Icarus and the modes benches do not set both pins in reset.
   * - T4
     - Minor. VM set within two cycles after EN rises, with neither pin set
       before, opens the clamps and closes them again for two to three
       cycles, because the registered clamp target still holds the reset
       value.
     - Open, in signoff/pending.
   * - T5
     - The README's reset row and paragraph disagreed with the code.
     - Corrected in the README.

Found sound by the same runs: every gate output known after the first EN
edge with the clock running, held or never started; S1 and S2 never overlap
in the controller; the output gates never overlap; the X loop is never open;
no current-source pin is left unheld in any case; every mode change of the
first review's sound list; VM = CM = 1 while running; EN low for half a cycle
or one cycle in each mode; mode pins changing in reset; the clock stopping
after EN falls.

Review of the T3 fix and the S2 interlock
-----------------------------------------

The fix of T3 and the S2 interlock (commit 3eae1ed), the wire estimates on the
detector (commit 2fbb0a6) and the named reset term pins_to_vcm (commit
fc36682) were read by a third reviewer who had no part in them. The
controllers of commits fc36682, 2fbb0a6 and 6123993 were run side by side in
Icarus on a scratch testbench, 279 cases, with every output compared after
every event and a comparator model settling on code 37. The interlock was run
in ngspice alone, with two level shifters and four Y gates: a DC sweep of the
detector and two S1 gates at tt, ss, ff, sf and fs, -40, 27 and 85 C and 3.0,
3.3 and 3.6 V, transients at tt, ss and ff in eight supply and temperature
conditions, and a supply ramp at ss, -40 C, 3.0 V. No mode, trim or signoff
bench, no extracted core, no mismatch on the detector and no gate-level run
was made.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - #
     - Finding of the third review
     - Status
   * - U1
     - Minor. The interlock never changes the path from a sensor to VCM,
       because S11 and S12 close on the same reset term and event as S2. In
       23 of the 279 cases S1 opened and S2 closed on one event, and the
       clamps closed on that event in all 23. Case: VOLT with a 1.5 V
       sensor, VM low at 522.5 us, EN low at 527.5 us (bench modes_volt).
     - The README said that VM falling before EN could not join a sensor to
       VCM through Y, which was true but misleading. It now says that the
       interlock keeps S1 and S2 apart and that the clamps still join the
       sensor to VCM (T1).
   * - U2
     - Note. The detector releases S2 with S1's gate line at 0.53 V (ff,
       85 C, 3.0 V) to 0.77 V (ss, -40 C, 3.0 V), not below 0.5 V as the
       README and the netlist said. S1 passes under 1 nA below 1.35 to
       1.51 V at 3.0 V, so the order holds with at least 0.58 V of margin at
       every corner. In the transients ly_in was about 1 mV when ly_cm
       reached 0.5 V.
     - Wording corrected in the README and in ip/pima_analog.spice.
   * - U3
     - Note. S1 has no interlock of its own. With S2's request falling at the
       instant S1's rises, which the controller never does, the two overlap
       for 0.74 to 1.5 ns, 0.006 to 0.44 fC. In Icarus every one of the 169
       S1 closings came exactly 5 us after S2 opened.
     - By the controller's half cycle. A glitch on sw_y_in at gate level is
       finding S7, still open.
   * - U4
     - Minor. The reverse of T4: with VM alone held through reset, VM falling
       between 22.5 and 47.5 us after EN rises at 12.5 us closes the clamps
       on the sensor at once and reopens them at 50 us, after 2.5 to
       27.5 us.
     - Open, joined to T4 in signoff/pending.

Found sound by the same runs: the named reset term of commit fc36682 changed
no output in any case against commit 2fbb0a6 (a planted old decode was
flagged, so the comparison can fail); against commit 6123993 the fix of T3
changed only the S2 output, with VM = CM = 1 in reset and in the two cycles
after it, and Y no longer floats there with the clamps on; no unknown output
after the first EN edge with the clock running, held, stopped or never
started; S1 and S2 never closed together, and the clamps never with S1; the X
loop never open; no current-source pin unheld except with VM alone selected on
a current source, a wiring error; DONE 14.25 to 15.0 cycles after EN with the
clock running. In ngspice S2 never closed while S1 conducted, with an overlap
below 0.01 fC and a gap at 0.5 V of 2.1 to 4.8 ns, and the detector's stage
came up in the supply ramp at ss, -40 C, 3.0 V without a stop.

Review of a proposed mode memory with a power-on reset
------------------------------------------------------

To keep the clamps off a voltage sensor when VM falls before EN (T1), a
change was proposed and reviewed before any of it is built: a power-on reset
on the VDDD side (por_n, low until both supplies are valid), a controller flop
volt_held reset only by por_n, set while VOLT is selected and cleared while
CURR is, and a reset decode that leaves the clamps and S2 open with neither
or both pins set while volt_held is set. The clamp target in PARK and TRIM
also takes !volt_held. A reviewer who had no part in the change ran the
proposed controller beside the current one in Icarus on a scratch testbench
(cases A1 to F6), the project's logic bench and reset test on the patched
copy, and read the rest. No ngspice, synthesis or gate-level run was made, so
the charges of the T1 rows under the change are not measured.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - #
     - Finding
     - Status
   * - V1
     - Serious. The proposal leaves por_n unconnected in the cosimulation
       wrapper and bench/controller.inc. Icarus compiles it without a
       warning, por_n reads z and volt_held stays unknown, so in reset with
       neither or both pins the clamps and S2 are unknown (30 failures and
       24 unknown outputs in the project's bench).
     - To be fixed with the change: por_n wired through the wrapper,
       controller.inc and pima_analog from the power-on reset's transistors.
   * - V2
     - Minor, a trade-off. A current source connected in reset with neither
       or both pins set after a VOLT use floats for 137.5 us, through reset,
       TRIM and PARK, until CM is selected (case C1). The current design
       already floats a source connected in PARK after VOLT (32.5 us, 62.5 us
       with the change).
     - No logic fix, because the decode cannot know the source. The README
       must tell the user to select CM alone before connecting a current
       source after voltage mode, and the bench must count C1 as a known miss.
   * - V3
     - Minor. T1, T4 and U4 before the first VOLT since power-up or since the
       last CURR are unchanged (the sensor clamped for 20 to 30 us). After a
       VOLT use all three leave the sensor unclamped.
     - The README keeps the rule to hold VM alone through reset until the
       first trim reaches VOLT. T4 and U4 cases to run from power-up.
   * - V4
     - Note. With CM alone held through reset after a VOLT use, the clamp
       target reads the registered volt_held one edge late, so it and the
       reset term hand over on one edge, ordered only by gate delays (as S7).
     - Take volt_held's next state in the clamp target, as curr_last_next
       is taken. Tried on a copy: the cycle of overlap returns and the
       project's bench is unchanged.
   * - V5
     - Note. A por_n pulse from a VDDD dip clears volt_held, so the clamps
       close on a sensor for 21 us in reset, or for 130 us in a retrim until
       VOLT is selected.
     - On the safe side for a current source. The power-on reset must not
       chatter.
   * - V6
     - Note. por_n released while VOLT is selected is a recovery violation
       on volt_held.
     - Release por_n through two flops reset by it, with a false path on
       por_n in the flow's constraints.
   * - V7
     - Note. A testbench that sets por_n only by an initialiser gives no
       falling edge, and 16 outputs stay unknown.
     - Drive por_n from unknown to 0 in the reset test, as EN is.
   * - V8
     - Note. por_n resets only volt_held, so EN must still stay low until
       both supplies are valid (R5).
     - Hold reset_n low while por_n is low as well, which would drop R5's
       rule for the user.
   * - V9
     - Note. In reset with neither or both pins after VOLT, S1 and S2 are
       both open and Y floats, as with VM alone today.
     - Intended, to be stated in the README.
   * - V10
     - Note. The proposal's comments say that only power-up clears the
       flop, which CURR also does, and the decode comments describe the old
       rule.
     - To be reworded with the change.

The power-on reset must hold por_n low from the lowest VDDD at which a flop
keeps a state, for either supply order and any ramp, release below 1.08 V
VDDD and 3.0 V VDD at every corner with hysteresis, fall again on any VDDD
dip that can upset a flop, stay quiet while VDD ramps with VDDD up, and work
without the clock or IREF. It then needs a start-up row, counts in the supply
current row and is simulated as transistors in every whole-circuit bench.
With these fixes the reviewer would accept the change: it removes T1 for the
sequence it targets and weakens no case in which the kind of source stays
the same. None of it is built yet.

Review of the third landing
---------------------------

The landing of commit 9378c10 was read as built and simulated outside the
project on new mismatch draws and at conditions that no bench ran. Findings
R18 to R21 concern the conveyor's sizes and compensation and were taken by its
redesign, which was reviewed in turn (Review of the conveyor's redesign,
below). Their figures come from the clean-clone CI run at commit 38f0c18
(2026-12-25), extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Coverage and status
   * - R18
     - The untrimmed offset has a sigma of 10.0 mV at tt and 15.5 mV at
       ss_cold on new draws, against half spans of 33.8 and 51.0 mV, about
       3 sigma of cover instead of 4.5.
     - serious
     - Size the current amplifier's sources and mirrors and the op-amp's
       load for abs(mean) + 4.5 sigma inside half the span. The offset was
       broken down by device (design notes, Untrimmed offset by device):
       MN1 and MN2 gave 48 %, the 4 I_B tail 28 % and MN3 and MN4 12 %. They
       are now 20u/14u, four series 104u/4u and 16u/8u, the pMOS sources and
       cascodes have four times their area, and the op-amp's load is 8u/16u
       with 200 kOhm of degeneration.
     - Row offset_cover (mean and 3 sigma of 20 samples inside 66.7 % of
       half the span, so abs(mean) + 4.5 sigma stays inside it): -38.5
       to 35.3 % at tt, -41.4 to 38.1 % at ss_cold and -37.0 to 33.0 %
       at ff_hot. On 60 samples (signoff sim, same tree) sigma is 14.0 % at
       tt and 14.8 % at ss_cold, so abs(mean) + 4.5 sigma is about 65 and
       70 % of half the span.
       Closed.
   * - R19
     - A trim at 27 C leaves up to 4.05 mV at -40 C, because the untrimmed
       offset moves faster with temperature than the trim's step.
     - serious
     - The same resizing, and the drift stated in the datasheet.
     - Row offset_drift (a search by the controller's rule at 27 C, the
       offset read at -40 and 85 C, 20 samples at each corner's process and
       supplies): worst 1.47 mV at tt, 1.97 mV at ss_cold and 1.19 mV at
       ff_hot, and 1.97 mV on 60 samples at ss_cold. Closed.
   * - R20
     - The transconductance into held outputs peaks by 7.5 dB near 0.94 MHz
       at tt, and row bandwidth reads the rise.
     - serious
     - Compensation that keeps the Miller current out of the Z outputs.
       Cascode compensation alone kept the peaking (6.9 dB at tt), because
       the zero of the current at X and the loop's crossing both scale with
       Cc. The op-amp's pair is degenerated by 200 kOhm of rhigh a side, so
       the loop closes below that zero at every corner.
     - Row gm_peaking (bench vm_gm, outputs held at VMID): 0 dB at every
       corner. Row
       bandwidth: 66.3 to 81.7 kHz, with the transconductance's own -3
       dB point at 99.9 to 118.9 kHz. Closed.
   * - R21
     - With 20 pF on each input pin the current-mode loop has 33 to 40
       degrees of phase margin.
     - serious
     - Compensation that holds with the pin capacitance: cascode
       compensation from X to the source of the op-amp's output cascode,
       6.5 pF.
     - Rows loop_pm_source (bench loop with 50 pF on each pin): 54.7
       degrees at ff_hot, 69.1 at tt and 76.5 at ss_cold; and
       cm_gain_source (bench cm_ac, 10 kHz, 50 pF): -2.021 at tt, -2.025
       at ss_cold and -2.007 at ff_hot. Closed.
   * - R22
     - The clock's level shifter toggles the comparator's latch at 100 kHz
       through VOLT and CURR, beside 1 MOhm nodes and the current outputs.
     - minor
     - The controller gates the strobe (a copy of the clock held high while
       the comparator is off), so the strobe's level shifter moves only in
       TRIM.
     - Row strobe_after_done, 0 edges from DONE to the end of the run in all
       60 mismatch runs (clean-clone CI runs at commits 5437981 and c0024bb,
       2026-12-25).
       With the gate removed (tests/faults/strobe_ungated.patch on a copy of
       commit 880dca9, bench trim at tt) the row reads 16 edges, and the
       logic fault strobe_ungated fails the controller's bench (4730
       failures). Closed.
   * - R23
     - VM falling before EN in VOLT ties a 1.5 V sensor to VCM through the
       clamps for the whole of EN low, 603 pC from VCM and 533 pC from the
       sensor inside the row's window.
     - decision
     - While EN is low, and from reset until a mode is registered, the mode
       pins alone decide the clamps, which close only with CM alone. The
       power-on reset with a mode memory (V1 to V10) is not built, because
       this rule removes T1, T4 and U4 for every sequence, where the mode
       memory left them open before the first VOLT (V3) and needed a new
       block with hard requirements of its own. A current source left on the
       pins with CM released floats, which the README and datasheet state as
       a usage limit.
     - Rows modes_volt_vm_en_low_vcm and _sensor met, 0.0122 and 0.0031 pC
       (bench modes_volt, tt, commit 880dca9, 2026-12-25, and the clean-clone
       CI runs at commits 5437981 and c0024bb). The controller's
       bench runs T1, T4 and U4 as ordinary cases without a miss, and counts
       the floating current source as known misses of R23. Row
       modes_curr_cm_en_low_pin stays in signoff/pending as the usage limit.
   * - R24
     - A clean-clone CI run takes 87 to 96 minutes against a landing limit
       of 120, most of it in the 61 trim runs.
     - budget
     - The gated strobe; the trim bench started from an operating point with
       the supplies up and EN low, with 200 ns steps; one shared VDDD
       detector in place of sixteen release stacks in the level shifters.
     - Clean-clone CI runs: 32.8 minutes at commit 5437981 with a review
       sharing the machine, and 26.2 minutes at commit c0024bb, the trim runs
       2.3 to 2.5 minutes each with eight sharing the machine (6 to 12
       before). Within the 45-minute bound and the 30-minute aim. The
       conveyor's redesign added benches offset_cover and offset_drift (120
       runs, 70 CPU-minutes), and the clean-clone run at commit 38f0c18 took
       38.8 minutes, within the bound and above the aim; its trim runs took
       2.6 minutes each on average. Closed.
   * - R25
     - The datasheet states neither the transconductance over process and
       temperature nor the trim step at ss, -40 C with typical passives.
     - minor
     - Both stated with their runs.
     - doc/datasheet.rst and README.md (commit 9d1b384). Closed.
   * - R26
     - Row follow rests on an operating point that converged only through
       ngspice's transient fallback.
     - minor
     - No node floats. The X nodes are set only by the conveyor loops, and
       Newton's method does not find them from zero at ss_cold. The bench
       starts each X at its Y with a nodeset.
     - Gmin stepping converges at every corner. follow_uv 301.31, 315.56
       and 263.11 uV at tt, ss_cold and ff_hot (signoff sim of core_follow,
       commit a966d6d, 2026-12-25). Closed.

Review of the pins-only clamps and the gated strobe
---------------------------------------------------

The rule of R23 and the gated strobe of R22, as first built (commit 902de28),
were read by a reviewer who had no part in them. The reviewer ran the
controller beside the one before the change in Icarus on scratch testbenches
(208 and 584 cases, every gate change integrated into float, clamp and
overlap times), reran the project's bench and reset test, ran the stock flow
on a copy and read the timing of the gates from OpenSTA. No ngspice or
gate-level run was made. T1, T4, U4, R11 and R12 passed as built. Times are
from EN rising 2.5 us after a clock edge; Ek is the k-th rising edge after EN.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - #
     - Finding
     - Status
   * - W1
     - Serious. The datasheet, the README and signoff/pending still described
       the old reset decode, under which a current source never floats.
     - Rewritten to the new rule in the README, datasheet and pending list.
   * - W2
     - Minor. With CM alone held through reset, CM released after EN and
       before the synchroniser registers it opens the clamps at once, for up
       to 19.5 us. The old decode held them.
     - A latch keeps CM alone from the end of reset, and the clamps stay
       closed with it until a mode is registered. The controller's bench
       releases CM at six half-cycle points after EN (failing on the
       controller of 902de28, passing now). CM selected with a source in PARK
       and released again before registration still floats, the usage limit
       of R23, counted as a known miss.
   * - W3
     - Minor. With neither or both pins through the trim, VM and then CM
       selected 10 to 17.5 us apart close S1 while the pins still hold the
       clamps, for 5 us.
     - The pins' clamp term gives way once S1 is due to close. Eight cases in
       the controller's bench (failing on 902de28, passing now).
   * - W4
     - Note. Where the first mode is registered, the pins' term falls on the
       edge on which the registered clamp term rises, 10 ps apart at the fast
       corner after routing.
     - The pins' term now lasts two cycles past the first registered mode,
       so the registered term leads by a cycle.
   * - W5
     - Note. The strobe gate (a NAND of the inverted clock and cmp_en) holds
       off a runt pulse by 0.10 ns at the fast corner, and no timing check
       covers it.
     - The gate opens through a copy of cmp_en taken on the falling edge and
       closes with cmp_en on the rising edge, so each change moves the strobe
       the way the clock edge beside it does.
   * - W6
     - Note. The flow's setup and hold checks on the strobe output are true
       by construction and mean nothing.
     - The strobe takes no output delay in flow/constraint.sdc. The
       controller's bench checks the 2.4 us settling before each strobe.

Found sound by the same runs: the strobe fell only on a falling clock edge
with cmp_en high, 11 times a trim as with the bare clock, the MSB strobe 75 to
85 us after EN, no edge after DONE, and one rise when EN falls with the clock
low; no unknown output after reset; EN low for half and one cycle and the
clock stopped in reset gave no fault.

Review of the shared VDDD detector
----------------------------------

The shared VDDD detector that replaced the sixteen release stacks of the
level shifters (commits 7b04415 and 54f6026) was read by a reviewer who had
no part in it. The reviewer ran the detector with sixteen shifters in ngspice
at tt, ss_cold, ff_hot and the sf and fs crossings: each supply order, ramps
of 1 us to 1 ms, VDDD removed with the inputs high and falling in 10 us to
10 ms, brown-outs, VDDD resting at a residual voltage, 20 mismatch draws of
the detector at three corners, the whole amplifier's operating point with
VDDD present and absent, and benches vm_dc and startup. With VDDD absent
every shifter output stayed low, and every shifter came back to its input's
state when VDDD returned. The trip under mismatch was 0.504 to 0.566 V over
the three corners.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - #
     - Finding
     - Status
   * - X1
     - Minor. With VDDD resting between about 0.35 V and the trip and the
       inputs high, xrelease holds node a against xna, whose gate is still at
       0.4 to 0.55 V: 4.4 uA a high shifter at ff_hot, 35 uA with eight high
       at 0.50 V, against 0.23 uA for all eight with the old stacks. Outputs
       stay low.
     - Open, listed in signoff/pending. A weaker xrelease trades this
       current against the release in the same window.
   * - X2
     - Minor. At ss_cold with VDDD falling to a residual 0.2 to 0.45 V, the
       gates open only after 111 to 719 us, on the sense node's 0.23 nA,
       against 38 to 163 us before (and never at 0.45 V before). The test's
       release time sees VDDD at 0 V only.
     - Open, listed in signoff/pending.
   * - X3
     - Note. The whole amplifier's operating point with VDDD at 0 falls back
       to a transient operating point at ff_hot and fs_hot, with the right
       result; the old design failed outright there. No bench runs the whole
       amplifier with VDDD absent.
     - Recorded.
   * - X4
     - Note. In a brown-out to 0.5 to 0.7 V at ss_cold with the detector
       still reading VDDD present, an input that falls is not followed, as
       with the old design.
     - Below the 1.08 V minimum of VDDD; recorded.
   * - X5
     - Note. Sixteen shifters and the detector draw 10.2 nA at tt and 40.9 nA
       at ff_hot with VDDD absent, against 0.24 and 2.5 nA before, and 0.23
       and 6.7 nA with VDDD present, against 1.55 and 35.7 nA.
     - Recorded.

Review of the fixes to the pins-only clamps
-------------------------------------------

The fixes of W2 to W5 (commits 880dca9 to 509f5ad: the latch of CM alone at
EN rising, the mask by S1's target, the two-cycle stretch of the pins' term
and the strobe gate through a falling-edge copy of cmp_en) were read by a
third reviewer who had no part in them. The reviewer ran the controller of
509f5ad beside that of 902de28 in Icarus on a scratch testbench, 1,122 cases
(CM through reset then VM alone, both pins or release at every half cycle to
150 us, neither pin then CM, VM then CM 1 to 8 half cycles apart, EN low
pulses, EN falling at 120 phases, the clock stopped), and the project's
bench. No ngspice, synthesis or gate-level run was made. S1 and the clamps
were never closed together, and the strobe fell only with the clock low and
cmp_en high, 11 times a trim, with no edge after DONE.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - #
     - Finding
     - Status
   * - Y1
     - Minor. CM alone through reset, then VM alone 0.1 us after EN: the latch
       keeps the clamps on the pins until the pins' term ends, 47.4 us, on
       what is now a voltage sensor.
     - The latch's term now also needs VM low. Four cases in the
       controller's bench (failing on 509f5ad, passing now).
   * - Y2
     - Minor. CM alone through reset, then both pins before the first edge
       after EN: no mode is ever registered, and the clamps stay closed until
       EN falls.
     - As Y1. Four cases in the controller's bench.
   * - Y3
     - Minor. Neither pin through reset, VM alone 0.1 us after EN and CM
       alone 20 us later: VOLT is the first mode registered, and on E5 the
       pins' term falls as the registered clamp term rises, with nothing held
       across (72 of 432 sweep cases).
     - The last stage of the pins' term is taken on the falling edge, so it
       never falls on a rising edge. A zero-time race is not visible to the
       RTL bench; worked through the RTL and not simulated at gate level.
   * - Y4
     - Note, older than the change. A one-cycle CURR at the end of the trim
       (both pins 120 us after EN, CM alone before) hands the clamp from
       clamp_hold to the registered target on one edge, while S5 and S6 still
       hold the pin.
     - Open, with S7 (a gate-level run).
   * - Y5
     - Note, older than the change. EN falling shortly after a strobe's
       falling edge in TRIM leaves a strobe low pulse of 0.5 ns to 2 us on the
       3.3 V side, which only resets the comparator's latch.
     - Open, with S7.

Review of the conveyor's redesign
---------------------------------

The redesign of the conveyor for R18 to R21 (commit eafd9d8: cascode
compensation from X to the source of the op-amp's output cascode in place of
Miller compensation to g through a triode nulling device, the op-amp's pair
and load degenerated by 200 kOhm of rhigh a side, a larger current amplifier,
and the bias without its nulling output) was read against the specification
and the plan by a reviewer who had no part in it. The reviewer ran the
project's benches and one-off decks on the schematics at the three corners
and at the crossings, with a Middlebrook injection at X_FB beside the loop
bench, and made no extracted run, no trim or mode bench and no CMRR run.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - #
     - Finding
     - Status
   * - Z1
     - Serious. In the trim state the outputs sat at 0.916 V at tt and
       0.776 V at ss_cold against VMID, where one code step moved the trim
       loads by 0.886 mV against 12.5 mV before the change. The 104u/16u tail,
       mirrored from the 2u/4u IREF diode, carried 13 % more than 4 I_B.
     - The tail is four series devices of 104u/4u, the diode's length, and
       the pMOS reference of the I_B line has the sources' size (commit
       9c610e3). New row trim_load_level holds the loads' level at code 32
       within 500 mV of VMID on every sample; at ss_cold a code step across
       the loads is 13.7 mV with the loads 0.1 V low, 12.5 mV at 0.5 V low
       and 3.9 mV at 0.72 V low (one-off deck, schematic).
   * - Z2
     - Serious. THD at 1.2 V common mode fell to -29.7 dB at ss_cold_rbcs
       and -37.7 dB at ss_cold_typ, because MN1 and MN2 at 12u/12u raised g
       to within 41 mV of the op-amp pair's source with an input at 0.95 V.
     - MN1 and MN2 are 20u/14u, and the MN3 replica in the bias runs at half
       MN3's density, so the common source sits a little lower (commits
       9c610e3 and d0dd840): 127 mV left at ss_cold, THD at 1.2 V -56.0 dB at
       ss_cold_rbcs and -71.0 dB at ss_cold_typ (bench vm_thd, schematic).
       The crossings as a whole are listed as not run (crossings_redesign).
   * - Z3
     - Serious, by reading. layout/core.py still drew the old core.
     - Redrawn for each change of the netlist (commits 1a89c9b, 7516290 and
       a9437e2). signoff/core.toml ends SIGNOFF PASS at a9437e2.
   * - Z4
     - Minor. With 100 pF on each input pin the loop keeps 45.9 degrees at
       ff_hot and the 10 kHz current gain is 1.37 % off at ss_cold; with
       200 pF the gain leaves the 2 % band and the loop rings.
     - The datasheet gives 50 pF as the source capacitance for which the
       rows hold and states the 100 pF figures.
   * - Z5
     - Minor. The current gain into held outputs peaks by 2.2 to 3.3 dB with
       50 pF on each pin and 2.8 to 3.1 dB with 2 pF, and no row sees it.
     - Stated in the datasheet. No row.
   * - Z6
     - Budget. With Y at 1.75 V at ss_cold the degeneration drops 0.17 V and
       the op-amp's tail device keeps 0.273 V, and the op-amp's current falls
       by 13 %.
     - No change. THD at 1.5 V common mode is -72.0 dB at ss_cold (bench
       vm_thd, schematic).

Found sound by the same runs: the loop's margin in both modes and with 2 to
50 pF on each pin (60.2 degrees or more), the current gain with 50 pF at
10 kHz, the flat transconductance at every corner, THD at 1.35 and 1.5 V,
the offset's cover and drift, start-up (14.5 to 22.1 us), a 0.55 V step on Y
at ss_cold settling to 5 mV in 11.4 to 13.9 us with the compensation node
peaking at 0.48 V, a 16-code trim step settled to 99.7 % within 5 us, and a
supply current of 34.1 uA at tt. The figures of Z1 to Z5 are of the netlists
of commit eafd9d8; the sound cases were not run again after the fixes.

Review of the fourth landing
----------------------------

The landing of commit b8ffb4a was read as built and run outside the project:
a clean-clone CI, the trim waveform at ss_cold, the untrimmed offset and the
drift on new draws, the trim with the controller on new draws at ss_cold and
at a hot, fast, low-supply crossing, the three mode benches at ss_cold and
ff_hot, and the current gain over frequency. Its two findings need no
redesign, and both are closed in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - #
     - Finding
     - Status
   * - R31
     - Minor. The datasheet gave the transconductance and the largest trim
       step over the crossings only. The signed-off corners reach further:
       3.44 uA/V and a 1.51 mV step at ss_cold, 7.57 uA/V and 0.71 mV at
       ff_hot.
     - The datasheet gives both at every signed-off corner and crossing:
       4.995, 3.440 and 7.571 uA/V and 1.059, 1.510 and 0.708 mV at tt,
       ss_cold and ff_hot (signoff sim of benches vm_dc and trim_dac,
       extracted core, on the tree of commit 6ba2503, 2026-12-26). Closed.
   * - R32
     - Minor. The current gain into held outputs rises before it falls, by
       1.0 to 1.9 dB with 2 pF on each pin and 1.6 to 3.8 dB with 50 pF, and
       with 50 pF it is 1 dB high at about 40 kHz. Row cm_gain_source reads
       10 kHz only.
     - Bench cm_ac now prints the first frequency at which the gain leaves
       1 dB of its value at 1 kHz. With 2 pF on each pin it is 550, 1000 and
       331 kHz at tt, ss_cold and ff_hot, with 50 pF 39.8, 39.8 and 41.7 kHz
       (signoff sim of cm_ac at cpin 2p and 50p, extracted core, on the tree
       of commit 6ba2503, 2026-12-26), and the datasheet states them. No
       current-mode bandwidth is specified, so no row. Closed.

Found sound by the same runs: the trim waveform at ss_cold, the offset's
cover and drift on new draws, the trim with the controller on new draws,
the mode benches away from tt apart from the transconductance's limit, which
holds at tt alone, and the stated R23 usage limit, and the current-mode loop
with 100 pF a pin at the crossings.

Review of the gain and power-down plan
--------------------------------------

The plan's section on power-down and gain select was reviewed before design
work by a reviewer who had no part in it, with stand-in runs that scaled R_X
to 1/2, 1/4 and 1/8 of its length on the schematic core. Power-down was found
sound by that review (wake-up from a stepped reference in TRIM at ss_cold in
39 us, leakage with the reference off at ff_hot 8.2 nA from VDD and 0.3 nA
from VDDD), and its findings concern the gains. R29's row and power-down come
with the first of the two modes; R27, R28, R30 and R33 are covered by the gain
select, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - #
     - Finding
     - Status
   * - R27
     - Serious. With Cc fixed, a lower tap moves the zero of Cc's current at X
       above the loop's crossing: bandwidth into 100 kOhm and 10 pF 43.8 kHz
       at 200 kOhm and 32.5 kHz at 50 kOhm at ss_cold, against 50.
     - Plan: each tap keeps its crossing above the bandwidth row, by part of
       Cc switched out in VOLT at the lower taps or by the op-amps'
       degeneration tapped with R_X. Open; with gain select, rows of
       bandwidth, peaking and loop margin at each gain.
   * - R28
     - Serious. With the trim unit fixed, the cover at 50 kOhm is -188 % to
       +186 % against 66.7 %, because the op-amps' own offset, about 2.6 mV
       sigma at the input, does not shrink with the tap.
     - Plan: a DAC unit of 1, 1, 2 and 4 at 400, 200, 100 and 50 kOhm from a
       switched DAC reference. Open; with gain select, rows of cover and
       trimmed offset at each gain.
   * - R29
     - Serious. The trim cancels the op-amps' offset only as it appears
       across R_X, so current mode keeps 2 Vos/R_X at the outputs, about
       13 nA sigma at 400 kOhm and 104 nA at 50 kOhm, and no row measures it.
     - Row curr_offset reports the current-mode offset after the DC search
       of bench offset_drift, which finds the same code with CM held as with
       VM, read at 27 C and referred to the input, on 20 samples at each
       corner's process and supplies: sigma 9.9, 9.3 and 12.3 nA at tt,
       ss_cold and ff_hot, about 20 to 25 nA at the outputs (clean-clone CI
       run at commit c1b06c9, 2026-12-26), and the datasheet gives it. The
       trim on the 400 kOhm taps with CM held and the datasheet's advice on
       mode changes come with gain select. Open until then.
   * - R30
     - Budget. Sampled rows at three more gains would add about 540 runs
       and take CI to about 78 minutes.
     - Plan: every gain read in one run of a deck for each sample. Open;
       with gain select. The power-down's own cost is in the closing note of
       its landing.
   * - R33
     - Budget. At 50 kOhm the input noise falls only to 248 nV/rtHz at tt
       and 259 at ss_cold, set by the op-amps' 200 kOhm degeneration.
     - Plan: noise reported at every gain, a stretch row of 150 nV/rtHz at
       50 kOhm. Open; with gain select.
