Design review
=============

The plan was reviewed before any design work, and the faults below were fixed in it. The first cut was then
reviewed as built (R10 to R17), and the plan's third revision once more (R18 to R22). These tables follow each
finding into the design as built, with the run that covers it and its result. Every figure here is from the
schematic. "tt run" means ``signoff sim signoff/almond.toml BENCH --corner tt --samples 0`` at 4 and 12 mA, and
"corner run" the same at ss_cold, ss_hot and ff_cold at 4, 8 and 12 mA (both made on the segmented stage before
IBIAS was decoupled, see Design failures, "Link run stopped at IBIAS"). "Block run" means the loop, start-up,
bias and start-up calibration benches at the four locked corners and both currents, after that change. The
extracted figures come from CI's ``signoff run``.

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
     - Block run: least margin 255 mV (ss_hot, 4 mA), phase margin 86 to 90 degrees
   * - R2
     - M_TH's bias leaving through the replica's sink, so M_REP ran 25% low at 4 mA
     - blocker
     - M_TH's own sink at TREP, copied from a long-L diode fed by the same PMOS leg as M_TH (almond_bias, almond_replica)
     - trim prints ``rep_current_error_pct``, M_REP's current density (the sum over its instances) against the
       VCSEL-side device's at balance (a bench copy of M_REP against a twelfth of the tail before R24)
     - tt and corner runs: -0.53 to +0.72%
   * - R3
     - The tail dropping at the crossing instant and losing part of I_M
     - blocker
     - V_TREF set for the crossing instant (1.0 V design value), a wide-swing cascode tail whose bias tracks IMSET,
       and decoupled tail gate lines
     - link prints the tail's lowest voltage during the data (``tail_min_v``)
     - Superseded by R14 and R17: the tail now has a lower V_TREF per range and a servo on its reference. Corner
       run: 0.40 V at ss_hot, 12 mA, with the crossing at 47.8%
   * - R4
     - Drain-induced vth shift between the dummy device at VDD and the VCSEL device, and the same in the replica
     - blocker
     - Dummy-side cascode with its gate 0.3 V below VDD. M_REP's and M_TH's drains held at the sensed VCSEL-side
       drain (R12)
     - link crossing, trim code at every corner
     - tt and corner runs: crossing 47.6 to 50.2%, trim code error 0 or +1 LSB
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
     - Comparator sigma 0.560 mV (tt, 20 samples). trim_code_mismatch not met, see Mismatch below and
       signoff/pending. ``make mismatch`` runs 30 samples, see doc/mismatch.rst
   * - R8
     - At ss_cold, 4 mA, the off gate's 2% point lies 22 mV above vth, and the errors used 25 mV
     - major
     - Budget line, with R4 and R7
     - link at ss_cold, 4 mA (``off_pct``), and link_code there with the code forced 2 LSB low (R21)
     - Corner run: 0.96% at ss_cold, 4 mA. Forced code: 1.18% (R21)
   * - R9
     - The runs implied by the limits took 199 CPU minutes
     - major
     - link and trim start from the operating point with reset held, the startup bench owns the supply ramp,
       calibration runs with idle data, and the link transient lets PWL breakpoints set its step
     - CPU time of each bench
     - See CPU time below

