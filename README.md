# libpima

libpima is a microwatt instrumentation amplifier for the analog front end of a
3.3 V microcontroller on IHP SG13G2. Its input mode is programmable: a
differential voltage gives 5 uA/V of transconductance into two current
outputs, or a differential current gives a current gain of -2. Two mode pins
reconfigure eighteen transmission gates between the modes, and a small
controller on the 1.2 V supply trims the offset at start-up. EN low switches
the analog side off.

The amplifier is built from two multiple-output second-generation current
conveyors (MOCCII), after "Programmable input mode instrumentation amplifier
using multiple output current conveyors", sections 2 and 3. In each conveyor an
op-amp forces X_FB to follow Y, and a class-A current amplifier copies the X
current to one positive and two negative Z outputs by current conservation. The
differential input appears across a 400 kOhm rhigh R_X, and each output sums
Z_P of one conveyor with Z_M1 of the other, giving 2 Vd/R_X.

```
            VCM     INP                                   VMID
             |       |      +-----------------------+      |
             +--S2-+-S1-+--Y| conveyor A   Z_P -----+--+--S9--1M--+
                   |  +-S5-X|  op-amp    Z_M1 --+   |  |          |
                   |  +-S6-XFB  class-A  Z_M2 --|-->VMID |        comparator --> level_down --> controller
             R_X --+-S3-----X|                  |   |  +--S7--> OUTP                         (VDDD)
            400k   +-S4---XFB|  trim DAC A      |   |               ^                          |
                                                |   +--S8--> OUTM   |   level_up <-- code, gates, strobe
             conveyor B mirrors A through S1 to S6 to INM; S11 and S12 tie INP and INM to VCM
```

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, modes,
trim sequence, electrical characteristics over the corners, main curves and
layout.

## Results

Not signed off. The tables below are signoff's spec/table.md of the two
configurations from one run of `.ci/run` on a clean clone of commit c1b06c9
(2026-12-26, empty HOME, 42.9 minutes), copied as printed. signoff/core.toml
ended SIGNOFF PASS, with DRC, LVS and extraction of the core passed. The run of
signoff/libpima.toml ended SIGNOFF OPEN: every row was met but two, which are
listed in [signoff/pending](signoff/pending). Row modes_curr_cm_en_low_pin is
the usage limit of a current source left on the pins with CM released while
EN is low. Row modes_volt_vm_en_low_vcm, the charge that VCM delivers when VM
falls and EN follows half a cycle later, was met before the power-down and is
now missed, because the conveyors' power-down moves Y's charge through S2 on
that edge (see Power-down). The stretch row noise gates nothing. The faults
check caught all five of its planted faults (155 s), and that of
signoff/core.toml its one.

