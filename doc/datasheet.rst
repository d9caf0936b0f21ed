Almond datasheet
================

Almond drives a VCSEL at 1.25 Gb/s in IHP SG13G2. It switches a modulation current I_M of 4 to 12 mA between the
VCSEL on OUT_P and a 50 ohm dummy on OUT_N, from a 3.0 to 3.6 V supply over -40 to 85 C, and holds the crossing of
the VCSEL-current eye near 50%. The crossing depends on the output pair's gate swing, so the driver measures the
output device's overdrive V_GS - V_TH on a replica and sets the second pre-amplifier's swing to sqrt2 times that
overdrive. A 5-bit trim, found by the calibration logic almond_cal at start-up, removes what the replica and the
loop get wrong. The VCSEL bias current is not part of the IP.

Function
--------

The data enters AC-coupled, is terminated on chip and passes two CML pre-amplifiers to the output pair. The output
pair's tail carries 100 times the current fed into IMSET. The analog loops and the logic around the signal path are
drawn below.

.. code-block:: text

   DIN_P, DIN_N (AC-coupled, 50 ohm to RAIL on chip)
        |
        v
      PRE1 ---> PRE2 --- G_P, G_N ---> output pair ---> OUT_P --- pad --- VCSEL
                 |  ^                    |  tail = 100 x I(IMSET)
           SWREP |  | VG_D               +--> dummy cascode --> OUT_N --- pad --- 50 ohm
                 |  |
                 |  +-- current loop (Miller op-amp, R_SET, trim DAC) <--+
                 |             ^                                         |
                 v             | VOVN                                    | TRIM[4:0], DONE
            comparator <-------+---- replica (M_REP, M_TH)               |
              |     ^                     |                              |
      CMP_OUT |     | CMP_CLK             | TREP                         |
              v     |                     v                              |
            almond_cal ------+      rail regulator ---> RAIL (loads      |
                             |                          of PRE1, PRE2)   |
                             +-------------------------------------------+

The rail regulator holds the replica's source TREP at V_TREF, which puts RAIL one balanced V_GS above it. Both
pre-amplifiers hang their loads from RAIL, so the on-side output gate sits where the replica says it should. The
current loop forces RAIL - VOVN, the replica's overdrive, across R_SET and mirrors that current into PRE2's tail,
which gives a swing of sqrt2 V_OV (1 + t) at the output gates. The trim t runs from -15% at code 0 to +15% at code
31. During calibration the comparator judges SWREP, a half-size copy of PRE2's swing, against the overdrive, and
almond_cal decides the five bits MSB first.

Ports
-----

almond_top
~~~~~~~~~~

======================== ========= ================================================================ =========================================
Port                     Direction Level                                                            Use
======================== ========= ================================================================ =========================================
VDD, VSS                 supply    3.0 to 3.6 V, 0 V                                                analog supply
DVDD                     supply    1.08 to 1.32 V                                                   logic supply and level shifters
DIN_P, DIN_N             input     AC-coupled through 10 nF or less a side, 0.3 to 2 V differential data, terminated 50 ohm to RAIL on chip
OUT_P                    output    open drain                                                       VCSEL cathode, through a 0.3 pF pad
OUT_N                    output    open drain                                                       50 ohm dummy to VDD, through a 0.3 pF pad
IMSET                    input     40 to 120 uA into the pin                                        sets I_M = 100 I(IMSET)
RANGE1, RANGE0           input     DVDD logic, static                                               output range, see the table below
IBIAS                    input     50 uA into the pin                                               bias reference
TRIM[4:0], DONE, CMP_CLK input     DVDD logic                                                       from almond_cal
CMP_OUT                  output    DVDD logic                                                       to almond_cal
======================== ========= ================================================================ =========================================

I_M follows IMSET within about 4% (3 sigma of mismatch), mostly from the reference units of the tail mirror.

almond_cal
~~~~~~~~~~

======== ========= ==========================================================
Port     Direction Use
======== ========= ==========================================================
clk      input     10 MHz calibration clock
rst_n    input     asynchronous reset, active low
cmp      input     from CMP_OUT, 1 when the swing is too large
cmp_clk  output    to CMP_CLK, comparator strobe
trim     output    to TRIM[4:0], 10000 during reset
done     output    to DONE, high once the code is decided and held
======== ========= ==========================================================

Output range
~~~~~~~~~~~~

The output stage has two segments. RANGE selects how many are active and which tap of VDD sets the tail's reference
level V_TREF, so that the output devices keep their V_DS at every I_M.

================ =============== =============== ===========
I_M              RANGE1, RANGE0  Active segments V_TREF
================ =============== =============== ===========
4 to 6.5 mA      0, 0            1               16/52 VDD
6.5 to 8.5 mA    0, 1            2               14/52 VDD
8.5 to 10.5 mA   1, 0            2               13/52 VDD
10.5 to 12 mA    1, 1            2               12/52 VDD
================ =============== =============== ===========

