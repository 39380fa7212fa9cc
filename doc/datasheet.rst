libpima
=======

Microwatt instrumentation amplifier with programmable input mode, IHP SG13G2
-----------------------------------------------------------------------------

libpima is an instrumentation amplifier for the analog front end of a 3.3 V
microcontroller. In voltage mode a differential input voltage gives a
differential output current of 5 uA/V. In current mode a differential input
current gives an output current of -2 times the input. Two mode pins select
the mode, and a small controller on the 1.2 V supply trims the input offset
with a 6-bit search each time the amplifier is enabled. With the enable pin
low the analog side is switched off.

The amplifier is built from two multiple-output second-generation current
conveyors, after "Programmable input mode instrumentation amplifier using
multiple output current conveyors", sections 2 and 3. In each conveyor an
op-amp forces X_FB to follow Y, and a class-A current amplifier copies the X
current to one positive and two negative Z outputs. The differential input
appears across a 400 kOhm rhigh resistor R_X between the two X nodes, and each
output sums Z_P of one conveyor with Z_M1 of the other, so the output current
is 2 Vd/R_X. The op-amp senses X at its own X_FB node, which keeps the
resistance of the X gates out of the transfer. Each op-amp is compensated by
a 6.5 pF capacitor from X to the source of its output cascode, and its input
pair and load are degenerated in rhigh, so the transconductance does not rise
with frequency and the loop holds its margin with up to 50 pF on a current
input.

Block diagram
-------------

::

            VCM     INP                                   VMID
             |       |      +-----------------------+      |
             +--S2-+-S1-+--Y| conveyor A   Z_P -----+--+--S9--1M--+
                   |  +-S5-X|  op-amp    Z_M1 --+   |  |          |
                   |  +-S6-XFB  class-A  Z_M2 --|-->VMID |        comparator --> level_down --> controller
             R_X --+-S3-----X|                  |   |  +--S7--> OUTP                         (VDDD)
            400k   +-S4---XFB|  trim DAC A      |   |               ^                          |
                                                |   +--S8--> OUTM   |   level_up <-- code, gates, strobe
             conveyor B mirrors A through S1 to S6 to INM; S11 and S12 tie INP and INM to VCM

In voltage mode the inputs drive Y of each conveyor through S1, and R_X sits
between the X nodes through S3 and S4. In current mode Y is held at VCM
through S2, and the input currents enter X through S5 and S6. A 6-bit
binary current DAC at each X node sinks the trim current, with conveyor A
taking the code and conveyor B its complement. During the trim the outputs
go to matched 1 MOhm loads to VMID through S9 and S10, and a preamplified
latched comparator reads their difference.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Analog supply VDD
     - 3.0 to 3.6 V
   * - Logic supply VDDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Input common mode
     - 1.2 to 1.5 V
   * - Reference current into IREF
     - 0.92 uA into the pin at tt, from a 1 uA source with 10 MOhm to VSS
       (the source of every bench; Power-down gives the current that enters)
   * - Clock CLK
     - 100 kHz
   * - Voltage-mode load on each output
     - 100 kOhm with 10 pF to VMID

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - controller and level shifter supply
   * - IREF
     - input
     - 0.92 uA at tt, from 1 uA with 10 MOhm to VSS
     - bias reference; every current is set from the current that enters the
       pin, which its diode keeps taking while EN is low
   * - INP, INM
     - input
     - 1.2 to 1.5 V
     - voltage inputs in voltage mode, current inputs in current mode
   * - VCM
     - input
     - 1.2 to 1.5 V
     - Y reference in current mode and during the trim
   * - VMID
     - input
     - VDD/2
     - return of the trim loads and of the Z_M2 outputs
   * - OUTP, OUTM
     - output
     - VMID +- 0.4 V
     - current outputs, 2 Vd/R_X in voltage mode, -2 I_IN in current mode
   * - CLK
     - input
     - VDDD
     - controller clock
   * - EN
     - input
     - VDDD
     - low switches the analog side off and holds the controller in reset,
       and its rise starts the bias and the trim
   * - VM, CM
     - input
     - VDDD
     - mode select
   * - DONE
     - output
     - VDDD
     - trim complete
   * - TRIM[5:0]
     - output
     - VDDD
     - trim code read-back