Every bench that includes the core simulated the core's capacitance
extraction, with the bias, gates, trim DACs, comparator, supply detector and
level shifters on their schematics. The Status column says "on the schematic"
for every row, because a configuration of kind models does not tell an
extracted block from a schematic one. Row model_gm compares the Verilog-A
model with the transistors, and the logic rows come from the controller's own
testbench, reset test and flow (see "Controller verification"). Where names
the corner, or corner and mismatch sample, of the worst figure, and Least and
Greatest span the runs of the row: tt, ss_cold and ff_hot, with 20 mismatch
samples at each for the offset, cycle, CMRR and strobe rows of the trim and
for the rows of benches offset_cover and offset_drift, or tt alone where the
row says so in signoff/libpima.toml. The power-down adds devices to the bias
ahead of the core, and the mismatch draws follow the netlist's order, so a
sample number now draws other values than in earlier runs: sample 1 of bench
offset_drift at tt ends its search on code 30 here and on code 33 at commit
b8ffb4a (signoff sim of both trees, 2026-12-26).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage-mode transconductance, 2/R_X with R_X = 400 kOhm | at least 4.85, at most 5.15 | 4.9948 | uA/V | tt | 4.9948 | 4.9948 | met on the schematic |
| voltage-mode transconductance against 2/R_X, with R_X simulated at the same corner | at least -3, at most 3 | -0.64337 | % | ff_hot | -0.64337 | 0.10761 | met on the schematic |
| VDD and VDDD current plus the reference current, voltage mode after trim, from a transient | at most 60 | 36.422 | uA | tt | 36.422 | 36.422 | met on the schematic |
| voltage-mode input offset after start-up trim, extracted core | at least -4, at most 4 | -0.72675 | mV | ss_cold sample 15 | -0.72675 | 0.61513 | met on the schematic |
| offset_trimmed_stretch | at least -1.5, at most 1.5 | -0.72675 | mV | ss_cold sample 15 | -0.72675 | 0.61513 | met on the schematic (stretch) |
| voltage-mode input offset before trim, reported only | no limit | -1.7972 | mV | tt sample 1 | -21.126 | 11.593 | measured on the schematic (stretch) |
| clock cycles from enable to trim done, transistors with logic | at most 16 | 14.501 | cycles | ss_cold sample 7 | 14.501 | 14.501 | met on the schematic |
| voltage-mode DC CMRR after trim over 1.2 to 1.5 V, worst mismatch sample | at least 46 | 66.335 | dB | tt sample 13 | 66.335 | 79.111 | met on the schematic |
| voltage-mode -3 dB bandwidth into 100 kOhm and 10 pF, extracted core | at least 50 | 66.333 | kHz | ss_cold | 66.333 | 81.732 | met on the schematic |
| THD at 10 kHz and 0.5 V peak differential | at most -40 | -63.108 | dB | ff_hot | -79.919 | -63.108 | met on the schematic |
| current-mode gain, outputs held at mid-supply | at least -2.04, at most -1.96 | -1.9906 | A/A | ff_hot | -2.0023 | -1.9906 | met on the schematic |
| input-referred noise at 10 kHz, estimated from .noise | at most 400 | 473.59 | nV/rtHz | ss_cold | 309.15 | 473.59 | missed on the schematic (stretch) |
| comparator offset, input-referred, one sigma | at most 1 | 0.66393 | mV | tt, sigma of 20 samples | 0.66393 | 0.66393 | met on the schematic |
| input-referred shift from code 0 to code 63, the +-32 mV of 64 one-millivolt codes about mid-rise | at least 63 | 66.722 | mV | tt | 66.722 | 66.722 | met on the schematic |
| largest input-referred step between adjacent codes | at most 1.1 | 1.0591 | mV | tt | 1.0591 | 1.0591 | met on the schematic |
| conveyor loop phase margin, both conveyors, both modes, in the whole amplifier | at least 45 | 87.29 | deg | ff_hot | 87.29 | 89.039 | met on the schematic |
| from the supply ramp to X_FB within 1 mV of Y in both conveyors | at most 50 | 32.346 | us | ss_cold | 21.079 | 32.346 | met on the schematic |
| Verilog-A voltage-mode transconductance against the transistors at the same corner | at least -2, at most 2 | 0.1701 | % | ss_cold | 0.10414 | 0.1701 | met on the schematic |
| self-checking bench of the trim and mode logic around its model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| outputs still unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners, 5% derate | at least 0 | 2998.9 | ns | tt | 2998.9 | 2998.9 | met |
| worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.112 | ns | tt | 0.112 | 0.112 | met |
| router DRC, antenna and unrouted nets after the stock flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| voltage-mode transconductance from a 10 kHz, 0.5 V peak signal after the start-up trim, transistors with logic | at least 4.85, at most 5.15 | 4.8843 | uA/V | tt | 4.8843 | 4.8843 | met on the schematic |
| current-mode gain from a 10 kHz, 0.5 uA peak signal after a power-up with the clock held, transistors with logic | at least -2.04, at most -1.96 | -2.0069 | A/A | tt | -2.0069 | -2.0069 | met on the schematic |
| charge that VCM delivers from TRIM to VOLT at the end of the start-up trim, a 1.5 V, 10 kHz sensor on the pins | at most 0.1 | 0.0038038 | pC | tt | 0.0038038 | 0.0038038 | met on the schematic |
| larger charge that either sensor pin delivers from TRIM to VOLT at the end of the start-up trim | at most 0.1 | 0.022111 | pC | tt | 0.022111 | 0.022111 | met on the schematic |
| charge that VCM delivers from VOLT to PARK by the mode pins, a 1.5 V, 10 kHz sensor on the pins | at most 0.1 | 0.022246 | pC | tt | 0.022246 | 0.022246 | met on the schematic |
| larger charge that either sensor pin delivers from VOLT to PARK by the mode pins | at most 0.1 | 0.0059122 | pC | tt | 0.0059122 | 0.0059122 | met on the schematic |
| charge that VCM delivers from PARK back to VOLT by the mode pins, a 1.5 V, 10 kHz sensor on the pins | at most 0.1 | 0.0038109 | pC | tt | 0.0038109 | 0.0038109 | met on the schematic |
| larger charge that either sensor pin delivers from PARK back to VOLT by the mode pins | at most 0.1 | 0.019961 | pC | tt | 0.019961 | 0.019961 | met on the schematic |
| charge that VCM delivers when EN falls in VOLT, a 1.5 V, 10 kHz sensor on the pins | at most 0.1 | 6.4781e-07 | pC | tt | 6.4781e-07 | 6.4781e-07 | met on the schematic |
| larger charge that either sensor pin delivers when EN falls in VOLT | at most 0.1 | 0.0045617 | pC | tt | 0.0045617 | 0.0045617 | met on the schematic |
| charge that VCM delivers when VM falls in VOLT and EN falls half a clock cycle later, before the synchroniser takes VM, so that S1 opens and S2 closes on one event | at most 0.1 | 0.12161 | pC | tt | 0.12161 | 0.12161 | missed on the schematic |
| larger charge that either sensor pin delivers when VM falls in VOLT and EN falls half a clock cycle later | at most 0.1 | 0.0036029 | pC | tt | 0.0036029 | 0.0036029 | met on the schematic |
| time from S1's level shifter output falling through 0.5 V to S2's gate line rising through it, when VM falls in VOLT and EN falls half a clock cycle later | at least 0 | 3.2 | ns | tt | 3.2 | 3.2 | met on the schematic |
| charge that VCM delivers when EN rises again after EN low in VOLT, until the parked set closes, a 1.5 V, 10 kHz sensor on the pins | at most 0.1 | 0.02093 | pC | tt | 0.02093 | 0.02093 | met on the schematic |
| larger charge that either sensor pin delivers when EN rises again after EN low in VOLT, until the parked set closes | at most 0.1 | 0.0079297 | pC | tt | 0.0079297 | 0.0079297 | met on the schematic |
| time from the opening Y gate's level shifter output falling through 0.5 V to the closing one's rising through it, from TRIM to VOLT, S2 opening and S1 closing | at least 2500 | 5000.7 | ns | tt | 5000.7 | 5000.7 | met on the schematic |
| time from the opening Y gate's level shifter output falling through 0.5 V to the closing one's rising through it, from VOLT to PARK by the mode pins, S1 opening and S2 closing | at least 2500 | 4999.3 | ns | tt | 4999.3 | 4999.3 | met on the schematic |
| time from the opening Y gate's level shifter output falling through 0.5 V to the closing one's rising through it, from PARK back to VOLT, S2 opening and S1 closing | at least 2500 | 4995.2 | ns | tt | 4995.2 | 4995.2 | met on the schematic |
| time from the opening Y gate's level shifter output falling through 0.5 V to the closing one's rising through it, from EN falling in VOLT, S1 opening, to S2 closing after EN rises again | at least 2500 | 37499 | ns | tt | 37499 | 37499 | met on the schematic |
| charge that VCM delivers from TRIM to CURR at the end of the start-up trim, a 0.5 uA, 10 kHz current source on the pins | at most 2 | 0.25744 | pC | tt | 0.25744 | 0.25744 | met on the schematic |
| charge that VCM delivers from CURR to PARK by the mode pins (CM falls, VM stays low), a 0.5 uA, 10 kHz current source on the pins | at most 2 | 0.59847 | pC | tt | 0.59847 | 0.59847 | met on the schematic |
| charge that VCM delivers from PARK back to CURR by the mode pins, a 0.5 uA, 10 kHz current source on the pins | at most 2 | 0.25645 | pC | tt | 0.25645 | 0.25645 | met on the schematic |
| charge that VCM delivers when EN falls in CURR with CM held, a 0.5 uA, 10 kHz current source on the pins | at most 2 | 0.20693 | pC | tt | 0.20693 | 0.20693 | met on the schematic |
| charge that VCM delivers when EN rises again with CM held, through reset and the first steps of the trim, a 0.5 uA, 10 kHz current source on the pins | at most 2 | 0.24025 | pC | tt | 0.24025 | 0.24025 | met on the schematic |
| charge that VCM delivers from TRIM to CURR at the end of the retrim, a 0.5 uA, 10 kHz current source on the pins | at most 2 | 5.6757e-06 | pC | tt | 5.6757e-06 | 5.6757e-06 | met on the schematic |
| largest input pin excursion from VCM from the end of the supply ramp, with CM selected and the clock held for five cycles, through the trim into CURR | at most 50 | 8.666 | mV | tt | 8.666 | 8.666 | met on the schematic |
| largest input pin excursion from VCM from CURR to PARK by the mode pins | at most 50 | 4.1534 | mV | tt | 4.1534 | 4.1534 | met on the schematic |
| largest input pin excursion from VCM from PARK back to CURR by the mode pins | at most 50 | 9.7978 | mV | tt | 9.7978 | 9.7978 | met on the schematic |
| largest input pin excursion from VCM from EN falling in CURR through the retrim back into CURR | at most 50 | 1.1923 | mV | tt | 1.1923 | 1.1923 | met on the schematic |
| charge that VCM delivers when CM falls in CURR and EN falls half a clock cycle later, before the synchroniser takes CM, a 0.5 uA, 10 kHz current source on the pins | at most 2 | 0.20768 | pC | tt | 0.20768 | 0.20768 | met on the schematic |
| largest input pin excursion from VCM from CM falling in CURR, through EN falling half a cycle later, and 20 us of EN low with neither mode pin set | at most 50 | 2454.1 | mV | tt | 2454.1 | 2454.1 | missed on the schematic |
| clock cycles from the second enable to trim done, in current mode | at most 16 | 14.251 | cycles | tt | 14.251 | 14.251 | met on the schematic |
| mean minus and plus three sigma over the samples of the untrimmed offset, trim state at code 32 with the half-step unit, as a share of half the trim's span on the same draw, both read across the trim loads | at least -66.7, at most 66.7 | -43.029 | % | ss_cold, 3sigma of 20 samples | -43.029 | 30.414 | met on the schematic |
| mean of the two trim loads against VMID at code 32 with the half-step unit, every sample | at least -500, at most 500 | 280.18 | mV | ss_cold sample 19 | -133.33 | 280.18 | met on the schematic |
| voltage-mode input offset at -40 and at 85 C with the code that the controller's search finds at 27 C, read at each corner's process and supplies | at least -4, at most 4 | -2.1668 | mV | ss_cold sample 17 | -2.1668 | 1.7788 | met on the schematic |
| comparator strobe edges on the 3.3 V side, at the level shifter's output, from DONE to the end of the trim run | at most 0 | 0 | edges | tt sample 1 | 0 | 0 | met on the schematic |
| THD at 10 kHz and 0.5 V peak differential about 1.2 V common mode | at most -40 | -63.266 | dB | ff_hot vic=1.2 | -72.622 | -63.266 | met on the schematic |
| THD at 10 kHz and 0.5 V peak differential about 1.5 V common mode | at most -40 | -62.923 | dB | ff_hot vic=1.5 | -73.845 | -62.923 | met on the schematic |
| rise of the voltage-mode transconductance into outputs held at mid-supply above its value at 100 Hz, 100 Hz to 100 MHz | at most 1 | 0 | dB | tt | 0 | 0 | met on the schematic |
| current-mode conveyor loop phase margin, both conveyors, 10 MOhm and 50 pF on each input pin | at least 45 | 54.693 | deg | ff_hot cpin=50p | 54.693 | 76.457 | met on the schematic |
| current-mode gain at 10 kHz from sources of 10 MOhm and 50 pF on each pin, outputs held at mid-supply | at least -2.04, at most -1.96 | -2.0248 | A/A | ss_cold | -2.0248 | -2.0069 | met on the schematic |
| VDD and VDDD current with EN low, from 207.5 us after EN falls in VOLT with the clock running, the reference applied and its own current apart | at most 1000 | 7.8741 | nA | ff_hot | 0.37646 | 7.8741 | met on the schematic |
| VDD and VDDD current with EN low at typical, as row shutdown_current | at most 100 | 0.5043 | nA | tt | 0.5043 | 0.5043 | met on the schematic |
| VDD current with EN low and VDDD switched off, as a microcontroller that powers its core down while VDD stays, the reference applied | at most 1000 | 42.681 | nA | ff_hot | 0.54991 | 42.681 | met on the schematic |
| from EN rising after a long power-down, the operating point with EN low, to X_FB within 1 mV of Y in both conveyors, with the gates of VM held, S2 and the trim loads closing 25 us after EN | at most 50 | 48.279 | us | ss_cold | 33.343 | 48.279 | met on the schematic |
| current-mode input offset after a trim with CM held, the output offset over the current gain, pins open through their 10 MOhm, outputs held at mid-supply, trim and reading at 27 C with each corner's process and supplies, reported only | no limit | -3.445 | nA | tt sample 1 | -26.705 | 21.92 | measured on the schematic (stretch) |

