Crossings of the ranges
=======================

The signed-off corners are typical (tt, 3.3 V, 27 C), slow and cold (ss,
3.0 V, -40 C, passives wcs) and fast and hot (ff, 3.6 V, 85 C, passives bcs).
The specification's ranges also allow the crossings below, and each block's
shortest bench was run once at each of them, outside CI, by `make crossings`
(crossings/libpima.toml, which adds these corners to the signed-off
configuration). Every run simulates the extracted core with the rest of the
amplifier on its schematic, without mismatch. The runs were made on
2026-12-24 by one `make crossings`: the analog benches on the tree of commit
cb4aa3d (the drawn core and the op-amp with its low-voltage cascode load), and
the trim runs, which came last, on the tree of commit a45891a, with the
reworked controller.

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
     - 0.265
     - -0.256
     - -0.638
     - -0.161
     - 0.233
   * - Transconductance, uA/V (vm_dc)
     - 4.85 to 5.15 at tt only
     - 4.305
     - 5.703
     - 7.571
     - 5.712
     - 4.586
   * - Current gain (cm_dc)
     - -2 within 2%
     - -2.0042
     - -2.0018
     - -1.9977
     - -2.0042
     - -2.0039
   * - Bandwidth, kHz (vm_ac)
     - at least 50
     - 636.8
     - 335.9
     - 238.7
     - 462.8
     - 460.4
   * - THD at 1.2 V common mode, dB (vm_thd)
     - at most -40
     - -56.7
     - -64.0
     - -64.1
     - -46.1
     - -61.4
   * - THD at 1.35 V common mode, dB (vm_thd)
     - at most -40
     - -59.5
     - -63.6
     - -65.5
     - -58.8
     - -62.6
   * - THD at 1.5 V common mode, dB (vm_thd)
     - at most -40
     - -61.1
     - -64.4
     - -66.6
     - -60.5
     - -63.4
   * - Least loop phase margin, degrees (loop)
     - at least 45
     - 84.7
     - 76.1
     - 73.6
     - 81.4
     - 79.5
   * - Start-up, us (startup)
     - at most 50
     - 17.0
     - 14.7
     - 12.2
     - 16.1
     - 12.1
   * - Trim span, mV (trim_dac)
     - at least 63 at tt only
     - 75.4
     - 58.5
     - 43.8
     - 56.8
     - 73.7
   * - Largest trim step, mV (trim_dac)
     - at most 1.1 at tt only
     - 1.197
     - 0.929
     - 0.696
     - 0.902
     - 1.169
   * - Trim code, no mismatch (trim)
     - reported
     - 32
     - 32
     - 32
     - 32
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
     - -0.599
     - -0.465
     - -0.348
     - -0.451
     - -0.585
   * - CMRR after trim, dB, no mismatch (trim)
     - at least 46
     - 100.6
     - 108.6
     - 110.1
     - 102.7
     - 107.0
   * - Supply current, uA (trim)
     - at most 60 at tt only
     - 36.5
     - 36.4
     - 37.0
     - 36.5
     - 37.4

Every block works at every crossing, and every row that the specification
holds at every corner is met there. Three rows that the specification sets at
typical only are outside their limits at some crossings, as the plan expects:

- The transconductance is 2/R_X and follows the rhigh sheet resistance, from
  4.31 uA/V (ss, -40 C, typical passives) to 7.57 uA/V (ff, 85 C, bcs). Its
  error against 2/R_X at the same corner stays within 0.64%.
- The trim unit is a fixed share of IREF, so the input-referred span and step
  follow R_X: the span falls to 43.8 mV at ff, 85 C, 3.0 V with bcs passives,
  and the step rises to 1.197 mV at ss, -40 C with typical passives. The
  untrimmed offset, mostly Z current mismatch, follows R_X in the same way,
  so the span still covers it. This has not been shown with mismatch at the
  crossings: the 20-sample runs are made at the signed-off corners only.
- THD at 1.2 V common mode is -46.1 dB at ss, -40 C, 3.0 V with bcs passives,
  the least margin of any THD figure (6 dB), because the low R_X carries the
  largest X current while the slow, cold op-amp pair has the least headroom.

Not run at the crossings: the noise, comparator offset and mode benches, and
the project's block test cases in tests/, which run at the three signed-off
corners only.