Modes
-----

.. list-table::
   :header-rows: 1

   * - State
     - Entered when
     - Bias
     - Y from
     - X, X_FB to
     - Outputs to
   * - PARK
     - VM = CM, or for one cycle between states
     - on
     - VCM
     - R_X
     - 1 MOhm trim loads
   * - TRIM
     - two cycles after EN rises
     - on
     - VCM
     - R_X
     - 1 MOhm trim loads, comparator on
   * - VOLT
     - VM = 1 and CM = 0, after the trim
     - on
     - INP, INM
     - R_X
     - OUTP, OUTM
   * - CURR
     - CM = 1 and VM = 0, after the trim
     - on
     - VCM
     - INP, INM
     - OUTP, OUTM
   * - reset
     - EN low, and until two cycles after EN rises
     - off while EN is low
     - VCM, or open with VM alone
     - R_X
     - open

The gates to Y and to the outputs break before they make. They open on a
rising clock edge and close on the next falling edge, so two paths are never
joined. The X gates and the clamps S11 and S12 make before they break, so the
conveyor loop is never open and a current source on the inputs never floats.
Once current mode has been registered since EN rose, the clamps tie INP and
INM to VCM in PARK and TRIM until voltage mode is selected.

Enable and trim sequence
------------------------

EN must stay low until both supplies are valid. While EN is low, the analog
side is off and the controller is held in reset, and S2 and the clamps are
driven from the mode pins without the clock, so every gate is defined at
power-up before CLK runs. The bias starts as EN rises.
The clamps then close only with CM alone selected; with neither or both pins
set INP and INM are left at high impedance. CLK may stop while EN is low, and
it must run from the rise of EN. The comparator's strobe is a gated copy of
CLK that stays high outside the trim, so no line on the 3.3 V side moves once
DONE has risen.

.. list-table::
   :header-rows: 1

   * - Rising clock edge after EN rises
     - Action
   * - 1 and 2
     - EN is synchronised, and reset ends on edge 2
   * - 3
     - trial code 100000 is set and the comparator is switched on
   * - 4 to 8
     - the 1 MOhm loads and the comparator settle
   * - 9 to 14
     - one bit is decided on each edge, MSB first, from the comparator's strobe on the falling edge before it
   * - 14
     - the comparator is switched off and the selected mode is entered through its break-before-make sequence
   * - 15
     - DONE rises, 14 to 15 cycles after EN depending on where EN rises in the cycle

During the trim one extra trim unit is sunk from X of conveyor B, so the
search ends within half a step either side of zero. One code step is about
1 mV at the input. The trim completes within 16 clock cycles of EN at every
corner.

The mode pins while EN is low must match the source on the inputs. With a
current source attached, CM alone must be selected from before EN falls
until EN rises again, and the clamps then hold the inputs until a mode is
registered in the trim, unless VM is selected first. With neither or both pins set while EN is low, or
with CM selected and released again before it is registered, the clamps are
open, and a current source then
drives its pin into a junction within microseconds; the project lists this
usage limit as an unmet row (pin excursion with CM released half a cycle
before EN falls). With a voltage sensor attached, any setting but CM alone
leaves the inputs at high impedance, so the sensor is never tied to VCM, and
VM alone selects voltage mode once the trim ends.

Power-down
----------

EN low switches the analog side off. The controller passes EN, without the
clock, to its output bias_on, which a level shifter takes to the VDD side.
With bias_on low the bias disconnects the gate line of its nMOS mirrors from
the IREF diode and ties it to VSS, ties the pMOS mirror and cascode lines to
VDD and the nMOS cascode and MN3/MN4 lines to VSS, so the conveyors, the trim
DACs and the comparator carry no current. The gates keep their rules while
the bias is off. Without VDDD every level shifter output is low, so the
analog side is off as well.