The core alone (signoff/core.toml, DRC, LVS and extraction passed, core area
92,545 um2):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest X_FB to Y error of either conveyor, X loaded by R_X, Y at 1.35 V and 0.3 V either way differential; 1 mV is one trim step at the input and 0.17% of transconductance over that span | at most 1000 | 379.97 | uV | ss_cold | 229.12 | 379.97 | met |

The crossings of the specification's ranges are in
[doc/crossings.rst](doc/crossings.rst). The transconductance is 2/R_X and
follows the rhigh sheet resistance, so the 4.85 to 5.15 uA/V above hold at tt
and 27 C only. It is 3.440 uA/V at ss_cold and 7.571 uA/V at ff_hot (bench
vm_dc in the CI run above), and it spans 4.29 to 7.55 uA/V over the
crossings, from ss, -40 C with typical passives to ff, 85 C, 3.0 V with bcs
passives (bench vm_dc at the crossings, extracted core, commit 38f0c18,
2026-12-25). At tt it is
4.298 uA/V at -40 C and 5.700 uA/V at 85 C, about 0.22 %/K of its value at
27 C (`signoff sim signoff/libpima.toml vm_dc --corner tt --at
temp=-40,27,85`, extracted core, commit 38f0c18, 2026-12-25).

## Use

| Command | What it does |
|---|---|
| `make sim` | runs the three mode benches at typical: start-up trim from power-up, a 10 kHz signal in voltage mode, current mode with a retrim, the mode changes and back, and prints their figures |
| `make layout` | writes the core's layout, build/layout/core.gds, from layout/core.py (KLayout and the kit's PCells) |
| `make layout-png` | redraws doc/core_layout.png from that layout with layout/plot.py |
| `make rules` | measures LU.b and the wide-metal spacing rules on the core's layout with layout/rules.py |
| `make crossings` | runs the shortest benches once at the crossings of the specification's ranges (crossings/libpima.toml), outside CI; the results are in doc/crossings.rst |
| `make model-sweeps` | runs bench model at tt, ss_cold and ff_hot and sweeps the Verilog-A model with each run's parameters (linearity, frequency response in both modes, all 64 trim codes) into CSV files under build/model/, outside CI; the results are in doc/model.rst |
| `make datasheet` | installs matplotlib and redraws the datasheet's curves and characteristics table in doc/datasheet/ with doc/plots.py, from a whole run of signoff/libpima.toml in build/ (or DATASHEET_VALUES) and the CSV files of `make model-sweeps` |
| `make test` | builds the controller for cosimulation and the core's layout, runs the project's own tests on every core (pytest with pytest-xdist) and `make rules`, prints signoff/pending, and runs `signoff run` whole on signoff/core.toml and signoff/libpima.toml |

