Crossings of the ranges
=======================

The signed-off corners are typical (tt, 3.3 V, 27 C), slow and cold (ss,
3.0 V, -40 C, passives wcs) and fast and hot (ff, 3.6 V, 85 C, passives bcs).
The specification's ranges also allow the crossings below, and each block's
shortest bench was run once at each of them, outside CI, by `make crossings`
(crossings/libpima.toml, which adds these corners to the signed-off
configuration). Every run simulates the extracted core with the rest of the
amplifier on its schematic, without mismatch. The runs were made on
2026-12-24 at commit 1367674 for the analog benches and later commits for the
trim bench, whose circuit was the same.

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