RANGE must match I_M. A wrong code still switches, but more current leaks to the off side. For example 12 mA on
code 0 puts 5.8% of I_M into the dummy at ss_hot, and 4 mA on code 1 or 3 puts about 3.7% into the off side
(full_switch bench at code 16, schematic).

Start-up and calibration
~~~~~~~~~~~~~~~~~~~~~~~~

rst_n must stay low until 5 us after VDD reaches 90% of its final value, with IMSET, IBIAS and RANGE already
applied. The 5 us hold assumes DIN coupled by 10 nF or less a side from a 50 ohm source. RAIL charges the coupling
capacitors through the on-chip terminations, so larger capacitors need rst_n held longer, until RAIL has settled.
With 100 nF a side, a 5 us hold fails the specification's trim-code row. The search judges its upper bits against
the rail, the loops and the bias, which must have settled by then. After the release the search takes 32 cycles of
the 10 MHz clock, and the code then holds until the next reset. A change of IMSET or RANGE needs a new calibration,
so rst_n must be pulsed again once the new values are applied.

Supply current
--------------

The VDD current below includes IBIAS and IMSET, which the testbench draws from VDD, and excludes I_M. The figures
come from ``make datasheet-runs`` at commit 172d666 (tt, 3.3 V, extracted core), before the replica was made eight
times larger. The DVDD current was not measured. The CI runs of commits c2332c3 and 20f7383 give 12.5 mA at 4 mA and 14.9 mA at
12 mA (tt, 3.3 V, 27 C), and 16.5 mA at ff_cold, 12 mA, 3.6 V; the curves below were not run again.

============ ============ ============ ============
I_M          -40 C        27 C         85 C
============ ============ ============ ============
4 mA         10.6 mA      9.9 mA       9.6 mA
12 mA        12.0 mA      11.2 mA      10.9 mA
============ ============ ============ ============

Between 4 and 12 mA at 27 C it stays between 9.6 mA (7 mA, where the second segment comes in) and 11.2 mA. The
specification allows 18 mA at tt, 12 mA.

Area
----