The project needs `signoff`, the sign-off tool on the design machines, with
ngspice 45, OpenVAF, Icarus Verilog 13, KLayout with its Python module, Python 3
with pytest, pytest-xdist and numpy, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a
run whose last line is SIGNOFF PASS is signed off. `.ci/run` installs what else
it uses and calls `make test`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | controller and level shifter supply |
| IREF | input | 0.92 uA at tt, from 1 uA with 10 MOhm to VSS | bias reference; every current is set from the current that enters the pin, and its diode keeps taking the reference while EN is low |
| INP, INM | input | 1.2 to 1.5 V | voltage inputs in voltage mode, current inputs in current mode |
| VCM | input | 1.2 to 1.5 V | Y reference in current mode and during trim |
| VMID | input | VDD/2 | return of the trim loads and of the Z_M2 outputs |
| OUTP, OUTM | output | VMID +- 0.4 V | current outputs, OUTP = 2 Vd/R_X in voltage mode and -2 I_IN in current mode |
| CLK | input | VDDD | 100 kHz controller clock |
| EN | input | VDDD | low switches the analog side off and holds the controller in reset, and its rise starts the bias and the trim; it must stay low until both supplies are valid |
| VM, CM | input | VDDD | mode select: VM alone is voltage mode, CM alone current mode, both or neither parks the amplifier |
| DONE | output | VDDD | trim complete, 14 or 15 clock cycles after EN rises |
| TRIM[5:0] | output | VDDD | trim code read-back |