Review of the first cut as built
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 20 20

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Result
   * - R10
     - The DAC's half-LSB unit flowed while DONE was low, so every search ended one code low (19.3 ended on 18)
     - blocker
     - The half unit flows once DONE is high, so each trial tests c - 1/2 against the final swing (almond_vtoi)
     - d_cosim smoke test with a behavioural comparator that adds the half step (targets 19.3, 19.7, 0.8, 31.9, 4.2
       and code + 0.3 for every code), and trim's ``code_error_signed_lsb``
     - pytest passes every target. Signed code error 0 or +1 LSB in the tt and corner runs
   * - R11
     - V_GS read at zero input, where PRE1's and PRE2's offsets move it by about 1.9 LSB sigma at 4 mA
     - major
     - The trim bench finds balance (equal drain currents) with its floating source, and reads V_GS - vth there
       (almond.trim, with known-answer tests)
     - trim prints ``gate_split_mv`` and ``balance_drive_mv`` at balance
     - tt run: G_P - G_N at balance -7.8 mV (4 mA), -11.0 mV (12 mA). Six samples: -18.3 to -3.8 mV
   * - R12
     - M_REP's and M_TH's V_DS 0.2 to 0.9 V away from the VCSEL-side device's, up to 5 LSB at 4 mA
     - blocker
     - almond_sense filters OUT_P into SENSE and shifts it to the replica. A drain amplifier drives M_REP's cascode so
       that DREP follows, and M_TH is a regulated diode whose amplifier holds DTH at DREP
     - rows replica_drain and threshold_drain (25 mV), drain_loop and diode_loop phase margins, start-up
     - tt and corner runs: M_REP 0.3 to 11.2 mV, M_TH 5.5 to 15.8 mV from the VCSEL-side V_DS. Block run: phase
       margins 88 and 60 to 77 degrees
   * - R13
     - M_TH's beta multiplier tracked 1/(mu R^2), not the threshold point, and missed by 4 to 12 LSB at the corners
     - blocker
     - A specific-current reference of the hv PMOS, with substrate PNPs at ground setting its inversion level, less a
       fixed share of IBIAS (almond_bias)
     - bias bench (row mth_bias, 5%), trim_code at every corner
     - Block run: -1.3 to +1.9% of the threshold-point current. trim_code met at every corner (0 or 1 LSB)
   * - R14
     - At 3.0 V and 12 mA 10% of I_M flowed in the dummy, and the eye was 70.5% at ss_hot
     - blocker
     - Two output segments of 126 um a side, selected by RANGE with a V_TREF tap per range (README, Ports)
     - link's ``off_pct`` at every corner and both currents, row off_current_all (3%)
     - Corner run: 2.76% at ss_hot, 12 mA, 1.34% at ss_cold, 12 mA. Eye height 95.2% or more everywhere
   * - R15
     - The 4 mA crossing was 45.9% at tt and 43.5% in one mismatch sample
     - major
     - One segment active at 4 mA halves the tail capacitance, and the layout keeps TAIL short
     - crossing and crossing_mismatch, on the extracted core in CI
     - Schematic: 47.6 to 50.2% in the tt and corner runs. Six samples: 45.6 to 52.8%, three of twelve below 47%
       on the schematic. Extracted (CI run of commit 037c229): 47.9 to 50.7% at the corners, 45.5 to 54.2% over
       the six samples
   * - R16
     - Calibration released at 90% of VDD judged its upper bits on a moving rail
     - major
     - Reset must stay asserted until 5 us after VDD reaches 90% (README, Ports)
     - startup_cal: supply ramp, reset released at that limit, then re-armed on the settled circuit
     - Block run: the same code both times at every corner and both currents
   * - R17
     - The tail carried 3% less than 100 IMSET at ss_hot
     - minor
     - A servo holds the reference bottom at the tail bottom's V_DS (almond_output_stage)
     - full_switch prints the tail against 100 IMSET at full switch and at balance; tail_loop's phase margin
     - full_switch at the four corners, 12 mA: within 0.31%. tail_loop: 87 degrees at every corner and both currents