.. list-table::
   :header-rows: 1

   * - Supply current, VDD and VDDD
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - EN low, 207.5 us after EN falls in VOLT
     - 0.50 nA
     - 0.38 nA
     - 7.87 nA
     - power
   * - EN low and VDDD switched off
     - 10.4 nA
     - 0.55 nA
     - 42.7 nA
     - power
   * - TRIM
     - 36.49 uA
     - 36.07 uA
     - 36.94 uA
     - power
   * - VOLT, after the trim
     - 35.42 uA
     - 35.05 uA
     - 35.81 uA
     - power
   * - CURR, no input current
     - 35.42 uA
     - 35.04 uA
     - 35.81 uA
     - cm_dc

The figures leave out the current into IREF, which is given below, and the
controller's own leakage from VDDD, which the cosimulation does not model.
The routed controller leaks 73.3 nW with the typical library (1.2 V, 25 C),
about 61 nA, and 182.1 nW with the slow one (1.08 V, 125 C), about 169 nA
(flow/run.py in the run named under the characteristics table). With EN low
the whole IP therefore takes about 62 nA at tt, and less than 180 nA at
ff_hot. With VDDD switched off the controller takes nothing. As VDDD falls,
the supply detector that releases the level shifters draws up to 4.4 uA for
about 60 us at ss_cold while its sense node crosses its inverter's threshold
(one-off run of tests/cases/level_check.sp, design notes).

The IREF diode keeps taking the reference while EN is low: 922 nA enter the
pin at tt, 914 nA at ss_cold and 931 nA at ff_hot from a 1 uA source with
10 MOhm (bench power, in the run named under the characteristics table), and
the pin stays near 0.8 V. The gate line that EN low cuts from the diode
carries no DC current, so the same current is expected to enter while EN is
high; no bench reads it then. To save this current, turn the reference off
with EN. It must be back at its full value when EN rises,
because the bias starts at once and the trim's trial code is set two to
three cycles later.

When EN rises the conveyors settle within 50 us. With VM alone held, S2 stays
open in reset and Y floats, so the bias start lifts Y towards VDD, and the
conveyors settle only once S2 closes 15 to 25 us after EN. From the state of a
long power-down, with S2 closing 25 us after EN, X_FB is within 1 mV of Y
after 42.2 us at tt, 48.3 us at ss_cold and 33.3 us at ff_hot (row wake_up),
and after 35.1 to 44.2 us at the crossings. With CM alone or neither pin S2
holds Y at VCM in reset, and the conveyors settle as after the supply ramp,
in 21.1 to 32.3 us (row startup). The MSB is decided at least 75 us after EN
in both cases.

The conveyors' power-down moves charge through S2 where it holds Y at VCM.
In current mode with CM held VCM takes 0.21 pC when EN falls and 0.24 pC when
it rises. With VM released half a cycle before EN falls, S2 closes on the EN
edge and VCM delivers 0.122 pC, above the project's 0.1 pC for that case,
which is listed as unmet (design notes, Charge on VCM at EN falling).

Offset and temperature
----------------------

The trim runs once, at each rise of EN, and holds its code until the next.
Before the trim the input offset lay within 9.7 mV at tt, 21.1 mV at ss_cold
and 3.8 mV at ff_hot on the 20 samples of each corner, and the trim's span
covers its mean and 4.5 sigma at every corner (row offset_cover). After a trim
at 27 C the offset moves by at most 0.023 mV/K towards -40 C and 0.018 mV/K
towards 85 C, and it stays within 2.17 mV over the whole temperature range
(row offset_drift, 20 samples at each of the three corners' process and
supplies, in the run named under the characteristics table). An earlier run
on 60 other draws at ss_cold gave 1.97 mV (signoff sim of offset_drift,
extracted core, commit 38f0c18, 2026-12-25). The 4 mV limit therefore holds
across -40 to 85 C without a new trim. To hold 1.5 mV, trim again (EN low for
one clock cycle, then high) when the die temperature has moved more than
about 30 K from that of the last trim.