## Modes and trim

| State | Entered when | Bias | Y from | X, X_FB to | Outputs to |
|---|---|---|---|---|---|
| PARK | VM = CM, or one cycle between states | on | VCM | R_X | 1 MOhm trim loads |
| TRIM | two cycles after EN rises | on | VCM | R_X | 1 MOhm trim loads, comparator on |
| VOLT | VM = 1, CM = 0 after trim | on | INP, INM | R_X | OUTP, OUTM |
| CURR | CM = 1, VM = 0 after trim | on | VCM | INP, INM | OUTP, OUTM |
| reset | EN low, until two clock cycles after EN rises | off while EN is low, on from EN rising | VCM, open while VM alone is selected | R_X | open |

S11 and S12 tie INP and INM to VCM in PARK and TRIM once current mode has
been registered since EN rose, until voltage mode is selected, so leaving CURR
by the mode pins keeps the clamps on. The gates to Y and to the outputs break
before they make: they open on a rising clock edge and close on the next
falling edge. The X gates and the clamps make before they break, so the
conveyor loop is never open and a current-source input never floats.

EN falling opens S1, S5, S6 and S7 to S10 at once and closes S3 and S4 at
once. While EN is low, and for two cycles after reset ends, S2 is closed
unless VM alone is selected. While EN is low the mode pins alone decide the
clamps: S11 and S12 close only with CM alone selected, and with neither or
both pins set INP and INM are left at high impedance. From EN rising until a
mode is registered, the clamps close with CM alone selected, or with CM
alone held when EN rose and VM not set since, and open once S1 is due to
close. These gates are driven from the mode pins and EN without
the clock, so every controller output is known at power-up before CLK runs.
S2 closes only once an interlock beside the level shifters reads S1's gate
line low, at 0.53 to 0.77 V over the corners, where S1 already passes under
1 nA, so S1 and S2 never conduct together. With VM alone selected in reset, Y
floats, because S1 and S2 are both open.

The mode pins while EN is low must match the source on the pins. With a
current source attached, CM alone must be selected from before EN falls until
EN rises again; a latch keeps that choice from EN rising, so the clamps hold
the pins until a mode is registered in the trim. With neither or both pins
set while EN is low, or with CM selected and released again before it is
registered, the clamps are open and the source drives the pin into a
junction (row modes_curr_cm_en_low_pin, listed in
[signoff/pending](signoff/pending) as this usage limit). With a voltage
sensor attached, any setting but CM alone leaves the pins at high impedance,
so the sensor is never tied to VCM, and VM alone selects voltage mode once the
trim ends.

CLK need not run after EN falls, and it may stop. It must run from EN rising:
S9 and S10, and S2 where VM alone is selected, close on the falling edge that
follows the second rising edge after EN rises, 1.5 to 2.5 cycles after it
depending on where EN rises in the cycle.