Review of the third revision
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 20 20

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Result
   * - R18
     - With V_TREF near 1.0 V the on device could not be saturated at 3.0 V and 12 mA at any width
     - blocker
     - V_TREF from 16/52 VDD in range 0 down to 12/52 VDD in range 3, PRE2's pair and tail slave widened
     - full_switch at ss_hot, 12 mA (row dummy_share_dc, 3%)
     - 3.19% in the dummy, the on device at 0.39 V of V_DS against 0.53 V of V_DSsat. Missed, see signoff/pending
   * - R19
     - At ff_cold, 3.6 V, 4 mA a diode-connected M_TH sat 0.3 to 0.4 V below the output device's V_DS
     - blocker
     - M_TH as a regulated diode (R12)
     - trim's balance point prints the three V_DS
     - Corner run, ff_cold, 4 mA: 0.979 V output device, 0.984 V M_REP, 0.990 V M_TH
   * - R20
     - Near the saturation edge a 0.1 V drain error is 2.4 to 3 LSB at 12 mA
     - major
     - Drains held within 25 mV (R12)
     - rows replica_drain and threshold_drain at every corner and both currents. The replica-alone run with the drain
       stepped by 0.1 V was not made, since the drains now sit within 16 mV
     - Corner run, ss_hot, 12 mA: 10.2 mV (M_REP) and 14.6 mV (M_TH)
   * - R21
     - The off-side share at 4 mA had no margin for a code 2 LSB low
     - major
     - One 126 um segment at 4 mA, about 32 um per mA
     - link_code at ss_cold, 4 mA with code 18, two below the calibrated 20
     - 1.06% on the dummy side, 1.18% on the VCSEL side (limit 2%)
   * - R22
     - A PTAT current matched at 27 C is 8% high at -40 C
     - major
     - A PTAT-like pair current less a fixed share of IBIAS (R13)
     - bias bench at every corner, and at the crossings of the ranges
     - Block run: within 1.9%. Crossings in doc/crossings.rst

Second review of the plan
-------------------------

Two cases came from a second reading of the plan against the specification, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 20 20

   * - Case
     - Failing case
     - Fix as built
     - Covered by
     - Result
   * - 1
     - Reset released when VDD reaches 90% lets the search decide its upper bits on a rail and bias still settling,
       and no bench released reset on a ramping supply
     - The reset requirement with the ports (R16)
     - startup_cal
     - Block run: code shift 0 at every corner and both currents
   * - 2
     - A drain level referred to VDD put M_REP in triode at 3.0 V and out of M_TH's reach at 3.6 V
     - Both drains follow the VCSEL-side drain through almond_sense, and M_TH is a regulated diode (R12, R19)
     - replica_drain, threshold_drain, drain_loop, diode_loop
     - Corner run: drains within 15.8 mV at 3.0 and 3.6 V

Review of the changes against the plan
--------------------------------------

The four changes that move the architecture (listed at the end of this page) were read once more in a review that had
no part in them, by calculation and with short schematic runs of the review's own decks (range forced against
I_M, and every servo, sense and replica device's V_DS - V_DSsat).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - Start-up at ss_hot, 12 mA took 4.76 us against 5 us, and up to 4.94 us in six mismatch samples, because the
       servo's output slewed at 0.4 V/us into its capacitor
     - major
     - Half the capacitor on the servo's output (Design failures, "Start-up held by the servo's slew")
     - startup at every corner: 2.88 us at ss_hot, 12 mA on the schematic
   * - S2
     - The smallest overdrive lies at the bottom of range 1 (6.6 mA: 308 mV at tt against 339 mV at 4 mA), where no
       row runs and an error in mV weighs about 10% more in LSB
     - major
     - None yet. The review's trim runs there gave code errors of 0 (6.5 mA) and 1 LSB (6.6 mA) at ss_hot. The
       mismatch row at 6.6 mA was not run
     - signoff/pending (trim_code_mismatch)
   * - S3
     - A RANGE code that does not fit I_M goes unnoticed: 12 mA on code 0 puts 5.8% of I_M in the dummy at ss_hot
     - minor
     - The cost of a wrong code is stated with the ports in the README
     - full_switch with the code forced (the review's run)
   * - S4
     - The dummy's DC share also misses at the top of range 2 (3.04% at 10.5 mA, ss_hot) and reaches 3.62% in six
       mismatch samples at 12 mA
     - minor
     - The same open item as R18
     - signoff/pending (dummy_share_dc)
   * - S5
     - I_M carries a gain error of -1.0 to +2.4% over six samples (1.3% sigma), mostly from the 18u by 0.5u
       reference units
     - minor
     - Stated with IMSET in the README (about 4% at 3 sigma)
     - full_switch's tail_error_pct under mismatch (the review's run)
   * - S6
     - The README named M_REP's current as I_M/20
     - minor
     - Corrected: I_M/12 with one segment, I_M/24 with two (2I_M/3 and I_M/3 since R24)
     - none needed

