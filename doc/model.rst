Behavioural model
=================

model/pima.va is a Verilog-A model of the amplifier in its volt and curr
states, compiled by OpenVAF into an OSDI library that ngspice loads with
``pre_osdi``. It follows the conveyor equations: the Y-to-X gain of each
conveyor, R_X, the X-to-Z current gains of the class-A current amplifiers, the
response of each conveyor loop, the output resistance, and the two trim DACs
that sink their code currents from the X nodes. Every parameter is taken from
simulations of the blocks at the corner where the model is used, and bench
model compares the model's transconductance with the transistors' on the
conditions of bench vm_dc (row model_gm, within 2% at every corner). The
model is continuous in time, so it uses none of cross, timer, transition,
idtmod or absdelay, which OpenVAF compiles but evaluates wrongly.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - inp, inm
     - voltage inputs (Y) in voltage mode, current inputs (X) in current mode
   * - vcm
     - reference of the input voltages, the Y voltage in current mode
   * - vmid
     - return of the output currents and of the output resistance
   * - outp, outm
     - current outputs, outp summing ZP of conveyor A and ZM1 of conveyor B
   * - d5 to d0
     - trim code, each bit high above vth (half of VDDD)

Parameter ``current_mode`` selects the state: 0 is volt, 1 is curr.

Equations
---------

In voltage mode the X voltage difference and the R_X current are

.. math::

   v_X = \alpha_A (V_{inp} - V_{vcm}) - \alpha_B (V_{inm} - V_{vcm}) + v_{X0},
   \qquad i_R = (v_X + c_2 v_X^2 + c_3 v_X^3) / R_X

and the X currents of the two conveyors, with the trim DACs at code n, are
i_XA = i_R + u_A n and i_XB = -i_R + u_B (63 - n). In current mode the input
pins are the X nodes, i_XA = u_A n - i_inp with i_inp = (V_inp - V_vcm)/r_in,
and likewise for conveyor B. Each X current passes through the response of
its conveyor,

.. math::

   H(s) = \frac{1 + b_1 s}{1 + a_1 s + a_2 s^2 + a_3 s^3},

with one set of coefficients for each mode, and reaches the outputs as

.. math::

   i_{outp} = k_{PA} y_A + g_{PA} \Delta v_{XA} + k_{M1B} y_B + g_{M1B} \Delta v_{XB} + I_{OP0}

   i_{outm} = k_{PB} y_B + g_{PB} \Delta v_{XB} + k_{M1A} y_A + g_{M1A} \Delta v_{XA} + I_{OM0}

where y is the filtered X current, Delta v_X the X voltage from its rest at
1.35 V, and the output currents leave the pins. Each output also sees r_o and
c_o to vmid. The transconductance is half the change of i_outp - i_outm per
volt of input difference, as in bench vm_dc, and is close to
(k_PA - k_M1A + k_PB - k_M1B)/(2 R_X), or 2/R_X. The current gain is half the
change of i_outp - i_outm per ampere of input current, close to -2.

Parameters
----------