After EN rises the controller synchronises it for two cycles, holds the trial
code 100000 for five cycles while the 1 MOhm loads and the comparator settle,
and then decides one bit a cycle, MSB first. The comparator evaluates on the
falling edge of its strobe, and the decision is registered on the next rising
edge. The controller gates the strobe (CLK or not cmp_en), so outside TRIM it
stays high, the comparator's latch stays in reset and no 3.3 V line moves. During
TRIM one extra trim unit is sunk from X of conveyor B, so the search ends within
half a step either side of zero. The unit is removed when the search ends, and
DONE rises at cycle 14. Conveyor A takes the code and conveyor B its
complement. One code step is 1.06 mV at the input at tt. The trim unit, like
every bias current, is a fixed share of the current that enters IREF, 0.92 uA
at tt in the benches (Pins; bench power in the CI run above, with EN low), so
the step and the span scale with it, and a full 1 uA into the pin takes the
largest step at tt above the specification's 1.1 mV. The input-referred step
also follows R_X over process and temperature: 1.510 mV at ss_cold and
0.708 mV at ff_hot (signoff sim of bench trim_dac, extracted core, on the tree
of commit 6ba2503, 2026-12-26), and 0.699 to 1.210 mV at the crossings
(commit 38f0c18).

The trim runs at each rise of EN. After a trim at 27 C the offset stays within
2.17 mV from -40 to 85 C (row offset_drift), so the 4 mV limit holds without
a new trim. To hold 1.5 mV, trim again when the temperature has moved by more
than about 30 K. In current mode the characteristics hold with up to 50 pF of
source capacitance on each input pin (rows loop_pm_source and
cm_gain_source). The datasheet gives both in full.

## Power-down

EN low switches the analog side off. The controller passes EN, without the
clock, to its output bias_on, shifted up to VDD like every gate line, and with
it low the bias cuts the gate line of its nMOS mirrors from the IREF diode and
ties it to VSS, ties the pMOS mirror and cascode lines to VDD and the nMOS
cascode and MN3/MN4 lines to VSS. The conveyors, trim DACs and comparator then
carry no current, and the gates keep their rules. Without VDDD every level
shifter output is low, so the analog side is off too. The IREF diode keeps
taking the reference, 0.91 to 0.93 uA from the bench's 1 uA source with
10 MOhm, so the user turns the reference off with EN to save it and has it
back when EN rises.

In the CI run above VDD and VDDD take 0.50 nA at tt and 7.87 nA at ff_hot
with EN low (row shutdown_current), and 10.4 and 42.7 nA with VDDD switched
off as well (row shutdown_current_vddd_off). The controller's own leakage is not simulated; the
routed netlist leaks 73.3 nW with the typical library, about 61 nA from VDDD.
When EN rises the bias starts at once, and X_FB is within 1 mV of Y in both
conveyors 42.2 us later at tt and 48.3 us at ss_cold (row wake_up), with VM
held, so that Y floats until S2 closes 25 us after EN. The trim bench starts
from power-down, supplies up with EN low and then EN. The datasheet gives the
supply current in every state and the current-mode offset after a trim.

## Controller verification

The controller has a testbench of its own,
[bench/logic/pima_ctrl_tb.sv](bench/logic/pima_ctrl_tb.sv), which runs
rtl/pima_ctrl.sv in Icarus around a behavioural model of the analog side. The
comparator decides on each falling edge of the strobe while cmp_en is high. Its
offset is given in code steps, so the search must end on the nearest code, and
the half-step unit moves its threshold by half a step while half_en is high.
Each input pin carries a voltage sensor, a current source or nothing. A
current-source pin floats unless the clamps (sw_clamp) or S5 and S6 (sw_x_in)
hold it, and a voltage sensor must meet neither. Where a case changes the kind
of source, the new one is connected five clock cycles after the mode pins
change, with nothing on the pins in between.

The bench runs 97 cases:

- the trim for each of the 64 codes, with the offset 0.3 step to either side
  of the code and EN rising at eight places in the clock cycle
- reset and EN rising with the clock held, for each setting of the mode pins
- every change of the mode table by the pins, VM = CM, and a one-cycle and a
  half-cycle PARK in each mode
- EN falling in VOLT, in CURR, in PARK and at seven points of the trim in each
  mode, EN low for half a cycle and for one cycle, and the clock stopped in
  reset
- the mode pins changing during the trim, and CM rising in each of the first
  ten half cycles after EN rises
- the clamp cases of findings R11, R12, S3, S5, T1, T4, U4, W2, W3, Y1 and Y2
  of the design review: CM released within six half cycles of EN after CM
  alone was held through reset, and VM alone or both pins selected with a
  voltage sensor before the first edge after EN

Its checks run on every change of the outputs, judged 1 ps after the change:

| Check | Rule |
|---|---|
| trim | DONE within 16 rising clock edges of EN, on the nearest code; MSB decided on a strobe at least 75 us after EN; cmp_en and half_en low at DONE; code held after DONE |
| strobe | code and half-step unit unchanged for 2.4 us before each strobe; the strobe falls only with the clock in TRIM, rises only with the clock or EN falling, and is high whenever cmp_en is low |
| S1 and S2 | never closed together; either closes at least 2.5 us after the other opened, except S2 in reset, where the interlock beside the level shifters orders them |
| S7, S8 against S9, S10 | never closed together; either closes at least 2.5 us after the other opened |
| clamps against S1 | never closed together; S1 closes at least 2.5 us after the clamps open, and on a voltage sensor the clamps close at least 2.5 us after S1 opens |
| X gates | sw_rx or sw_x_in is always closed after the first EN edge; while EN is high either opens only 2.5 us after the other closed, as do sw_x_in and the clamps on a current source |
| pins | a current-source pin never floats; a voltage sensor is never clamped or joined to X |
| states | gates, cmp_en and half_en of each state after each change, and the reset state decoded from the mode pins while EN is low (clamps closed only with CM alone) |
| bias | bias_on equals EN on every change of EN or of any output, with the clock running or held |
| outputs | no output unknown after the first EN edge |

Each failure is printed with its time and case. A miss of a stated trade-off
is counted apart, as known_misses, and is listed in
[signoff/pending](signoff/pending). The trade-off now stated is the usage
limit of finding R23: the cases that leave a current source on the pins while
CM is not selected in reset, or release CM before it is registered (EN
falling in PARK after CURR, CM falling and rising in reset with the clock
stopped, CM rising after EN with neither pin before, and CM selected and
released within two cycles in PARK after a trim with neither pin), where the
source floats until CM is registered.

The reset test, [bench/logic/pima_ctrl_reset_tb.sv](bench/logic/pima_ctrl_reset_tb.sv),
powers up 24 copies of the controller: EN unknown or high before it falls,
each setting of the mode pins, and the clock running, held low or held high
from power-up. It counts every output bit that is unknown at any time from
1 ns after EN falls, through EN rising with the clock still held, to 250 us
after a held clock starts.

`signoff sim signoff/libpima.toml logic` runs both through
[bench/logic/run.py](bench/logic/run.py), which compiles them with the
controller by `iverilog -g2012`. A run of bench/logic/run.py at commit
c1b06c9 (2026-12-26) took a few seconds, with 33,901 checks over the 97
cases:

| Figure | Value | Limit |
|---|---|---|
| logic.failures | 0 | at most 0 |
| logic.unknown_outputs | 0 | at most 0 |
| logic.known_misses | 22, all of R23 (16 in CM rising after EN, 3 in CM selected and released in PARK, 2 in EN falling in PARK after CURR, 1 in the clock stopped in reset) | reported |

With the planted fault tests/faults/sar_keeps_trial_bit.patch applied to a
copy of commit 71de257, bench/logic/run.py printed failures = 202, with
tests/faults/strobe_ungated.patch applied to a copy of commit 902de28,
failures = 4730, and with tests/faults/bias_on_synchronised.patch, which takes
the bias enable from the synchronised reset, applied to a copy of commit
c1b06c9, failures = 255.

[flow/run.py](flow/run.py) takes the controller through the kit's stock
OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2, sg13g2_stdcell) with
[flow/config.mk](flow/config.mk) and [flow/constraint.sdc](flow/constraint.sdc),
from synthesis to the final report. It works in build/flow, or in the
bench's own folder under signoff, and stops before the flow's LVS, which fails
as installed. The slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners are
timed and repaired in one run, with a 100 kHz clock, 2 us of input and output
delay and a 5% derate (early 0.95, late 1.05). flow/report.tcl then reads the
routed block with its extracted parasitics for the worst slack at each corner,
the leakage of the routed cells with the typical and the slow library, and
the antenna and unrouted nets, and the router's DRC count is taken from its
last iteration. bias_on is a combinational path from the EN pin and takes the
same 2 us of output delay as the other outputs. flow/run.py in the CI run
above (commit c1b06c9, 2026-12-26) gave:

| Result | Value |
|---|---|
| worst setup slack | 2998.87 ns (slow) |
| worst hold slack | 0.112 ns (fast), 0.268 ns at slow |
| router DRC, antenna and unrouted nets | 0, 0, 0 |
| cells, without fill | 188 (42 flip-flops, 1 latch) |
| cell area | 3358.5 um2 |
| core area | 9812 um2, 34% used |
| leakage | 73.3 nW typical (1.2 V, 25 C), 182.1 nW slow (1.08 V, 125 C) |

The hold slack is the flow's hold margin of 0.1 ns and what repair left above
it. The gate-level netlist is not simulated, so finding S7 of the design review
stays open. The strobe is a gated copy of the clock and takes no output delay.
Its gate opens through a copy of cmp_en taken on the falling edge and closes
with cmp_en on the rising edge, so each change moves the strobe the way the
clock edge beside it does, and no timing check is needed to keep it free of
runt pulses.