Checked and sound in the same reading: the servo's phase margin at the range edges and over six samples (86.8 to
87.6 degrees), every servo and sense device saturated (least margin 81 mV, the drain amplifier's output PMOS at
ss_cold, 3.6 V, 6.5 mA), the level shifters at DVDD 1.08 V against VDD 3.0 and 3.6 V, the idle segment's tail
(held at OUT_P through the idle device, 2.4 fA in its cascode), and the replica's drains at the range edges.

Review of the drawn core
------------------------

The drawn core was reviewed once more against its netlists (R23 to R28). The figures in this table come from
runs on the drawn cells as extracted unless they say otherwise, and the runs are named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 20 20

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Result
   * - R23
     - The trim bench's truth took vth from a mismatch-free copy, so it carried the real device's own threshold
       shift
     - major
     - The truth is V_GS less the current-weighted vth of the VCSEL-side device's own instances, found by their
       nets in the netlist, so it holds for the schematic and the extracted cell alike
     - tests/test_trim_truth.py (a 4 mV delvto on every instance moves the truth by -4.000 mV, one instance by its
       share), trim_code_mismatch
     - The truth tests pass (make test). CI run of 20f7383: code error -1 to +1 LSB over the six samples at 4 and 12 mA
   * - R24
     - One length draw per matched device, whatever its size, and a budget of 1.6 LSB sigma
     - blocker
     - Matched devices made of several instances, dealt their drawn fingers by ``layout/merge_fingers.py``;
       M_REP and its tail copy eight times larger, M_TH six times, PRE2's tail slaves 3 um long, wider rsil
       units, input filters on the comparator (doc/mismatch.rst)
     - ``make sensitivity``, ``make mismatch``, trim_code_mismatch
     - Sensitivity, tt, commit b0272d0 (dummy sides split): 0.60, 0.66 and 0.55 LSB at 4, 6.6 and 12 mA over the device groups, about 0.64, 0.70 and 0.58 LSB with the comparator, rsil and bias (Mismatch). ``make mismatch`` on commit 1f0ada5, 30 samples: code error sigma 0.74, 0.97 and 0.78 LSB at 4, 6.6 and 12 mA, every case within 2 LSB; the trim alone on b0272d0, 30 other draws: 0.86, 0.89 and 0.76 LSB whole, 0.70, 0.80 and 0.65 LSB before rounding. The 0.7 LSB aim is missed: with two roundings it needs 0.57 LSB before rounding, with the comparator. Supply 14.9 mA at tt, 12 mA (CI run of 20f7383)
   * - R25
     - +1 LSB on nominal devices at 12 mA at every corner
     - major
     - A step in M_TH's bias from the range lines, +2.5% a range above range 0 (almond_bias)
     - ``make sensitivity`` with groups=0 at 4, 10.5, 10.6 and 12 mA, trim at every corner
     - Before the step, the analog error on nominal devices rose from -0.15 LSB at 4 mA to +0.66 at 12 mA (tt) and +0.91 (ss_cold). CI run of 20f7383, with the step: code error 0 or +1 at every corner at 4 and 12 mA (+1 at ss_cold at both currents and at ss_hot, 4 mA), and 0 at 4, 6.6 and 12 mA on nominal devices in the 30-sample run. With the step the sensitivity bench gives an analog error of -0.00, -0.10 and -0.03 LSB on nominal devices at tt, 4, 6.6 and 12 mA (commit b0272d0, drawn cells extracted). The 12 mA crossing is not centred: 47.5% at tt in the CI run of 20f7383 and 47.26% with the dummy sides split (commit b0272d0), and neither the trim nor a narrower dummy side in segment 1 centres it within the off-side rows and the calibration (Mismatch, "The 12 mA crossing")
   * - R26
     - M_TH's bias had 4% sigma over 20 samples against the 5% row
     - major
     - delta V_BE at 96:1 in place of 16:1, the pair, mirror, level shift and flat current larger and made of several instances, a weaker MS3 in the start-up
     - the bias bench over 20 samples at ss_cold and ss_hot
     - Bias bench, schematic, 20 samples: 1.42% sigma at ss_cold (-3.1 to +2.8%), 1.02% at ss_hot (-3.0 to +1.6%); nominal -1.3 to +1.5% at the four corners
   * - R27
     - The eye window held 119 of 127 bits and missed the two edges with the most intersymbol interference
     - major
     - The pattern runs 16 bits of pre-roll, and the eye reads exactly one cyclic period (3612.8 to 3714.4 ns)
       holding every edge, after checking that the 4 UI before it repeat its last 4 UI
     - tests/test_eye.py (a waveform where only those two edges are slow), the link at every corner
     - Link at tt on the drawn cells: 50.27% and 48.10% at 4 and 12 mA against 50.05% and 47.93% with the old window; CI run of 20f7383: 47.5 to 50.5% over the corners
   * - R28
     - The start-up bench judged settling against its own final state, with 1 us ramps only
     - major
     - Each case (1 us, 100 us and 1 ms ramps, DVDD late, IMSET late) is judged at its end against an
       independent operating point: RAIL - TREP against a bench device's V_GS (30 mV), PRE2's tail against
       its set current (10%), M_TH's current against its threshold point (20%)
     - the startup bench at the four corners, the bias_startup_device fault
     - CI run of 20f7383: all five cases run through at the four corners and both currents, 4.09 us at worst (ss_hot, 4 mA). The first runs stopped on time steps too small in the bias PNP; the cause was a relaxation of the bias start-up below 1.6 V of VDD, mended in almond_bias (Design failures, "Start-up relaxation in the bias below 1.6 V"). The bias_startup_device fault is caught: 1000 us at every corner and both currents
   * - R29
     - 100 nF a side on DIN keeps RAIL rising past a 5 us reset hold, failing the trim-code row
     - major
     - Documented limit of 10 nF a side
     - whole-circuit ramp run outside the benches
     - Design failures, "Reset hold and DIN coupling"

