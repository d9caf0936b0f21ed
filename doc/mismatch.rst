Mismatch
========

The trim code is only as good as the match between the devices that measure the overdrive and the ones that
carry the signal. We budget that match with a sensitivity run, and check it with a 30-sample run of the whole
driver. Both run outside CI. CI itself runs six fixed-seed samples at tt for the crossing_mismatch and
trim_code_mismatch rows.

How the kit draws mismatch
--------------------------

The hv MOS mismatch library draws each instance's threshold with a sigma of 7 mV / sqrt(W L) (4.5 mV for PMOS, W
and L in um), and its length and width with 3 nm each, whatever the instance's area or finger count. At L = 0.45 um
a 3 nm longer gate raises vth by about 1.3 mV and lowers beta by 0.67%. A matched device drawn as one instance of
many fingers therefore never gets better than one draw of its length, which is why doubling M_REP in the first cut
changed nothing (Design failures, "One length draw for a whole matched device"). rppd and rsil draw their sheet
resistance per instance too (1.5% for rppd).

So every matched device is now made of several instances, and ``layout/merge_fingers.py`` deals the drawn fingers
back to the schematic's instances, so that the extracted netlist draws them apart as well.

==================================== ============================ ===========================================
Device                               As drawn before              Now
==================================== ============================ ===========================================
M_REP                                21u, one instance            16 instances of 10.5u (8 times the current)
Replica tail copy                    150u/0.5u, one instance      20 instances of 60u/0.5u
M_TH                                 88u, one instance            24 instances of 22u, six source and sink units
Output segment tail                  1800u/0.5u, one instance     20 instances of 90u/0.5u
VCSEL-side device                    one instance                 12 single-finger instances
Dummy-side device                    one instance                 11 single-finger instances
PRE2 tail slave, swing replica tail  410u/1u and 50u/1u           8 of 51.25u/3u and 5 of 10u/3u
PRE1 pair                            one instance a side          16 instances a side
R_L and the swing replica's ladder   rsil 2u x 7u                 rsil 4u x 15.22u, same resistance
PRE1 loads                           one rppd each                two in series, twice in parallel
==================================== ============================ ===========================================

Sensitivity
-----------

``make sensitivity`` (``benches/sensitivity.py``) finds the balance point of the output pair, reads the replica's
overdrive and the device's own V_GS - V_TH there, and the swing and the swing replica's figure at codes 15 to 17.
From those it works out the code the search would settle on and the sweep's best code, both unrounded. It then
moves one group at a time by the one-sigma draw of the group's mean (each instance by its own sigma over sqrt(n))
in threshold, and then in length, and prints the shift of the code error. The table comes from its run at tt on
commit b0272d0, drawn cells extracted, in LSB (``signoff sim benches/sensitivity.toml sensitivity --corner tt
--samples 0 --at imod=0.004,0.0066,0.012``). The first column was run on the design of commit 0554297, with its
output stage already split into three VCSEL-side and six tail instances.

=============================== ============== ============== ============== ==============
Group                           Before, 4 mA   4 mA           6.6 mA         12 mA
=============================== ============== ============== ============== ==============
M_REP                           0.71, 1.17     0.25, 0.29     0.28, 0.30     0.21, 0.26
Replica tail copy               0.52, 0.66     0.18, 0.15     0.20, 0.15     0.16, 0.15
M_TH                            0.35, 0.80     0.14, 0.16     0.16, 0.17     0.12, 0.13
Segment 0 tail                  0.15, 0.28     0.15, 0.15     0.16, 0.16     0.13, 0.15
Swing replica tail              0.54, 0.31     0.18, 0.05     0.19, 0.05     0.17, 0.05
VCSEL-side device, segment 0    0.00, 0.30     0.00, 0.15     0.08, 0.07     0.06, 0.08
VCSEL-side device, segment 1    idle           idle           0.08, 0.09     0.06, 0.07
Dummy side, segment 0           not run        0.00, 0.00     0.08, 0.09     0.06, 0.07
Dummy side, segment 1           idle           idle           0.08, 0.09     0.06, 0.08
PRE2 tail slave                 0.19, 0.31     0.07, 0.04     0.07, 0.04     0.06, 0.04
M_TH source and sink units      0.06, 0.03     0.02, 0.01     0.02, 0.01     0.02, 0.01
Segment 1 tail                  idle           idle           0.00, 0.00     0.00, 0.00
Total of the groups (rms)       2.0            0.60           0.66           0.55
=============================== ============== ============== ============== ==============