The parameters come from two decks of the core with its bias, which bench
model runs at every corner on the core's extraction and the bias and trim DACs
on their schematics. model/blocks_dc.sp holds X_FB at the far end of R_X as the
gates do, reads the X current in series and holds each Z output at vmid on a
source of its own. It sweeps Y of each conveyor in turn over the 1.3 to 1.4 V
span of bench vm_dc, moves each Z output 50 mV either way, sweeps a second core
symmetrically over +-0.5 V, and sets both trim DACs, fed from the bias, to
code 0 and code 63 with their outputs at 1.35 V. model/blocks_ac.sp drives the
core differentially in volt and with 0.5 uA sources of 10 MOhm and 2 pF into X
in curr, from 100 Hz to 10 MHz, and reads the output capacitance at 1 MHz. The
fit of H(s) runs to 1 MHz and must stay within 15% of the response, with every
pole in the left half plane. model/extract.py turns the runs into the
parameters. The values below are from the bench model runs listed under
Agreement.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Taken from
     - tt
     - ss_cold
     - ff_hot
   * - R_X (kOhm)
     - X difference over X current, Y of A swept
     - 400.36
     - 582.11
     - 262.48
   * - alpha_A, alpha_B
     - X difference over the Y step of each conveyor
     - 0.99969
     - 0.99968
     - 0.99961
   * - k_PA, k_PB
     - Z_P current over X current, the other conveyor's Y swept
     - 1.0019
     - 1.0013
     - 1.0022
   * - k_M1A, k_M1B
     - Z_M1 current over X current, as k_P
     - -1.0007
     - -1.0006
     - -0.9898
   * - g_PA, g_PB (nS)
     - Z_P current beyond k_P times the X current, per volt at X
     - 28.2
     - 36.1
     - 22.8
   * - g_M1A, g_M1B (nS)
     - the same for Z_M1
     - -14.8
     - -18.8
     - -11.8
   * - I_OP0, I_OM0 (nA)
     - output currents at zero X current
     - 30
     - 11
     - 55
   * - c_3 (1/V^2)
     - cubic fit of the symmetric core sweep, c_2 below 1e-8
     - 0.0015
     - 0.0030
     - -0.0017
   * - r_o (MOhm)
     - Z_P of one conveyor beside Z_M1 of the other, each moved 50 mV
     - 23.69
     - 17.23
     - 30.33
   * - r_in (Ohm)
     - X voltage over the input current in curr
     - 35.4
     - 44.0
     - 36.6
   * - dominant pole, volt (kHz)
     - fit of the volt response
     - 62.6
     - 45.7
     - 85.7
   * - zero, volt (kHz)
     - fit of the volt response, the compensation current at X
     - 106.8
     - 71.6
     - 165.7
   * - dominant pole, curr (kHz)
     - fit of the curr response
     - 66.6
     - 45.2
     - 100.4
   * - zero, curr (kHz)
     - fit of the curr response
     - 63.4
     - 43.8
     - 92.8
   * - trim step (mV)
     - DAC units u_A and u_B, code 0 to 63, through k, alpha, g and R_X
     - 1.0592
     - 1.51
     - 0.7082
   * - trim span (mV)
     - 63 steps
     - 66.73
     - 95.13
     - 44.62
   * - core span error (%)
     - largest departure from a straight line over +-0.5 V, from which c_2 and c_3 are fitted
     - 0.039
     - 0.076
     - 0.042

Every run leaves the model cards (pima_model.spice), the compiled model
(pima.osdi) and the logs of the block decks in its folder under
build/signoff/libpima.sim.model/spec/model/.

Agreement
---------

Bench model (``signoff sim signoff/libpima.toml model --corner CORNER``)
prints the figures below. The transistor figures come from model/amp_dc.sp,
which is the circuit of bench vm_dc: inputs at 1.35 V through 1 kOhm, inp
swept 50 mV either way, code 32, outputs into 100 kOhm and 10 pF to vmid. The
offsets are taken at zero input from the same sweeps. The bandwidth and
current gain of the transistors are from benches vm_ac and cm_dc, the model's
bandwidth from make model-sweeps. All come from the clean-clone CI run at
commit 38f0c18 (2026-12-25), without mismatch, and the sweeps from make
model-sweeps on the same tree.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - transconductance, model (uA/V)
     - 5.0007
     - 3.4454
     - 7.5786
   * - transconductance, transistors (uA/V)
     - 4.9948
     - 3.4395
     - 7.5707
   * - model against transistors, row model_gm (%)
     - 0.117
     - 0.170
     - 0.104
   * - offset at code 32, model (mV)
     - -0.530
     - -0.755
     - -0.354
   * - offset at code 32, transistors (mV)
     - -0.529
     - -0.755
     - -0.354
   * - current gain, model (A/A)
     - -2.0025
     - -2.0018
     - -1.9920
   * - current gain, transistors, bench cm_dc (A/A)
     - -2.0023
     - -2.0015
     - -1.9906
   * - -3 dB bandwidth into 100 kOhm and 10 pF, model (kHz)
     - 74.3
     - 67.4
     - 83.0
   * - the same, transistors, bench vm_ac (kHz)
     - 73.3
     - 66.3
     - 81.7
   * - trim step, model (mV)
     - 1.0592
     - 1.5100
     - 0.70820
   * - bench model run time (s)
     - 69
     - 77
     - 54

The transistors' largest step of bench trim_dac at tt is 1.0591 mV and its
span 66.72 mV (same CI run), against 1.0592 and 66.73 mV in the model, whose
codes are exactly binary. The run times are wall times of bench model in that
CI run, with the other benches sharing the machine.

Sweeps
------

