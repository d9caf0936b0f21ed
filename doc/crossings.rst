Range crossings
===============

The locked corners pair slow devices with the low supply and cold, and fast devices with the high supply and
cold. The specification's ranges also allow the crossings below, so each block's shortest bench ran there once,
outside CI, with ``make crossings`` (``benches/crossings.toml``, schematic, 4 and 12 mA). The figures come from
that run, made on the segmented output stage before IBIAS was decoupled (Design failures, "Link run stopped at
IBIAS"). It took 30 minutes on four cores.

============= ======= ===== ====== =================================================
Crossing      Process VDD   Temp   Resistors and capacitors
============= ======= ===== ====== =================================================
ss_cold_high  ss      3.6 V -40 C  wcs
ff_hot_low    ff      3.0 V 85 C   bcs
ss_bcs_cold   ss      3.0 V -40 C  bcs
ss_bcs_hot    ss      3.0 V 85 C   bcs
ff_wcs_cold   ff      3.6 V -40 C  wcs
ff_wcs_hot    ff      3.0 V 85 C   wcs
============= ======= ===== ====== =================================================

Link and trim
-------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Crossing, 4 / 12 mA (%)
     - Eye height, 4 / 12 mA (%)
     - Rise / fall at 12 mA (ps)
     - Off-side share, 4 / 12 mA (%)
     - Code error, 4 / 12 mA (LSB)
   * - ss_cold_high
     - 49.6 / 49.1
     - 98.4 / 98.7
     - 103 / 137
     - 0.98 / 0.90
     - +1 / +2
   * - ff_hot_low
     - 49.9 / 47.8
     - 95.1 / 95.5
     - 161 / 178
     - 2.21 / 3.22
     - 0 / +1
   * - ss_bcs_cold
     - 49.6 / 48.9
     - 98.2 / 98.3
     - 111 / 135
     - 0.99 / 1.35
     - 0 / +1
   * - ss_bcs_hot
     - 50.1 / 47.9
     - 94.8 / 94.5
     - 167 / 180
     - 2.31 / 3.71
     - 0 / +1
   * - ff_wcs_cold
     - 49.2 / 49.0
     - 98.4 / 98.6
     - 100 / 135
     - 0.76 / 0.75
     - +1 / +1
   * - ff_wcs_hot
     - 50.0 / 47.8
     - 95.3 / 96.1
     - 164 / 176
     - 2.00 / 2.85
     - 0 / 0

Calibration takes 32 cycles everywhere, and the supply current stays at or below 13.1 mA. The replica's drains sit
within 15.2 mV (M_REP) and 19.5 mV (M_TH) of the VCSEL-side drain, at ff_hot_low, 12 mA.

The off-side share misses at the hot crossings with 3.0 V. At 4 mA it reaches 2.31% (ss_bcs_hot) against the 2%
that the specification sets at ss_cold, and at 12 mA 3.71% (ss_bcs_hot) and 3.22% (ff_hot_low) against the
project's own 3% at the locked corners. Both are hot, low-supply cases with the on device near its saturation
edge, the same case that leaves the DC dummy share at ss_hot, 12 mA at 3.19% (Design review, R18). They are listed
in signoff/pending.

Loops, bias and start-up
------------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Worst figure
     - Where
   * - rail_loop phase margin
     - 86.0 degrees
     - ff_hot_low, 12 mA
   * - rail_loop OTA saturation margin
     - 199 mV
     - ss_bcs_hot, 4 mA
   * - current_loop phase margin
     - 70.8 degrees
     - ss_bcs_hot, 12 mA
   * - drain_loop phase margin
     - 87.9 degrees
     - ss_bcs_cold, 12 mA
   * - diode_loop phase margin
     - 60.6 degrees
     - ss_bcs_cold, 4 mA
   * - tail_loop phase margin
     - 86.8 degrees
     - ss_bcs_cold, 12 mA
   * - M_TH's bias against its threshold point
     - -2.1%
     - ss_cold_high
   * - start-up
     - 4.18 us
     - ss_bcs_hot, 12 mA
   * - comparator offset (nominal devices)
     - 0.025 mV
     - every crossing

No block stopped working at a crossing.