Each cell gives the threshold draw first and the length draw second; the swing replica's own device adds 0.01 or
less. The rms total leaves out the comparator (0.62 mV sigma, 0.19 LSB at 4 mA, 0.21 at 6.6 mA and 0.16 at 12 mA,
since 1 mV at its inputs is sqrt2 mV of swing), the rsil units (0.07%, from the swing_replica row over 100 samples)
and M_TH's bias chain (0.10 to 0.14 LSB, see below), which the run does not move. With those the sum is about 0.64,
0.70 and 0.58 LSB.

The dummy sides matter only with both segments on. The trim bench's truth is segment 0's device at the balance of
the summed currents, so a pair offset in segment 1 holds segment 0 off its own balance, and so does segment 0's
own dummy. Each dummy side was one instance of 11 fingers until commit b0272d0. In a run of this bench at 6.6 mA
on a working copy of commit 93ab645 with segment 1's dummy side narrowed to 108u ("The 12 mA crossing" below), the
one length draw of segment 0's dummy side moved the code by 0.29 LSB and that of segment 1's by 0.30 (Design
failures, "One length draw on each dummy side"). As 11 single-finger instances each they move it by 0.09.

M_REP is still the largest term. Its length term only falls with more instances, and each instance is one finger at
the output device's current density, so more of it costs supply current: 16 instances take 4 mA at I_M = 12 mA,
and the supply current is 14.9 mA there (tt, link bench, extracted, CI run of 20f7383).

M_TH's bias
-----------

M_TH sits at its threshold point, so an error x in its bias current moves its V_GS by n U_T ln(1 + x), about
0.1 LSB at 4 mA for each percent. The first bias chain had 3.2% sigma at ss_cold and 2.1% at ss_hot over 20
samples, with samples out to -7.6 and +7.6% (bias bench, schematic). The level shift and the pair now work on a
96:1 delta V_BE in place of 16:1, so their offsets count about half as much, and the NMOS mirror, the pair, the level
shift and the flat current are larger and made of several instances. Over the same 20 seeds the bias now has 1.42%
sigma at ss_cold (-3.1 to +2.8%) and 1.02% at ss_hot (-3.0 to +1.6%), and the nominal mth_bias row stays within
-1.3 to +1.5% at the four corners (``signoff sim signoff/almond.toml bias --corner ss_cold,ss_hot --samples 20``).
The largest term left is the IBIAS diode that every NMOS sink in the IP shares.

Systematic error
----------------

On nominal devices the replica read the overdrive high by an amount that grew with the range, because each
range takes a lower V_TREF tap and so a lower TREP. The analog code error (``make sensitivity`` with
``--at groups=0``, drawn cells extracted, before the step below) was:

=========== ======= ========= ========= =========
I_M         tt      ss_cold   ss_hot    ff_cold
=========== ======= ========= ========= =========
4 mA        -0.15   +0.33     +0.01     +0.03
10.5 mA     +0.46   +0.76     +0.59     +0.56
10.6 mA     +0.64   +0.89     +0.77     +0.72
12 mA       +0.66   +0.91     +0.73     +0.75
=========== ======= ========= ========= =========

and at tt +0.12 at 6.5 mA, +0.10 at 6.6 mA and +0.21 at 8.5 mA. Raising M_TH's bias lowers the reading by
n U_T ln(1 + x), so the bias block now adds a step to M_TH's bias from the range lines: +2.5% in range 1, +5.1% in
range 2 and +7.7% in range 3 at tt (+2.7, +5.4 and +8.2% at ss_cold), from switched stacks of small mirror units
(bias bench, ``--at range=0,1,2,3``). Over 20 samples the range 3 step varies by 0.035% at most.

The 12 mA crossing
------------------

On nominal devices the 12 mA crossing sits at 47.5 to 47.7% at tt (link bench in the CI run of c2332c3, and the runs
below), and the trim code cannot move it. With the code held (``link_code``, tt, 12 mA, drawn cells extracted,
``signoff sim`` on commit 9242f3d) the crossing was 47.69, 47.50, 47.28 and 47.00% at codes 13, 16, 19 and 22, about
-0.07 points per LSB, while the off-side share fell from 1.96 to 0.82%. The slow edge is the fall, 141 ps against
115 ps for the rise. Narrowing the dummy side from 115.5u to 105u (ten fingers, schematic, codes 16 and 17) raised the
crossing by 1.6 points at 4 mA (49.7 to 51.3%) and by 1.2 at 12 mA (47.7 to 48.9%), but raised the off-side share by
0.75 and 0.87 points (1.29 to 2.05% and 1.37 to 2.25%). At ss_hot, 12 mA, where the share is 2.90% now, that would
break the 3% row, so the change was not kept.

Narrowing only segment 1's dummy side, which only the ranges from 6.5 mA up use, was tried next, on working copies
of commit 93ab645 (``signoff sim``, link and full_switch at 12 mA). At ss_hot, where both off-side shares sit near
3%, a narrower dummy side leaks less with the VCSEL side on and lets the VCSEL side leak more with it off:

=============================== ========= ========= ========= ========= =========
Segment 1's dummy side          115.5u    108.5u    107.5u    105u      94.5u
=============================== ========= ========= ========= ========= =========
Crossing, ss_hot (%)            47.94     48.37     48.43     48.57     49.22
Dummy's share, link (%)         2.90      2.83      2.82      2.80      2.70
VCSEL side's off share (%)      2.49      2.84      2.90      3.05      3.85
dummy_share_dc (%)              3.06      2.98      2.97      2.95      2.83
=============================== ========= ========= ========= ========= =========

(output stage from its schematic; 108.5u and 107.5u as ten fingers, 105u and 94.5u as ten and nine of 10.5u).
Drawn at 108u (ten fingers of 10.8u) and extracted, the crossing at tt, 12 mA rose from 47.51 to 47.97%,
dummy_share_dc at ss_hot was 2.98% and met, the link's off-side share there 2.87%, and the six samples of
crossing_mismatch (tt, 12 mA) gave 46.74 to 48.19%, still below 47%. The change was not kept, because it moved the
calibration: with both segments on, segment 1's built-in pair offset holds segment 0 off its own balance, and the
sensitivity run's nominal code error at 6.6 mA went from -0.10 to +0.85 LSB. The trim bench's truth is segment 0's device at the balance of the summed
currents, and the replica copies a symmetric segment, so the two part by that offset.

Splitting the dummy sides into single-finger instances (Sensitivity, above) lowered the nominal crossing at tt from
49.71 to 49.34% at 4 mA and from 47.51 to 47.26% at 12 mA (link bench, drawn cells extracted, commits 93ab645 and
b0272d0), through the kit model's larger source capacitance for single-finger instances (Design failures, "One
length draw on each dummy side"). The 12 mA crossing is not centred.

Thirty samples
--------------

``make mismatch`` runs the link and trim benches at tt with 30 fixed-seed samples at 4, 6.6 and 12 mA, with the
drawn cells extracted, and prints the summary of ``almond/mismatch_summary.py``. Three runs were made outside CI:

* the link and trim on commit 1f0ada5, on 4 of the 8 cores (about two hours);
* the trim alone on commit 93ab645, whose trim bench also prints the code points before rounding. Its circuit is
  that of 1f0ada5 but for the bias block's start-up devices, and its whole code errors came out with the same
  counts at each code;
* the trim alone on commit b0272d0, with the dummy sides split (``signoff sim signoff/almond.toml trim --corner tt
  --samples 30 --at imod=0.004,0.0066,0.012``, 5 cores, 46 minutes). The link was not run again.

The code error is the search's whole code less the sweep's best whole code. The analog error is the same before
rounding: the code at which the swing replica's figure meets sqrt2 times the replica's overdrive less the code at
which the real swing meets sqrt2 times the device's own, both by linear interpolation between codes. It leaves out
the comparator, so the rest (last row) is the comparator's offset and the rounding of both ends. Sigmas are sample
standard deviations over the 30 samples.

=========================================== ============= ============= =============
Trim, commit 93ab645 (as 1f0ada5)           4 mA          6.6 mA        12 mA
=========================================== ============= ============= =============
Code error, samples at -2/-1/0/+1/+2        1/4/17/8/0    2/11/10/6/1   1/7/15/7/0
Code error, mean and sigma (LSB)            +0.07, 0.74   -0.23, 0.97   -0.07, 0.78
Analog error, mean and sigma (LSB)          -0.18, 0.67   -0.33, 0.91   -0.20, 0.70
Analog error, worst (LSB)                   -1.46         -1.89         -1.45
Comparator and rounding, sigma (LSB)        0.53          0.51          0.50
=========================================== ============= ============= =============

=========================================== ============= ============= =============
Trim, commit b0272d0 (dummy sides split)    4 mA          6.6 mA        12 mA
=========================================== ============= ============= =============
Code error, samples at -2/-1/0/+1/+2        1/5/14/9/1    2/6/13/9/0    0/7/13/10/0
Code error, mean and sigma (LSB)            +0.13, 0.86   -0.03, 0.89   +0.10, 0.76
Analog error, mean and sigma (LSB)          +0.12, 0.70   +0.00, 0.80   +0.08, 0.65
Analog error, worst (LSB)                   -1.82         -2.08         -1.37
Comparator and rounding, sigma (LSB)        0.45          0.37          0.32
=========================================== ============= ============= =============