``make model-sweeps`` runs bench model at tt, ss_cold and ff_hot and then
model/sweeps.py on each run's cards, outside CI. The sweeps use model/sweeps.sp
and write small CSV files into build/model/ for the datasheet's plots.

.. list-table::
   :header-rows: 1

   * - File
     - Columns
     - Conditions
   * - linearity_CORNER.csv
     - vd_v, iout_ua, error_pct
     - +-0.5 V differential about 1.35 V in 10 mV steps, code 32, 100 kOhm and 10 pF loads; the error is taken from the slope at zero, in % of the output at 0.5 V
   * - gm_frequency_CORNER.csv
     - frequency_hz, gm_uav, phase_deg
     - 100 Hz to 10 MHz, outputs held at vmid
   * - current_gain_frequency_CORNER.csv
     - frequency_hz, gain_aa, phase_deg
     - 100 Hz to 10 MHz, sources of 10 MOhm and 2 pF, outputs held at vmid; the phase is that of the gain over its sign at DC
   * - trim_codes_CORNER.csv
     - code, offset_mv
     - every code at zero input, input-referred through the loaded transconductance
   * - summary_CORNER.csv
     - figure, value
     - the figures of the table below

The sweeps of the three corners below come from one ``make model-sweeps`` on
the tree of commit 38f0c18 (2026-12-25), whose bench model runs gave the same
parameters as the CI run above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - largest linearity error over +-0.5 V (%)
     - 0.038
     - 0.074
     - 0.042
   * - trim span (mV)
     - 66.73
     - 95.13
     - 44.62
   * - trim step, each code (mV)
     - 1.0592
     - 1.5100
     - 0.70820
   * - peak of the transconductance above its DC value (dB)
     - none
     - none
     - none
   * - peak of the current gain above its DC value (dB)
     - 1.5 at 1 MHz
     - 1.0 at 1 MHz
     - 1.9 at 891 kHz
   * - -3 dB bandwidth into 100 kOhm and 10 pF (kHz)
     - 74.3
     - 67.4
     - 83.0

The transconductance into held outputs does not rise above its DC value at
any corner: the fitted volt response falls through a pole near 46 to 86 kHz
and flattens from a zero near 72 to 166 kHz, where the compensation current
at X reaches the Z copies. The current gain peaks by 1.0 to 1.9 dB near
1 MHz with 2 pF on each pin. The trim span at ff_hot falls
below the 63 mV of row trim_span, which holds at typical only; the trim search
at ff_hot is held by rows offset_trimmed and trim_cycles.

Limits of the model
-------------------

- The model holds no mismatch. Bench model runs once at each corner without a
  mismatch sample, so its offset is the systematic one at code 32.
- The trim DAC codes are exactly binary, one unit u a code, so the model shows
  no differential nonlinearity. The half-step unit that the trim switches in
  during TRIM is not modelled.
- The only nonlinearity is the static second and third order of the core over
  +-0.5 V. The transistors' THD (row thd) includes the gates and the loop at
  10 kHz, which the model leaves out, so distortion is judged on the
  transistors.
- The common-mode response follows from alpha_A and alpha_B alone. The
  model's CMRR is not a figure of the design.
- H(s) is fitted to 1 MHz. The output capacitance is that of the core's Z
  nodes (about 80 fF per output), without the gates and wires of the analog
  top.
- The model holds only the volt and curr states. The gates, the trim loads,
  the comparator and the mode changes are on the transistors only.

Planted fault
-------------

tests/faults/bias_dac_reference_quarter.patch draws xnd, the nMOS that sets the
current of both trim DACs and the comparator in the bias, at w=1u and l=8u, a
quarter of the iref diode's w/l instead of half. Applied to a copy of the tree
of commit 324aaa6 (2026-12-25), bench trim_dac at tt gave a span of 31.35 mV
and a largest step of 0.498 mV, so row trim_span (at least 63 mV) is missed
where the same bench on the tree without the patch gives 66.22 mV, and bench model at tt
printed trim_step_mv = 0.4977 and trim_span_mv = 31.36 against 1.0513 and
66.23, with gm_error_pct = 0.216. The signoff configuration lists it as a
[[fault]] of row trim_span. In ``signoff run signoff/libpima.toml --only
faults -j 2`` at commit 950f119 the patched copy missed row trim_span with the
same 31.35 mV. That check then starts a clean run of every row as its
reference, which was stopped after the faulted runs, so the faults check
itself has not been run to its end.