Corners
-------

Schematic, tt run and corner run (the link at ss_hot, 8 mA from the rerun with IBIAS decoupled). Calibration takes
32 cycles everywhere.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Crossing, 4 / 8 / 12 mA (%)
     - 49.4 / - / 47.6
     - 49.7 / 49.3 / 48.9
     - 50.2 / 49.0 / 47.8
     - 49.1 / 48.7 / 49.2
   * - Eye height, 4 / 12 mA (%)
     - 97.5 / 98.2
     - 98.4 / 98.3
     - 95.2 / 96.3
     - 98.3 / 98.5
   * - Rise / fall at 12 mA (ps)
     - 127 / 158
     - 111 / 132
     - 167 / 176
     - 99 / 135
   * - Off-side share, 4 / 8 / 12 mA (%)
     - 1.37 / - / 1.25
     - 0.96 / 1.19 / 1.34
     - 2.07 / 2.36 / 2.76
     - 0.76 / 0.82 / 0.75
   * - Final code, 4 / 12 mA, and its error (LSB)
     - 15 (0) / 18 (+1)
     - 20 (+1) / 22 (+1)
     - 19 (0) / 22 (+1)
     - 11 (0) / 13 (+1)
   * - Start-up, 4 / 12 mA (us)
     - 1.94 / 2.42
     - 2.47 / 3.44
     - 3.08 / 4.76
     - 1.28 / 1.44