================================== ============ ============ ============
Link, commit 1f0ada5               4 mA         6.6 mA       12 mA
================================== ============ ============ ============
Crossing, lowest to highest (%)    47.83-51.10  46.51-49.61  45.79-48.86
Crossing, mean and sigma (%)       49.45, 0.89  48.05, 0.79  47.23, 0.77
Samples outside 45 to 55%          0            0            0
Samples below 47%                  0            4            11
Off-side share, highest (%)        1.58         2.04         1.71
Eye height, lowest (%)             92.0         92.3         93.7
================================== ============ ============ ============

Every case of both trim runs is within the trim_code_mismatch row's 2 LSB, every link case within the crossing
row's 45 to 55%, and the nominal runs give a code error of 0 at all three currents. The code error's sigma misses
the 0.7 LSB aimed at, at every current and in both runs.

The 22 instances that the split added change the draws of every device, not only of the dummy sides: a seed gives
other values to the replica and the output device as well, so the two trim runs are two independent sets of 30
samples and not a pair. At 4 mA, where the dummy sides cannot move the code (Sensitivity), the same circuit gave
0.74 and 0.86 LSB, which is the spread that 30 samples leave on a sigma (about 13% at one sigma). The split's own
gain, 0.66 against about 0.77 LSB for the groups at 6.6 mA, is therefore taken from the sensitivity run, and the
30-sample runs at 6.6 and 12 mA (0.91 to 0.80 and 0.70 to 0.65 LSB of analog error) are consistent with it without
showing it apart from the sampling.

Rounding sets a floor under the whole-code figure. The search ends on round(a + c) and the sweep on round(b), for the
analog code points a and b and the comparator's offset c in LSB, so with the code positions spread over the LSB the
two roundings add 1/12 LSB\ :sup:`2` each: a whole-code sigma of sqrt(s\ :sup:`2` + 1/6) for an analog and
comparator sigma s. The measured rest (0.32 to 0.53 LSB) stands against sqrt(1/6 + c\ :sup:`2`) = 0.44 to 0.46 LSB
for the comparator's 0.16 to 0.21 LSB. A whole-code sigma of 0.7 LSB needs s of 0.57 LSB or less; the budget of
the architecture's fourth revision, 0.55 LSB, gives 0.69. The sensitivity run with the comparator, rsil and bias
terms gives 0.64, 0.70 and 0.58 LSB at 4, 6.6 and 12 mA, so 0.76, 0.81 and 0.71 LSB of whole-code sigma are
expected, and the largest terms left are M_REP's (Sensitivity). The measured analog sigmas lie above the
sensitivity sums with the bias and without the comparator: on b0272d0 by 0.09, 0.13 and 0.09 LSB (against 0.61,
0.67 and 0.56), and on 93ab645 by 0.06 at 4 mA and 0.14 at 6.6 mA (against about 0.77 there, with the dummy sides
as one instance each; 12 mA was not run that way). The sensitivity run does not move the blocks outside the groups (the
sense block's drain loops, the rail's OTA, PRE2's pair and loads, M_TH's bias chain, which is taken from the bias
bench) and adds the groups' effects as if they were linear; which of these makes up the rest was not run.

At 6.6 mA the driver runs in range 1, with each of the two segments at 3.3 mA, the lowest current a segment carries
anywhere in the range map, so the overdrive and the LSB are smallest there (307 mV and 4.19 mV against 340 mV and
4.63 mV at 4 mA) and the same device offsets cost the most codes. The crossing across mismatch keeps the 12 mA
crossing's low centre (previous section): 11 of 30 samples at 12 mA sit below 47% in the link run of 1f0ada5.

Before the calibration-accuracy work, 30 samples gave a code error sigma of 2.0 LSB at 4 mA and 1.6 at 12 mA, and a
crossing sigma of 1.8 points at 4 mA and 1.6 at 12 mA (44.1% at worst). Most of that crossing spread was the
chain's input offset and not the trim. The balance point of the output pair, referred to the data source, moved by
10 to 16 mV between samples, and the crossing followed it at about 0.2 points per mV, because the bench's 0.2 V at
the pins with 60 ps edges turns an offset into pulse width. PRE1's pair was one instance a side, so its offset
carried one length draw of each device, and it is now 16 instances a side.

An earlier start of this run on commit 3550259, whose core was split more finely (M_TH 48 instances, the tail copy
40, the segment tails 60, PRE2's pair 41 and the dummy side 11 a side), was stopped when that split proved too slow
for CI. Its link runs gave a crossing sigma of 0.58 points at 4 mA (30 samples) and 0.41 at 12 mA (18 samples).
Splitting devices into instances moved the nominal crossing down by 1.1 points at 4 mA and 0.9 at 12 mA (tt, link
bench), of which 0.6 came from PRE1's pair, 0.4 from the dummy side and 0.2 from PRE2's pair, although the nets and
total sizes are the same; the cause was not found.
