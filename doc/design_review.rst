Design review
=============

The plan was reviewed before any design work, and the faults below were fixed in it. This table follows each
finding into the design as built, with the run that covers it and what that run has shown so far. Every figure is
from the schematic. "tt run" means ``signoff sim signoff/almond.toml BENCH --corner tt --samples 0`` at 4 and
12 mA. The corners and mismatch samples come from CI's ``signoff run``, whose figures are listed under "Corner
run" below.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 20 20

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Result so far
   * - R1
     - The rail OTA's inputs near 0.4 to 1.0 V, where an NMOS pair is off and a PMOS pair cannot drive the pass gate
     - blocker
     - PMOS source followers lift TREP and V_TREF by about 1 V into an NMOS-pair five-transistor OTA (almond_rail)
     - rail_loop prints the smallest of the OTA devices' V_DS - V_DSsat (``ota_saturation_margin_mv``)
     - tt run: 551 mV at 4 mA, 446 mV at 12 mA. Corner run: every OTA device saturated, least margin 26 mV at
       ss_hot, 12 mA, where the pass device has 0.54 V. Phase margin 85 to 98 degrees
   * - R2
     - M_TH's bias leaving through the replica's sink, so M_REP ran 25% low at 4 mA
     - blocker
     - M_TH's own sink at TREP, copied from a long-L diode fed by the same PMOS leg as M_TH (almond_bias, almond_replica)
     - trim prints ``rep_current_error_pct``, M_REP's current against the output tail's current over 20 at balance
     - tt run: 0.25% at 4 mA, 0.35% at 12 mA (limit 0.5%)
   * - R3
     - The tail dropping at the crossing instant and losing part of I_M
     - blocker
     - V_TREF set for the crossing instant (1.0 V design value), a wide-swing cascode tail whose bias tracks IMSET,
       and decoupled tail gate lines
     - link prints the tail's lowest voltage during the data (``tail_min_v``)
     - tt run: 0.84 V at 4 mA, 0.72 V at 12 mA. ss_hot at 3.0 V and 12 mA is the binding case, see the corner run
   * - R4
     - Drain-induced vth shift between the dummy device at VDD and the VCSEL device, and the same in the replica
     - blocker
     - Dummy-side cascode at the pair's density, with its gate 0.3 V below VDD. M_REP's drain via a cascode at a tenth
       of that density, which gives M_REP the output devices' balanced V_DS. M_TH is still a plain diode: the cascoded
       M_TH was not built
     - link crossing at 4 mA, trim code at every corner
     - tt run: crossing 45.9% at 4 mA, trim code error 0. At the corners M_TH's V_DS differs from the output devices'
       by up to 0.5 V (Output device figures, trim budget), which the corner run shows as trim code errors
   * - R5
     - A swing replica whose tail drained 0.5 to 0.7 V above PRE2's, and a 7:5 ratio for sqrt2
     - blocker
     - Swing replica of 5 of PRE2's 41 units, load of 41 rsil units tapped 29 down (almond_preamp2)
     - trim prints sqrt2 (RAIL - SWREP) against the swing at every code, and their largest gap
       (``swing_replica_error_lsb``)
     - tt run: 0.048 LSB at 4 mA, 0.058 LSB at 12 mA (limit 0.3 LSB)
   * - R6
     - A DC sweep with the AC coupling open sees no swing, and an extracted netlist has no vth to read
     - blocker
     - The trim bench drives a floating DC source through 50 ohm at both polarities, reads vth from a bench-owned
       device of the VCSEL-side geometry at its node voltages (no mismatch on it), and exits non-zero when the swing at
       code 15 is below 0.8 sqrt2 V_OV
     - trim at every corner (``swing_code15_ratio``)
     - tt run: 1.02 at 4 mA, 1.00 at 12 mA
   * - R7
     - Comparator offset, replica mismatch and M_TH drift together failing the six-sample trim row about one time in three
     - blocker
     - Comparator with a static pre-amplifier (design target 0.5 mV), M_TH at four times M_REP's area and M_REP's
       length, M_TH at a beta multiplier's density, half-LSB step while calibrating
     - comparator (20 samples), trim_code_mismatch (6 samples at 4 and 12 mA)
     - Comparator sigma 0.560 mV (tt, 20 samples). trim_code_mismatch not met, see the corner run and signoff/pending.
       The 30-sample make target is not written yet
   * - R8
     - At ss_cold, 4 mA, the off gate's 2% point lies 22 mV above vth, and the errors used 25 mV
     - major
     - Budget line, with R4 and R7
     - link at ss_cold, 4 mA (``off_pct``). The run with the code forced 2 LSB low is not built yet
     - tt run: 2.02% at 4 mA (the row is judged at ss_cold only), see the corner run
   * - R9
     - The runs implied by the limits took 199 CPU minutes
     - major
     - link and trim start from the operating point with reset held, the startup bench owns the supply ramp,
       calibration runs with idle data, and the link transient lets PWL breakpoints set its step
     - CPU time of each bench from one whole CI run
     - See the corner run