## Blocks

| Block | File |
|---|---|
| bias | [ip/bias.spice](ip/bias.spice) |
| conveyor op-amp | [ip/opamp.spice](ip/opamp.spice) |
| class-A current amplifier | [ip/current_amp.spice](ip/current_amp.spice) |
| conveyor | [ip/conveyor.spice](ip/conveyor.spice) |
| core: two conveyors and R_X | [ip/core.spice](ip/core.spice) |
| transmission gate | [ip/tgate.spice](ip/tgate.spice) |
| trim DAC | [ip/trim_dac.spice](ip/trim_dac.spice) |
| comparator | [ip/comparator.spice](ip/comparator.spice) |
| level shifters | [ip/level_up.spice](ip/level_up.spice), [ip/level_down.spice](ip/level_down.spice) |
| supply detector, which releases the up level shifters without VDDD | [ip/supply_detect.spice](ip/supply_detect.spice) |
| analog top | [ip/pima_analog.spice](ip/pima_analog.spice) |
| controller | [rtl/pima_ctrl.sv](rtl/pima_ctrl.sv), cosimulated through [rtl/pima_ctrl_cosim.sv](rtl/pima_ctrl_cosim.sv) and [bench/controller.inc](bench/controller.inc) |
| behavioural model | [model/pima.va](model/pima.va) (Verilog-A, OpenVAF), its parameters from the block decks in [model/](model/) through bench model, described in [doc/model.rst](doc/model.rst) |

## Core layout

![core layout](doc/core_layout.png)

The core is drawn by [layout/core.py](layout/core.py), which places the kit's
PCells and types out every wire as straight Metal2 stubs, Metal3 tracks and
Metal4 spines. Conveyor A is on the left and conveyor B is its mirror image
about a vertical axis through R_X, and the whole core measures 585.8 by 158.0
um (92,545 um2). From the bottom, each conveyor holds MN1 to MN4 with the
current amplifier's tail cascode at the ends of their row, the tail's four
series devices, the op-amp load with its cascodes, and the I_B sources. The
MN1 to MN4 row is the widest and sets the core's width. Above these rows,
the cascodes with the op-amp tail and the op-amp input pair, in its own
well on the tail node, stand beside the 66 um Miller capacitor and the op-amp's
eight degeneration strips. The shared bias lines, VDD and VSS run along the
bottom edge, and each conveyor's own nets come down a column of spines on its
outer side.

| Group | Fingers | Arrangement |
|---|---|---|
| op-amp input pair | 4 of 10/2 um each | ABBA ABBA, one dummy at each end, well on the tail |
| op-amp load | 2 of 4/16 um and 2 of 4/1 um each | ABBA for the lower pair and the cascodes, dummies at the ends |
| op-amp degeneration | two rhigh of 1 by 67.6 um for each side of the pair and of the load | ABBA for the pair's sides and for the load's, the two strips of a side joined at their lower ends, one dummy at each end of the array |
| MN1 to MN4 | 4 of 5/14 um for MN1 and MN2, 2 of 8/8 um for MN3 and MN4 | mirrored about the row centre, dummies of 5/14 um at the ends |
| I_B sources | 2.5/10 um units, 8 for the X branch (two series halves of four), 2 for each output | mirrored about the row centre, dummies at the ends |
| current amplifier tail | 8 of 13/4 um for each of the four series devices, their internal nodes on their own tracks | ABCD DCBA four times (xtail1 to xtail4), one centroid for the four, a substrate tie after every four fingers |
| tail cascode | 6 of 8/2 um | three at each end of the MN1 to MN4 row |
| R_X | four rhigh of 1 by 67.6 um | one dummy at each end, tied to VSS |

Substrate ties sit between the nMOS fingers and well ties between the pMOS
fingers, each as tall as its row, so every diffusion is within 20 um of a tie
in its own row. [signoff/core.toml](signoff/core.toml) signs the core off
alone: DRC in the kit's KLayout deck, LVS against ip/core.spice, capacitance
extraction and row follow on the extracted core at tt, ss_cold and ff_hot. Its
whole run in the CI run above ended SIGNOFF PASS, with X_FB within 263 to 386
uV of Y. The present layout (`signoff run -j 2 signoff/core.toml`, commit
a9437e2, 2026-12-25) ended SIGNOFF PASS as well, with X_FB within 229 to 380 uV
of Y over the three corners. The same extraction replaces the core's schematic
in every bench of signoff/libpima.toml.

The benches are plain ngspice decks in [bench/](bench/), one for each figure
group of the specification. The lines that measure a bench's figures are kept
in [bench/measure/](bench/measure/) and included in place in its control
section, so that the tests in tests/test_measure*.py run the same lines on
decks of ideal sources with known answers (tests/cases/measure_*.sp).
[doc/design_review.rst](doc/design_review.rst)
holds the review of the plan and [doc/design_notes.rst](doc/design_notes.rst)
the failures met while building.