The three drawn cells, measured as the bounding boxes of their top cells in the GDS that ``make`` writes to
build/gds (KLayout's Python module, commit 8f5cffb):

======================= ========= ========= ===================
Cell                    Width     Height    Area
======================= ========= ========= ===================
almond_output_stage     241.0 um  276.4 um  66600 um\ :sup:`2`
almond_preamp2          237.3 um  48.1 um   11416 um\ :sup:`2`
almond_replica          228.9 um  40.9 um   9352 um\ :sup:`2`
Total                                       87368 um\ :sup:`2`
======================= ========= ========= ===================

Most of the output stage is decoupling. The other blocks (PRE1, sense, rail regulator, current loop, comparator,
bias and level shifters) are not drawn yet, so the IP's full area is not known. almond_cal routes in a 150 um square
die with 1442 um\ :sup:`2` of cells (Calibration logic, "OpenROAD flow").

.. image:: almond_output_stage.png
   :alt: almond_output_stage as drawn, two segments on top, small devices below, decoupling at the bottom

.. image:: almond_preamp2.png
   :alt: almond_preamp2 as drawn, resistor row on top, pair and replica below it, tail slaves at the bottom

.. image:: almond_replica.png
   :alt: almond_replica as drawn, tail copy and sink at the bottom, matched row in the middle, cascode on top

Curves
------

"Extracted core" below means that the three drawn cells were simulated as extracted, with their fingers joined, and
every other block from its schematic. The pictures are drawn by ``make datasheet-figures`` (almond/datasheet_figures.py)
from the runs named with each. The VCSEL current in the eye includes the testbench's 2 mA bias. ``make
datasheet-runs`` (13 link runs) took 461 s on four cores and 22 minutes of CPU time.

.. image:: datasheet_eye.png
   :alt: eye of the VCSEL current at 4 and 12 mA, tt, extracted core

The eye at 4 and 12 mA comes from the link bench of ``make datasheet-runs`` at commit 172d666 (tt, extracted core),
folded over the 119 bits of PRBS7 data that the bench measures after calibration.

.. image:: datasheet_crossing.png
   :alt: eye crossing against I_M and against temperature, model curves at four corners and extracted-core points at tt

The points are the crossing against I_M and temperature from the same ``make datasheet-runs`` (tt at 3.3 V,
extracted core). The lines are the eye model's (Eye model) from ``make model-curves`` on the model of commit
df99a04, at each corner's own supply, with I_M swept at the corner's temperature and the temperature swept at 4 mA
(solid) and 12 mA (dashed). ss_cold and ss_hot differ only in temperature, so their temperature curves lie on top of
each other. The dotted lines mark the RANGE boundaries and the dashed red ones the specification's 45 and 55%. The
model runs 1 to 2 points below the transistors, and at 12 mA on the slow corners it falls far below them, for the
reason given under Eye model, so its curves show trends rather than the crossing itself.

.. image:: datasheet_trim.png
   :alt: calibrated trim code against the sweep's best code at four corners and two currents, extracted core

The calibrated code against the best code of the 32-code DC sweep comes from the trim runs of the CI run of commit
3509b69 (extracted core). The bars mark the specification's 2 LSB around the best code. ``make datasheet-figures``
draws it from a whole sign-off run in build/signoff/almond, or from the folder that SIGNOFF_RUN names.

The runs behind the curves gave these figures.

========= ===== ========= ====== ====== =========== =========== ==========
I_M       Temp  Crossing  Rise   Fall   Eye height  Off side    Final code
========= ===== ========= ====== ====== =========== =========== ==========
4 mA      -40 C 50.0%     83 ps  119 ps 98.4%       0.88%       15
4 mA      27 C  50.0%     100 ps 138 ps 97.5%       1.37%       15
4 mA      85 C  50.0%     118 ps 160 ps 96.7%       1.81%       15
5 mA      27 C  50.4%     105 ps 141 ps 97.9%       1.18%       16
6 mA      27 C  50.6%     110 ps 143 ps 97.9%       1.16%       16
7 mA      27 C  49.1%     108 ps 151 ps 97.1%       1.55%       16
8 mA      27 C  49.4%     112 ps 153 ps 97.3%       1.48%       16
9 mA      27 C  49.3%     115 ps 155 ps 97.6%       1.35%       17
10 mA     27 C  49.3%     119 ps 156 ps 97.7%       1.32%       17
11 mA     27 C  48.3%     124 ps 159 ps 97.8%       1.36%       17
12 mA     -40 C 49.3%     103 ps 136 ps 98.7%       0.79%       18
12 mA     27 C  47.9%     127 ps 159 ps 98.1%       1.24%       18
12 mA     85 C  46.6%     156 ps 185 ps 97.5%       1.74%       18
========= ===== ========= ====== ====== =========== =========== ==========

The crossing drops by 1.5 points where the second segment comes in (6 to 7 mA) and by 1.0 point at the last range
step (10 to 11 mA), and at 12 mA it loses 1.3 points from 27 to 85 C. At 12 mA and 85 C with 3.3 V it is 46.6%, the
lowest of these runs and lower than at any locked corner (47.9% at ss_hot, 3.0 V), though inside the
specification's 45 to 55%.

Performance
-----------

The table gives every row of the sign-off with its worst figure, from the CI run of commit 20f7383 (``.ci/run`` in a
clean clone with an empty HOME, on 8 cores, exit code 0). Its spec step passed 29 of 30 items; the dummy's DC share
is listed as open. Each is the worst over the locked corners (tt at 3.3 V and 27 C, ss_cold and ss_hot at 3.0 V,
ff_cold at 3.6 V) at 4 and 12 mA, unless the row names a corner or a current. The three drawn cells are simulated as
extracted and the other blocks from their schematics ("extracted core").

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 18 14

   * - Row
     - Limit
     - Worst figure
     - Where
     - Source
   * - Eye crossing
     - 45 to 55%
     - 47.5%
     - tt, 12 mA (range 47.5 to 50.5%)
     - extracted core
   * - Eye crossing, six mismatch samples
     - 45 to 55%
     - 46.4%
     - tt, 12 mA, sample 1 (range 46.4 to 50.2%)
     - extracted core
   * - 20-80% rise and fall at 12 mA
     - 250 ps or less
     - 155 ps and 158 ps
     - ss_hot
     - extracted core
   * - Eye height, share of I_M
     - 70% or more
     - 92.0%
     - tt, 4 mA, sample 6 (95.2% at ss_hot, 4 mA on nominal devices)
     - extracted core
   * - Off-side current at ss_cold, 4 mA
     - 2% or less
     - 0.92%
     - ss_cold, 4 mA
     - extracted core
   * - Off-side current, every corner (project's own)
     - 3% or less
     - 2.90%
     - ss_hot, 12 mA
     - extracted core
   * - Dummy's DC share with the VCSEL side fully on (project's own)
     - 3% or less
     - 3.06%, not met
     - ss_hot, 12 mA
     - extracted core
   * - Calibration, cycles of 10 MHz
     - 40 or fewer
     - 32
     - every corner
     - extracted core
   * - Final code against the 32-code sweep's best
     - 2 LSB or less
     - 1 LSB
     - ss_cold, and ss_hot at 4 mA (0 or 1 everywhere)
     - extracted core
   * - The same, six mismatch samples
     - 2 LSB or less
     - 1 LSB
     - tt (-1 to +1 over the 12 cases)
     - extracted core
   * - Supply current excluding I_M at tt, 12 mA
     - 18 mA or less
     - 14.9 mA
     - tt, 12 mA
     - extracted core
   * - Comparator offset, sigma of 20 samples
     - 1.5 mV or less
     - 0.62 mV
     - tt
     - schematic
   * - Start-up after VDD reaches 90%
     - 5 us or less
     - 4.09 us
     - ss_hot, 4 mA (1 us, 100 us and 1 ms ramps, DVDD late, IMSET late), DIN idle through 10 nF
     - extracted core
   * - Phase margin of the rail, current, drain, diode and tail loops
     - 45 degrees or more
     - 91.6, 69.9, 88.7, 99.8 and 80.6 degrees
     - worst of each loop
     - extracted core
   * - Replica and M_TH drains against the output device's (project's own)
     - within 25 mV
     - 5.6 and 10.0 mV
     - M_REP -5.5 to +5.6 mV, M_TH -0.3 to +10.0 mV (ff_cold, 12 mA)
     - extracted core
   * - M_TH's bias against its threshold point (project's own)
     - within 5%
     - -1.26 to +1.49%
     - ss_hot and ff_cold
     - schematic
   * - Code shift when calibrated on a ramping supply (project's own)
     - 1 LSB or less
     - 0
     - every corner
     - extracted core
   * - Model against transistors on crossing at 8 mA
     - 2 points or less
     - 1.70 points
     - ss_hot (0.68 to 1.70)
     - model and extracted core
   * - Crossing on the model at 4, 8 and 12 mA (stretch)
     - 48 to 52%
     - 44.0%, not met
     - ss_hot, 12 mA (44.0 to 48.2%)
     - model
   * - Estimated rms jitter on the model (stretch)
     - 3 ps or less
     - 0.15 ps
     - ss_hot, 4 mA (0.07 to 0.15 ps)
     - model, from .noise
   * - Calibration logic bench and Icarus reset test
     - no failure, no unknown output
     - 0 and 0
     -
     - logic
   * - almond_cal through the stock OpenROAD flow
     - no violation, no negative slack
     - 0 violations, setup slack 69.4 ns, hold slack 0.13 ns
     - slow and fast corners, 5% derate
     - routed design

Not met
-------

These items are open in the sign-off, and every sign-off run prints them as open.

* The dummy carries 3.06% of I_M at ss_hot, 12 mA with the VCSEL side fully on (extracted core), against the project's
  3%, because the on device has 0.39 V of V_DS against 0.53 V of V_DSsat. A lower V_TREF tap (11/52 VDD) gives
  2.90% but moves the 12 mA crossing at ss_hot from 47.8% to 46.6%, so it was not kept.
* The DIN range edges (0.3 and 2 V differential) were run at tt only. At 2 V the 12 mA crossing is 46.5%
  (schematic), inside the specification's limits but below the 47% that the schematic keeps for extraction.
* At the hot crossings with a 3.0 V supply (``make crossings``, schematic) the off-side share reaches 2.31% at 4 mA
  and 3.71% at 12 mA (ss_bcs_hot), above the 2% and 3% held at the locked corners.
* The planted fault that leaves out M_TH's diode-amplifier Miller capacitor is no longer caught: M_TH's own
  gate-drain capacitance keeps that loop at 71.3 to 79.2 degrees without it (fault run of the CI run of 20f7383).

The stretch row on the model's crossing (48 to 52%) is missed too, and is printed without gating anything. At 12 mA
the model gives 45.8% at ss_cold and 44.0% at ss_hot, where the transistors give 48.7 and 47.7%, because its single tail
capacitance at 1 GHz cannot describe the tail cascode out of saturation at balance (Eye model). The model's curves
at 12 mA on the slow corners should not be read as the crossing.

Thirty mismatch samples at tt (``make mismatch`` on commit 1f0ada5, extracted core) give code error sigmas of 0.74,
0.97 and 0.78 LSB at 4, 6.6 and 12 mA, every case within the 2 LSB row, against the 0.7 LSB that the calibration
budget aimed at. Their crossings run from 47.8 to 51.1%, 46.5 to 49.6% and 45.8 to 48.9%, inside the 45 to 55% row;
the 12 mA crossing sits low (mean 47.2%) and the trim code cannot move it (Mismatch). With the dummy sides split
into single-finger instances, 30 other draws of the trim bench (commit b0272d0, extracted core) give 0.86, 0.89
and 0.76 LSB, every case within 2 LSB; the link was not run again on that commit.