With the drawn cells extracted, the CI run of commit 037c229 gives crossings of 47.9 to 50.7% at these corners
and both currents, and rise and fall at 12 mA of 168 and 176 ps at ss_hot (README, Results). At 8 mA the trim code error is 0 or +1 LSB as well. The supply current at tt, 12 mA is 11.2 mA (limit 18 mA).
The slowest start-up (ss_hot, 12 mA) is set by the tail servo's output, 4.76 us against the 5 us limit.

Mismatch
--------

Six samples at tt in the CI run of commit 20f7383 give crossings of 48.3 to 50.2% at 4 mA and 46.4 to 47.9% at
12 mA, and trim code errors of -1 to +1 LSB. Thirty samples (``make mismatch`` on commit 1f0ada5) give code error
sigmas of 0.74, 0.97 and 0.78 LSB at 4, 6.6 and 12 mA, all within 2 LSB, and crossings of 45.8 to 51.1%. The budget
of the calibration across mismatch, the sensitivity run and the 30-sample run are in doc/mismatch.rst.

CPU time
--------

In the CI run of commit 20f7383 a trim run took 127 to 363 s of ngspice CPU time (``simulation_cpu_s``), longest at
ss_cold, against 198 to 353 s before the sweep became a transient. The split of the drawn core into instances made
every transient slower: in that run a link run at ss_cold took 945 s of analysis time where the CI run of 5c04801
took 232 s, and a start-up and calibration run at ss_cold 861 to 948 s. That CI run took 73.5 minutes on 8 cores,
of which the sign-off's spec step took 3412 s and its fault step 856 s, while a 4-core ``make mismatch`` run shared
the machine for its first hour; its own processes used 321 CPU minutes. The plan aims at 30 minutes, and the run is
over that.

Changes against the plan
------------------------

The design departs from the plan's third revision in these points. The first four change the architecture and
have not had a review of their own yet.

* RANGE has two bits and selects one of four V_TREF taps, while two segments serve all four codes (segment 1 is on
  for every code but 0). One tap for every range cost the 4 mA crossing at ss_hot (Design failures, "One V_TREF
  for every range").
* A servo OTA sets the reference cascodes' gate VTC so that the reference bottom sees the tail bottom's V_DS (R17),
  with a start-up follower from VTB (Design failures, "Servo start-up with VTC low").
* The replica is not segmented. M_REP has 4/3 of one segment's VCSEL-side width and runs at 2/3 of one
  segment's tail, and the IMSET gate line gives each active segment the same current, so M_REP sits at the
  VCSEL-side device's density in every range. It is eight times the first cut's M_REP, for its mismatch (R24).
* almond_sense, a block of its own, filters OUT_P and shifts it down by a slave of PRE2's tail through rsil units,
  and holds both replica drains at that level.
* The comparator has a static pre-amplifier in front of the StrongARM latch, fed from the IBIAS gate line, so
  almond_comparator has an IBIAS port (Design failures, "Comparator decisions lost to its own kick").
* The comparator's inputs pass through 2k and 0.94 pF each, so that the latch's kick sees the same impedance on
  SWREP and VOVN (Design failures, "Comparator offset from VOVN's capacitance").
* M_TH's bias steps up by about 2.5% for each range above range 0, from the range lines (R25).
* almond_top has a DONE input from almond_cal, which switches the DAC's half-LSB unit on once the search is done.
* The output devices are 126 um on the VCSEL side and 115.5 um on the dummy side in each segment.
* The current loop's op-amp has an NMOS input pair driven directly by SET and VOVN, without input level shifters.
  The current_loop bench holds SET within 0.13 mV of VOVN at every corner and current (block run).