Current-mode sources
--------------------

In current mode the source's capacitance loads X. With 10 MOhm and up to
50 pF on each input pin the conveyor loop keeps at least 54.7 degrees of
phase margin and the current gain at 10 kHz stays within 1.3 % of -2 at every
corner (rows loop_pm_source and cm_gain_source). With 100 pF the margin falls
to 39.4 degrees at ff_hot and the gain at 10 kHz is 2.3 % high at ss_cold
(benches loop and cm_ac at cpin=100p, extracted core, commit 38f0c18,
2026-12-25), so 50 pF is the largest source capacitance for which the
characteristics hold. The current gain into held outputs rises above its DC
value before it falls: by 1.0 to 1.9 dB with 2 pF on each pin, 1.6 to 3.7 dB
with 50 pF and 2.4 to 5.1 dB with 100 pF, over the three corners (one-off
AC sweep of bench cm_ac's deck, extracted core, same commit). It stays within
1 dB of its value at 1 kHz up to the frequencies below (bench cm_ac at cpin
2p and 50p, extracted core, signoff sim on the tree of commit 6ba2503,
2026-12-26, with 100 points a decade, so each figure is the first point
outside 1 dB).

.. list-table::
   :header-rows: 1

   * - Source capacitance on each pin
     - tt
     - ss_cold
     - ff_hot
   * - 2 pF
     - 550 kHz
     - 1000 kHz
     - 331 kHz
   * - 50 pF
     - 39.8 kHz
     - 39.8 kHz
     - 41.7 kHz

Current-mode offset
-------------------

The trim nulls the offset as it appears across R_X, which includes the
op-amps' input offset as 2 Vos/R_X. In current mode R_X is out of the path,
so that part of the op-amps' offset stays at the outputs as a current offset.
After a trim with CM held, referred to the input (the output offset over the
current gain), it has a sigma of 9.9 nA at tt, 9.3 nA at ss_cold and 12.3 nA
at ff_hot, and lies within -22.0 to 15.1 nA, -26.2 to 11.5 nA and -26.7 to
21.9 nA on the 20 samples of each (row curr_offset, trim and reading at 27 C
with each corner's process and supplies, in the run named under the
characteristics table). That is 2 to 2.5 % of a 0.5 uA peak signal for each
sigma. A change between VOLT and CURR by the mode pins keeps the code, and
the trim finds the same code whichever of the two is selected, because the
input pins take no part in it.


Electrical characteristics
--------------------------

The table below is made by doc/plots.py from signoff's figures of one run of
signoff/libpima.toml, named under the table, over the corners tt (3.3 V,
27 C), ss_cold (slow, 3.0 V, -40 C) and ff_hot (fast, 3.6 V, 85 C). Rows
with mismatch give the range of the 20 samples at each corner. An empty cell
marks a row that the specification takes at tt alone. "Extracted core" means
that the bench simulated the capacitance extraction of the drawn core with
every other block on its schematic, "schematic" that the bench holds no core,
and "model" that the figure compares the Verilog-A model with the transistors.

.. include:: datasheet/characteristics.rst

The transconductance is 2/R_X, so it follows the rhigh sheet resistance over
process and temperature, and its limit of 4.85 to 5.15 uA/V holds at tt and
27 C only. The trim unit is a fixed share of the current into IREF, so the
input-referred trim step follows R_X in the same way, and its limit of 1.1 mV
also holds at tt only. Like every bias current, the step and the span scale
with the current that enters IREF, so a full 1 uA into the pin, 8.5 % above
the 0.92 uA of the operating conditions, takes the largest step at tt above
the specification's 1.1 mV. The table below gives both away from the typical
corner. The crossings are five further combinations of process, supply,
temperature and passives within the specification's ranges, listed in
Crossings of the ranges.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Value
     - Run
   * - Transconductance
     - tt, 3.3 V, -40 C
     - 4.298 uA/V
     - signoff sim of bench vm_dc at tt with the temperature at -40, 27 and
       85 C, extracted core, no mismatch, commit 38f0c18, 2026-12-25
   * - Transconductance
     - tt, 3.3 V, 85 C
     - 5.700 uA/V
     - the same run
   * - Temperature coefficient of the transconductance
     - tt, 3.3 V, -40 to 85 C
     - 0.22 %/K of 4.995 uA/V at 27 C (0.21 %/K below 27 C, 0.24 %/K above)
     - the same run
   * - Transconductance over the crossings
     - from ss, 3.0 V, -40 C, typical passives, to ff, 3.0 V, 85 C, bcs
       passives
     - 4.29 to 7.55 uA/V
     - bench vm_dc at the crossings, extracted core, no mismatch, commit
       38f0c18, 2026-12-25
   * - Largest trim step
     - ss, 3.0 V, -40 C, typical passives
     - 1.210 mV
     - bench trim_dac at the crossings, extracted core, no mismatch,
       commit 38f0c18, 2026-12-25
   * - Transconductance
     - ss_cold: ss, 3.0 V, -40 C, wcs passives
     - 3.440 uA/V
     - bench vm_dc in the run named under the characteristics table
   * - Transconductance
     - ff_hot: ff, 3.6 V, 85 C, bcs passives
     - 7.571 uA/V
     - the same run
   * - Trim span and largest trim step
     - tt
     - 66.72 mV, 1.059 mV
     - signoff sim of bench trim_dac at tt, ss_cold and ff_hot, extracted
       core, no mismatch, on the tree of commit 6ba2503, 2026-12-26
   * - Trim span and largest trim step
     - ss_cold
     - 95.12 mV, 1.510 mV
     - the same run
   * - Trim span and largest trim step
     - ff_hot
     - 44.60 mV, 0.708 mV
     - the same run

Over the signed-off corners and the crossings together the transconductance
spans 3.44 uA/V (ss_cold) to 7.57 uA/V (ff_hot), and the largest trim step
0.699 mV (ff, 3.0 V, 85 C, bcs passives) to 1.510 mV (ss_cold).

Typical curves
--------------

The model's curves come from one run of make model-sweeps on the tree of
commit c1b06c9 (2026-12-26).

.. figure:: datasheet/gm_frequency.png

   Voltage-mode transconductance against frequency with the outputs held at
   VMID, from bench vm_gm on the extracted core in the run named under the
   table above. It does not rise above its DC value at any corner (row
   gm_peaking), because the conveyor loop closes below the zero that the
   compensation current makes at X.

.. figure:: datasheet/current_gain_frequency.png

   Current-mode gain against frequency with the outputs held at VMID, from
   the Verilog-A model with sources of 10 MOhm and 2 pF (make model-sweeps).

.. figure:: datasheet/thd_common_mode.png

   THD at 10 kHz and 0.5 V peak differential against the input common mode,
   extracted core, from the run named under the table above.

.. figure:: datasheet/offset_trim.png

   Input offset before and after the start-up trim for 20 mismatch samples at
   each corner, extracted core, from the run named under the table above.

.. figure:: datasheet/trim_dac.png

   Input-referred shift of the trim DAC against code, from the Verilog-A model
   at tt (make model-sweeps).

Layout
------

.. figure:: core_layout.png

   The core: two conveyors mirrored about R_X.

The core, two conveyors and R_X, is drawn by layout/core.py from the kit's
PCells and measures 585.8 by 158.0 um (92,545 um2). It is DRC and LVS clean,
and its capacitance extraction stands in for its schematic in every bench
that includes it. The bias, transmission gates, trim DACs, comparator, level
shifters and controller are not drawn yet.
