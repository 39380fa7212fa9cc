Crossings of the ranges
=======================

The signed-off corners are typical (tt, 3.3 V, 27 C), slow and cold (ss,
3.0 V, -40 C, passives wcs) and fast and hot (ff, 3.6 V, 85 C, passives bcs).
The specification's ranges also allow the crossings below, and each block's
shortest bench was run once at each of them, outside CI, by `make crossings`
(crossings/libpima.toml, which adds these corners to the signed-off
configuration). Every run simulates the extracted core with the rest of the
amplifier on its schematic, without mismatch. The runs below were made on
2026-12-25 on the tree of commit 38f0c18, with the redesigned conveyor, one
``signoff sim`` of each bench and corner as `make crossings` runs them, the
five corners side by side.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_typ
     - ss
     - 3.0 V
     - -40 C
     - typical
   * - ss_hot_low
     - ss
     - 3.0 V
     - 85 C
     - typical
   * - ff_hot_low
     - ff
     - 3.0 V
     - 85 C
     - bcs
   * - ss_cold_rbcs
     - ss
     - 3.0 V
     - -40 C
     - bcs
   * - ff_hot_rwcs
     - ff
     - 3.6 V
     - 85 C
     - wcs

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - ss_cold_typ
     - ss_hot_low
     - ff_hot_low
     - ss_cold_rbcs
     - ff_hot_rwcs
   * - Transconductance error, % (vm_dc)
     - within 3
     - -0.047
     - -0.294
     - -0.854
     - -0.207
     - -0.483
   * - Transconductance, uA/V (vm_dc)
     - 4.85 to 5.15 at tt only
     - 4.291
     - 5.701
     - 7.555
     - 5.710
     - 4.554
   * - Current gain (cm_dc)
     - -2 within 2%
     - -2.0015
     - -1.9984
     - -1.9879
     - -2.0015
     - -1.9906
   * - Bandwidth, kHz (vm_ac)
     - at least 50
     - 74.7
     - 68.9
     - 81.2
     - 85.9
     - 63.6
   * - THD at 1.2 V common mode, dB (vm_thd)
     - at most -40
     - -70.7
     - -68.6
     - -62.7
     - -51.7
     - -75.7
   * - THD at 1.35 V common mode, dB (vm_thd)
     - at most -40
     - -77.2
     - -68.9
     - -62.3
     - -71.0
     - -75.6
   * - THD at 1.5 V common mode, dB (vm_thd)
     - at most -40
     - -71.5
     - -68.7
     - -61.9
     - -76.0
     - -75.2
   * - Least loop phase margin, degrees (loop)
     - at least 45
     - 88.0
     - 88.5
     - 87.2
     - 87.0
     - 89.1
   * - Loop phase margin with 50 pF on each input pin, degrees (loop)
     - at least 45
     - 71.3
     - 64.5
     - 53.9
     - 63.1
     - 72.4
   * - Start-up, us (startup)
     - at most 50
     - 21.5 (5 ns steps)
     - 22.0
     - 17.9
     - 18.1
     - 24.1
   * - Trim span, mV (trim_dac)
     - at least 63 at tt only
     - 76.2
     - 58.8
     - 44.0
     - 57.3
     - 74.1
   * - Largest trim step, mV (trim_dac)
     - at most 1.1 at tt only
     - 1.210
     - 0.934
     - 0.699
     - 0.910
     - 1.177
   * - Trim code, no mismatch (trim)
     - reported
     - 31
     - 31
     - 32
     - 31
     - 32
   * - Cycles from EN to DONE (trim)
     - at most 16
     - 14.5
     - 14.5
     - 14.5
     - 14.5
     - 14.5
   * - Offset after trim, mV, no mismatch (trim)
     - within 4
     - 0.608
     - 0.469
     - -0.350
     - 0.456
     - -0.594
   * - CMRR after trim, dB, no mismatch (trim)
     - at least 46
     - 75.0
     - 74.9
     - 86.0
     - 86.3
     - 69.3
   * - Supply current, uA (trim)
     - at most 60 at tt only
     - 36.0
     - 35.9
     - 36.5
     - 36.0
     - 36.8

Every block works at every crossing, and every row that the specification
holds at every corner is met there. Three rows that the specification sets at
typical only are outside their limits at some crossings, as the plan expects:

- The transconductance is 2/R_X and follows the rhigh sheet resistance, from
  4.29 uA/V (ss, -40 C, typical passives) to 7.55 uA/V (ff, 85 C, 3.0 V,
  bcs). Its error against 2/R_X at the same corner stays within 0.86%.
- The trim unit is a fixed share of IREF, so the input-referred span and step
  follow R_X: the span falls to 44.0 mV at ff, 85 C, 3.0 V with bcs passives,
  and the step rises to 1.210 mV at ss, -40 C with typical passives. The
  untrimmed offset, mostly Z current mismatch, follows R_X in the same way,
  so the span still covers it. This has not been shown with mismatch at the
  crossings: the 20-sample runs are made at the signed-off corners only.
- THD at 1.2 V common mode is -51.7 dB at ss, -40 C, 3.0 V with bcs passives,
  the least margin of any THD figure, because the low R_X carries the largest
  X current while the slow, cold op-amp pair has the least headroom. The first
  cut of the redesigned conveyor gave -29.7 dB there on the schematic (design
  review, Z2), and the fix is in the design notes (Headroom at the low end of
  the input range).

Bench startup at ss_cold_typ stopped with "timestep too small" at 6.67 us into
the supply ramp, with the bench's 10 ns largest step. The same deck with a
5 ns step, or with gmin at 1e-15, settles in 21.5 us, and the schematic run
with 10 ns steps in 21.1 us, so the stop is numerical, and the table gives the
5 ns figure.

Power-down
----------

Benches wake_up and power were run at the crossings on 2026-12-26, on the
tree of commit 6ba2503, which adds the power-down, one ``signoff sim`` of both
benches at the five corners. The rows above predate the power-down.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - ss_cold_typ
     - ss_hot_low
     - ff_hot_low
     - ss_cold_rbcs
     - ff_hot_rwcs
   * - Wake-up, us (wake_up)
     - at most 50
     - 44.2
     - 35.6
     - 35.1
     - 40.0
     - 39.4
   * - VDD and VDDD current with EN low, nA (power)
     - at most 1000
     - 0.38
     - 0.63
     - 4.14
     - 0.38
     - 7.87
   * - VDD current with EN low and VDDD off, nA (power)
     - at most 1000
     - 0.55
     - 4.22
     - 16.6
     - 0.55
     - 42.7
   * - Current into IREF with EN low, nA (power)
     - reported
     - 914
     - 921
     - 931
     - 914
     - 931
   * - VDD and VDDD current in TRIM, uA (power)
     - reported
     - 36.1
     - 36.0
     - 36.6
     - 36.1
     - 36.9
   * - VDD and VDDD current in VOLT, uA (power)
     - reported
     - 35.0
     - 34.9
     - 35.5
     - 35.0
     - 35.8

The wake-up is longest where the loop is slowest, at ss and -40 C, and it is
48.3 us at the signed-off ss_cold corner with wcs passives (design notes,
Wake-up with Y floating). The currents with EN low leave out the controller's
own leakage, which the cosimulation does not model.

Not run at the crossings: the noise, comparator offset, offset_cover,
offset_drift, curr_offset and mode benches, start-up since the power-down,
and the project's block test cases in tests/, which run at the three
signed-off corners only.
