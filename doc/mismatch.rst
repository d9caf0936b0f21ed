Mismatch
========

``make mismatch`` runs the trim and link benches at tt with 30 fixed-seed mismatch samples at 4 and 12 mA
(``signoff sim signoff/almond.toml link trim --corner tt --samples 30``), outside CI. The figures below come from
one such run on the schematic, before the drawn cells were simulated as extracted. It took 84 minutes on four
cores. The first six samples are the ones that CI runs for the crossing_mismatch and trim_code_mismatch rows.

.. list-table::
   :header-rows: 1

   * - Figure
     - 4 mA
     - 12 mA
   * - Crossing, lowest to highest (%)
     - 45.6 to 52.8
     - 44.1 to 50.9
   * - Crossing, mean and sigma (%)
     - 49.5, 1.8
     - 47.7, 1.6
   * - Samples outside 45 to 55%
     - 0
     - 1 (sample 11)
   * - Samples below 47%
     - 3
     - 10
   * - Off-side share, highest (%)
     - 1.95
     - 1.85
   * - Trim code error, lowest to highest (LSB)
     - -5 to +5
     - -4 to +4
   * - Trim code error, sigma (LSB)
     - 2.0
     - 1.6
   * - Samples beyond 2 LSB
     - 4
     - 5

Both mismatch rows miss over 30 samples. The crossing misses once, at 12 mA in sample 11 (44.1%), where the code
ended 2 LSB above the best one and the replica read V_OV 2.4% high. At 12 mA the crossing sits 2.3 points below
50% on average, so a sample needs less error to leave the range there than at 4 mA.

The trim code misses in 9 of 60 cases. Its spread comes from several devices at once: in the worst of the first six
samples the replica read V_OV 2.9% high and the swing replica read PRE2's swing 7 mV low (Design review,
Mismatch). Doubling M_REP did not change that sample, so less sigma is needed from several devices at once and not from
M_REP alone. The row is listed in signoff/pending with the three attempts so far.