Corner run
----------

These figures come from ``signoff run signoff/almond.toml`` as ``.ci/run`` runs it in a clean clone (schematic,
4 and 12 mA at each corner, six mismatch samples at tt), first on the commit before the run times were logged.
The final CI run gave the same figures.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Crossing, 4 / 12 mA (%)
     - 45.9 / 50.3
     - 46.9 / 54.6
     - 48.0 / 53.5
     - 46.0 / 49.4
   * - Eye height, 4 / 12 mA (%)
     - 91.9 / 91.1
     - 92.2 / 75.1
     - 90.7 / 70.5
     - 88.7 / 93.3
   * - Rise / fall at 12 mA (ps)
     - 129 / 157
     - 145 / 126
     - 215 / 173
     - 103 / 141
   * - Trim code error, 4 / 12 mA (LSB)
     - 0 / 0
     - 4 / 2
     - 8 / 3
     - 12 / 6
   * - Rail loop phase margin, 4 / 12 mA (deg)
     - 86.3 / 87.7
     - 89.4 / 92.1
     - 88.5 / 97.7
     - 84.6 / 85.8
   * - Current loop phase margin, 4 / 12 mA (deg)
     - 76.2 / 73.6
     - 78.9 / 77.6
     - 74.9 / 71.3
     - 77.6 / 75.2
   * - Start-up, 4 / 12 mA (us)
     - 0.35 / 0.52
     - 1.16 / 1.68
     - 1.57 / 2.52
     - 0.16 / 0.15

Calibration takes 32 cycles everywhere. The off-side current at ss_cold, 4 mA is 1.27% of I_M (limit 2%), and the
supply current at tt, 12 mA is 11.1 mA (limit 18 mA). Across the six mismatch samples the crossing spans 43.5 to
47.5% at 4 mA and 47.5 to 51.9% at 12 mA, and the trim code error reaches 7 LSB at 4 mA and 5 LSB at 12 mA. Those
rows, and the trim code at the corners, stay in signoff/pending.

The trim code errors at the corners follow from M_TH, as the trim budget in Output device figures predicts. M_TH is a plain diode, so
its V_DS is its own V_GS and not the output devices' balanced V_DS, and its beta multiplier holds V_GS at vth only at
the typical corner. Both move the overdrive that the comparator sees, and the search follows it.

For R9, each deck bench logs ngspice's analysis time (``rusage time``, single-threaded, so close to its CPU time)
and the trim bench prints ``simulation_cpu_s``, the CPU time of its ngspice runs. The table reads them from the logs
of one whole CI run (9 min 25 s on 8 cores, 72 CPU minutes in all, including the model loads that the analysis time
leaves out). Two earlier whole runs took 8.5 to 8.8 minutes, and the last run, after the loop and start-up benches came to
share their idle pins, gave link runs of 56 to 81 s with the same sign-off figures, so the times move by 10 to 20%
with the machine's load.

CPU time of each bench
----------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Each (s)
     - Together (s)
   * - link
     - 20
     - 66 to 85
     - 1487
   * - trim
     - 20
     - 88 to 137
     - 2105
   * - comparator
     - 20
     - 12 to 17
     - 292
   * - startup
     - 8
     - 14 to 19
     - 128
   * - rail_loop
     - 8
     - 2 to 5
     - 25
   * - current_loop
     - 8
     - 3 to 6
     - 33

The trim bench is the longest, because its 65 DC operating points of the whole driver cost as much as its
calibration transient.

Changes against the plan
------------------------

The first cut departs from the reviewed plan in these points. They change the architecture, so they need the same
review before the corners are closed.

* The comparator has a static pre-amplifier in front of the StrongARM latch, fed from the IBIAS gate line, so
  almond_comparator has an IBIAS port (Design failures, "Comparator decisions lost to its own kick").
* almond_top has a DONE input from almond_cal. It switches off the half-LSB trial step in the DAC, which the plan
  asked for without naming a pin.
* The output tail's cascode gate comes from a wide-swing bias branch fed by a copy of IMSET, and both tail gate lines
  are decoupled, in place of the resistor-biased reference (Design failures, "Tail current following the data").
* M_REP's drain sits about 0.7 V_OV above the output drains, not at their level, so that M_REP has their V_DS.
* The output pair is 231 um on the VCSEL side and 209 um on the dummy side.
* The current loop's op-amp has an NMOS input pair driven directly by SET and VOVN, without input level shifters.
  In the corner run the current_loop bench holds SET within 0.1 mV of VOVN at every corner and current.
* M_TH is a plain diode, not the cascoded diode of the plan (R4 above).
