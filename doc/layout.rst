Layout
======

The drawn blocks come from one KLayout script, ``layout/almond_layout.py``, which places IHP's SG13G2 PCells
(library SG13_dev) and wires them with straight Metal1 and Metal2 on a fixed plan for each cell. ``make`` runs it
with ``$PYTHON_EXE`` and writes the GDS files to ``build/gds``. It draws ``almond_preamp2``, ``almond_replica``
and ``almond_output_stage``, and ``make layout-figure`` writes a picture of each to ``doc``.

The main configuration simulates the drawn cells as Magic extracts them, with one change: ``make merged`` joins
the fingers that Magic writes as separate devices back into the schematic's devices (``layout/merge_fingers.py``),
as LVS joins them, and keeps every wiring capacitor. Where the schematic makes one device of several instances on
the same nets, because the kit draws each instance's length on its own, the fingers are dealt out to those
instances by their finger counts and take their names, so the extracted netlist draws mismatch as the schematic
does and a bench can probe a device by the schematic's name. The joined netlists go to ``build/merged`` and are named in
``signoff/almond.toml`` by each cell's ``extracted`` key.

The kit's KLayout deck, which the sign-off runs, does not flag two of the kit's rules on these cells. It checks
M1.f to M5.f (0.6 um of space beside a line wider than 10 um, over a parallel run of more than 10 um) as a separation
between the layer and its own wide part, which finds nothing when both lines are wide. It checks LU.b (every part of
N+Activ outside NWell within 20 um of a ptap) by dropping only a shape with no part that near, so a long row with
one end near a tie passes. ``tests/test_layout_rules.py`` checks both as the rule text gives them on all three cells,
and on two made-up layouts each, one that breaks the rule and one that meets it. ``make test`` runs it.

.. image:: almond_preamp2.png
   :alt: almond_preamp2 as drawn, resistor row on top, pair and replica below it, tail slaves at the bottom

almond_preamp2
--------------

The cell is 237 um wide and 48 um high. From the top down it holds the RAIL bus, one row of rsil units, the pair
and the swing replica's device, and the two tail slaves inside a ring of ptap1 strips.

All 51 rsil units (4u x 15.22u) and two dummies sit in one row at a 4.4 um pitch, so R_L of both sides, the replica's ladder and
the two parts of its tap see the same gradient. The slots are counted from the cell's axis, and every group is
centred on it, so a linear gradient along the row moves all four groups alike and leaves the 29/41 tap and the ratio
of R_L to the ladder where the schematic has them.

=================== ======= ===============================================================
Group               Units   Slots, in series order from the RAIL end
=================== ======= ===============================================================
R_L to G_P          5       -7, -2, 1, 3, 5
R_L to G_N          5       7, 2, -1, -3, -5
Ladder above SWREP  29      24 down to -24, skipping the other groups' slots
Ladder below SWREP  12      -25, -21, -17, -13, -9, -4, 4, 9, 13, 17, 21, 25
Dummies             2       -26 and 26, both ends on RAIL
=================== ======= ===============================================================

Each unit's head has a short Metal1 stub to a Metal2 track above or below the row. Each group has a track of its
own on each side, and its series links alternate between the two sides, so no two links of a track overlap. The
lower part of the ladder runs left to right, so DREP leaves at slot 25, next to the replica's drain. G_P and G_N
leave at slots 5 and -5 and drop straight onto the drain buses of the pair, which keeps the two gate lines short
and mirror images of each other.

The pair is two 41-finger devices, the IN_N side mirrored so that both put their drains towards the axis. On every
device the sources and drains are gathered by two Metal2 straps over the fingers, the lower one over the source
strips and the upper one over the drain strips, and the gate fingers are tied by a poly bar with one contact each
under the device. The pair's drain straps continue above the device as the G_P and G_N buses. Six Metal2 risers take
TAIL from the pair's source straps down to the tail slave's drain strap. The swing replica's device sits to the
right of the pair, with its gate bar tied to RAIL at the cell's right edge, and its tail slave sits under it on the
same VG_D bar as the main tail. The tail slaves' source straps run down to the bottom ptap1 strip, which is also
VSS. The ptap1 ring keeps every NMOS within 7 um of a tie and is the cell's only ground. The tail slave is 40
fingers of 10.25u at L = 3u, which the schematic splits into eight instances, and the swing replica's tail five
single 10u fingers, one instance each.

Ports
~~~~~

====== ====== ==============================================
Port   Layer  Where
====== ====== ==============================================
IN_P   Metal1 gate bar of the left half of the pair
IN_N   Metal1 gate bar of the right half of the pair
G_P    Metal2 drain bus of the right half
G_N    Metal2 drain bus of the left half
SWREP  Metal2 track under the left end of the resistor row
RAIL   Metal2 bus above the resistor row
VG_D   Metal1 gate bar of the tail slave
VSS    Metal1 bottom ptap1 strip
====== ====== ==============================================

Sizes
~~~~~

The sizes are named constants at the top of the script (fingers, finger width and length of the pair, the tail slave
and the replica, and the rsil unit). A wider pair or tail slave needs only a new constant, since the straps, buses and
risers follow the devices. The slot lists of the resistor row hold the unit counts, and the script stops if they
disagree with them.

Verification
------------

``signoff run signoff/almond_preamp2.toml`` runs the kit's KLayout DRC deck, LVS with Magic and netgen, the
capacitance extraction, and one row on the extracted cell. The row's bench, ``benches/preamp2_swing.sp``, feeds RAIL
at 1.7 V from a source and VG_D from a 20u/1u diode carrying 140 uA, switches the inputs fully each way (0.6 V), and
compares sqrt2 (RAIL - SWREP) with the swing of G_P. The figures below are from that run.

======================== ==================================================
Check                    Result
======================== ==================================================
DRC                      no violation (antenna and density rules not run)
LVS                      56 devices and 8 ports match
Area                     5204.6 um\ :sup:`2`
Wiring capacitance       449.4 fF over all nets
Swing replica error      +0.030% (tt), +0.030% (ss_cold), +0.045% (ss_hot), +0.030% (ff_cold), limit +-0.3%
======================== ==================================================

The error is mostly the tap itself, since 29/41 is 0.03% above 1/sqrt2. The script takes about 0.6 s, DRC 6 to 11 s
(the longer with other runs on the machine), LVS 1 to 2 s and extraction 1 to 2 s.

The extracted wiring on the nets that switch is about 30 fF on each of G_P and G_N, 29 fF on each input and 106 fF on
TAIL. On TAIL, 35 fF goes to VSS, 19 fF to each gate line and 18 fF to VG_D, most of it between neighbouring source
and drain strips of the fingers.

In the whole driver
~~~~~~~~~~~~~~~~~~~

``signoff/almond.toml`` gives almond_preamp2 its layout, so every bench of the main configuration simulates the
extracted cell and the schematic's wire loads are gone. The link bench at tt, schematic against extracted PRE2 (all
other blocks schematic), from ``signoff sim signoff/almond.toml link --corner tt --samples 0 --at imod=...`` with and
without ``--schematic``:

========= ===================== ===================== ===================== =====================
I_M       Crossing              Rise                  Fall                  Final code
========= ===================== ===================== ===================== =====================
4 mA      45.9% / 45.6%         96 / 94 ps            142 / 137 ps          13 / 13
12 mA     50.3% / 50.1%         129 / 125 ps          158 / 153 ps          15 / 15
========= ===================== ===================== ===================== =====================

At ff_cold, 4 mA the crossing went from 46.1% to 45.7%. We looked for the cause of the 0.3 point drop by rerunning
the ff_cold deck outside signoff with groups of PRE2's extracted capacitances removed. Taking out TAIL's, the gate lines' or the
inputs' each lowered the crossing by another 0.1 to 0.3 points, so no single group of wiring accounts for it, and
it is of the size that small changes in PRE2 give this eye.

almond_replica
--------------

.. image:: almond_replica.png
   :alt: almond_replica as drawn, tail copy and sink at the bottom, matched row in the middle, cascode on top

The cell is 229 um wide and 40.9 um high (9352 um\ :sup:`2`). From the bottom up it holds the tail copy and its
cascode (200 fingers each), the matched row of M_REP and M_TH, and M_REP's cascode (176 fingers), all inside one
ring of ptap1 strips. M_TH's six sinks stand beyond the left end of the rows and its six PMOS sources beyond the
right end. The ring is the cell's only ground.

Matched row
~~~~~~~~~~~

RAIL - VOVN is M_REP's V_GS less M_TH's, so any difference in vth between the two devices goes straight into the
measured overdrive. We split M_TH into two halves of 24 fingers and placed them either side of M_REP's 16, which
puts both centroids on the row's axis, and a linear gradient along the row moves both devices alike. The schematic
makes M_REP 16 and M_TH 48 single-finger instances, and the extracted netlist deals the drawn fingers to them.

========== ======= ============ ====================================================
Position   Fingers Finger width Device
========== ======= ============ ====================================================
Left end   1       11 um        dummy, gate and both strips on TREP
           24      11 um        M_TH, left half
Centre     16      10.5 um      M_REP
           24      11 um        M_TH, right half
Right end  1       11 um        dummy, gate and both strips on TREP
========== ======= ============ ====================================================

Only M_TH's fingers reach the row ends, so both dummies have M_TH's width. They share their inner strip with the
neighbouring half, so the outer fingers of M_TH see the same poly pitch as the inner ones. M_REP is a separate PCell
0.4 um from each half, because the PCells space their contacts by 0.34 um on a 10.5 um finger and 0.345 um on an
11 um finger, and a shared strip would overlap the two sets of contacts. The row is symmetric about M_REP's middle
strip, so the gaps do not move M_TH's centroid.

Three Metal2 straps run along the row. The lowest gathers every source strip and the dummies on TREP, the middle one
M_TH's drains (DTH), and the top one M_REP's drains (DREP), over M_REP only. The TREP strap reaches left to the
sinks' drain strap, and three short risers take it down to the drain strap of the tail copy's cascode, so TREP is
two straps and the risers between them. DREP rises to the cascode's source strap in two 2 um risers, because a strap
over 5 um wide would need 0.6 um of space to the DTH strap. M_TH's two gate bars lie under the row and are joined in Metal1 under M_REP as VOVN, and
M_REP's gate bar lies above the row as RAIL.

Other devices
~~~~~~~~~~~~~

The tail copy is drawn as in almond_preamp2's tail slave. Its bottom device sits on the bottom ptap1 strip with its
source strap taken down to it, and a Metal2 sheet joins its drain strap to the cascode's source strap (TBR). M_TH's
sinks (six fingers of 10u/4u) stand left of every row, their drains on the TREP strap and their sources taken down
to the bottom strip by a riser outside them. The cascode of M_REP sits above the row, its drain strap carrying VDD to
the right edge and down to the PMOS sources (six fingers of 10u/2u) and their ntap1, which share one n-well right of
every row. The PMOS drains join the end of the DTH strap.

The schematic lost its four wire loads. LVS merges the two halves of M_TH and the schematic's instances of every
device, and drops the two shorted dummies.

Ports
~~~~~

====== ====== ==============================================
Port   Layer  Where
====== ====== ==============================================
RAIL   Metal1 gate bar above M_REP
VOVN   Metal1 gate bar under the row
TREP   Metal2 lowest strap of the row
DTH    Metal2 middle strap of the row
DREP   Metal2 top strap of the row, over M_REP
VCG    Metal1 gate bar of the cascode
IMSET  Metal1 gate bar of the tail copy's bottom device
VTC    Metal1 gate bar of the tail copy's cascode
VPTH   Metal1 gate bar of the PMOS source
VNTH   Metal1 gate bar of the sink
VDD    Metal2 drain strap of the cascode
VSS    Metal1 bottom ptap1 strip
====== ====== ==============================================

Verification
~~~~~~~~~~~~

``signoff run signoff/almond_replica.toml`` runs DRC, LVS, the extraction and one row on the extracted cell. The
row's bench, ``benches/replica_ov.sp``, holds RAIL at 1.8 V and VTC at 1.5 V, feeds IMSET with 40 uA through a
reference unit of the output stage (so the tail copy carries 2.67 mA), and biases M_TH at its threshold point,
0.1 uA/K x (T - 45 K), through a PMOS and an NMOS diode of the bias block's sizes. Two high-gain loops hold DREP
and DTH 0.8 V above TREP. The bench compares RAIL - VOVN with V_GS - vth of a 21u/0.45u reference device without
mismatch at M_REP's node voltages. The figures below are from that run.

======================== =====================================================================
Check                    Result
======================== =====================================================================
DRC                      no violation (antenna and density rules not run)
LVS                      7 devices and 12 ports match
Area                     1050.5 um\ :sup:`2`
Wiring capacitance       147.9 fF over all nets
Replica error            -0.30% (tt), -0.96% (ss_cold), -0.21% (ss_hot), -0.96% (ff_cold), limit +-1.5%
======================== =====================================================================

The script takes about 0.7 s for both cells, DRC 6 to 10 s, LVS and extraction about 1 s each, and the four corners
of the row 4 to 6 s. The schematic gives the same errors within 0.01 points.

The extracted wiring of the replica's sensitive nodes, with the schematic's former wire loads:

====== ========= ========== ====================================================
Net    Extracted Schematic  Largest parts
====== ========= ========== ====================================================
TREP   30.1 fF   20 fF      9.9 fF to TBR, 8.4 fF to DTH, 2.9 fF to VOVN
DREP   29.8 fF   15 fF      19.3 fF to VDD, 6.3 fF to VCG
DTH    12.3 fF   15 fF      8.4 fF to TREP, 2.1 fF to VOVN
VOVN   10.4 fF   20 fF      4.8 fF to VSS, 2.9 fF to TREP, 2.1 fF to DTH
====== ========= ========== ====================================================

Most of DREP's is the cascode's alternating source and drain strips, and most of TREP's to TBR is the same inside the
tail copy's cascode.

In the whole driver
~~~~~~~~~~~~~~~~~~~

``signoff/almond.toml`` gives almond_replica its layout, so every bench of the main configuration simulates the
extracted cell. The trim bench, from ``signoff sim signoff/almond.toml trim --corner C --samples 0 --at imod=...``
with and without ``--schematic``, gives the same figures on both netlists (schematic / extracted, where the
extracted runs also have almond_preamp2 extracted):

================ ============== ================== ================= ========= ==========
Run              Replica error  M_REP's V_DS error M_TH's V_DS error Best code Final code
================ ============== ================== ================= ========= ==========
tt, 4 mA         -0.109% both   4.2 / 4.2 mV       10.0 / 10.0 mV    15 / 15   15 / 15
tt, 12 mA        +0.641% both   10.6 / 10.6 mV     15.1 / 15.1 mV    17 / 17   18 / 18
ss_hot, 4 mA     +0.043% both   3.8 / 3.7 mV       9.3 / 9.3 mV      19 / 19   19 / 19
================ ============== ================== ================= ========= ==========

The replica's three loops hardly moved. At tt, 4 and 12 mA the extracted cell gives phase margins of 88.5 and
88.4 degrees (rail_loop), 88.2 and 88.2 degrees (drain_loop) and 69.2 and 70.4 degrees (diode_loop), each within
0.1 degree of the schematic. The start-up bench settles in 1.83 and 2.32 us, against 1.82 and 2.33 us on the
schematic.

The extracted cell has no M_REP instance to probe, so the bench reads M_REP's current from a copy without mismatch
at M_REP's node voltages. On the schematic at tt, 4 mA the copy and the old probe of M_REP both read 334.144 uA, and
rep_current_error_pct is 0.295%.

The extracted netlist has one device for every finger (85 against the schematic's 7), which doubles the time of the
trim bench's 32-code sweep. At tt, 4 mA the whole bench took 375 s of CPU time as extracted and 125 s on the
schematic, and with only almond_preamp2 extracted it took 211 s. The 12 mA and ss_hot runs took 332 and 330 s as
extracted, against 124 and 111 s on the schematic. Rerun outside signoff on an earlier placement with the same devices, the
sweep at tt, 4 mA took 329 s as extracted, 324 s without the two dummies, and 151 s with the fingers merged back into
the schematic's devices and Magic's capacitors kept.

almond_output_stage
-------------------

.. image:: almond_output_stage.png
   :alt: almond_output_stage as drawn, the two segments on top, the small devices under them, the decoupling at the bottom

The cell is 241 um wide and 276 um high, and most of it is decoupling. The two segments stand side by side as
mirror images about the cell's axis, segment 0 on the left. Each segment is a column with, from the bottom up, six
rows of its tail bottom device (50 fingers of 6u each), two rows of its tail cascode (50 fingers of 4u each), and
its pair. The dummy-side cascode sits on the axis above both pairs. Under the columns lie a routing channel, one row
of the 26 small devices (reference units, segment switches, cascode bias, servo and follower) and two rows of
cap_cmim.

Each pair is laid out as A B A: the dummy-side device (11 fingers) in the middle and the VCSEL-side device in two
halves of 6 fingers on either side, so the two sides of a segment share one centroid and a gradient moves them
alike. All three devices of a pair have their sources on one Metal2 strap (TAIL or TAIL1). Four Metal3 stripes, 1.5
um each, take TAIL straight down to the drain straps of the tail cascode under the pair, so TAIL and TAIL1 are
short and exact mirror images of each other.

The gate lines run under the pairs as two Metal1 tracks across both segments. The VCSEL-side gate bars join G_P
directly, and each dummy-side gate bar drops to G_N through a short Metal2 jumper over G_P. OUT_P is a Metal3 bus
over the drain halves of the pairs, 6.5 um high, with vias only onto the VCSEL-side straps. The dummy-side drains
rise under it to the DUM bus (Metal2, 6 um), which feeds the source of the dummy-side cascode, and OUT_N leaves
from that cascode's drain strap, 18.6 um wide. The cascode's source and drain straps are both over 10 um wide and
stand 0.6 um apart (M2.f). At the kit's DC limits of 1 mA/um for Metal1 and 2 mA/um for Metal2 and Metal3, these
widths carry 12 mA on OUT_P, OUT_N, DUM and each TAIL. The VSS bus under the columns is 6.2 um of Metal2 for the
same reason.

Through the tail rows, Metal3 stripes on a 2.75 um pitch alternate between VSS, which joins the sources of the
bottom rows to the VSS bus, and TB, which joins their drains to the cascode sources. The gate bars of the bottom
rows reach IMSET on a Metal2 line along the column's outer side, and those of the cascode rows reach VTB (VTB1 for
segment 1) on a second line beside it. The small devices put every source and drain contact column and their
gate on its own Metal2 stub up into the channel, where each net has one Metal3 track. The capacitors' top plates
come up to their tracks in Metal4, and their bottom plates are joined in Metal5 and reach VSS through a Metal4
line on the axis.

The ptap1 strips run under the columns, along both sides and down the axis of the tail rows, across each column
under its fourth bottom row and over its cascode rows, beside the pairs on the axis, and over the NMOS part of the
small-device row. The strips across a column lie inside its thick oxide and join the axis and side ties in Metal1;
the gap under the fourth bottom row is 3.4 um, against 2 um between the others, to hold one. The tie beside the
pairs is reached by a Metal2 riser and runs on up to 1.5 um under the dummy-side cascode. So every part of the NMOS
active area lies within 20 um of a tie (LU.b). The PMOS part sits in its own n-well with an ntap1 strip tied to
VDD. VSS is the only ground.

Ports
~~~~~

============== ====== ==============================================
Port           Layer  Where
============== ====== ==============================================
OUT_P          Metal3 bus over the pairs' drains
OUT_N          Metal2 above the dummy-side cascode
G_P, G_N       Metal1 tracks under the pairs
VCASN          Metal1 gate bar of the dummy-side cascode
VSS            Metal2 bus under the columns
IMSET, VTC,    Metal3 channel tracks
VTC_REF, VBN,
VBP, VDD,
RANGE0_H,
RANGE0_L,
RANGE1_H,
RANGE1_L
============== ====== ==============================================

Sizes
~~~~~

Every W, L and finger count is the schematic's. The tails are split into rows of 50 fingers, which LVS merges as
parallel devices, and each 81.6u decoupling square of the first schematic is two 57.7u squares, because the kit
allows at most 5625 um\ :sup:`2` in one MIM device (MIM.g). The small devices are listed with their nets in
``STAGE_SMALL_DEVICES``, and the channel's track order in ``STAGE_TRACKS``. The script stops if the small-device row
grows past the IMSET lines or if two capacitor drops come closer than 3 um.

Verification
~~~~~~~~~~~~

``signoff run signoff/almond_output_stage.toml`` gives SIGNOFF PASS, and the table's figures are from its run on
commit 8f5cffb. Its row, on ``benches/output_tail.sp``, holds the gates at 1.87 V, which puts TAIL at 0.79 V as in
the whole driver at tt, 4 mA, takes OUT_P and OUT_N from VDD through sense sources, VCASN 0.3 V below VDD, VBN and
VBP from diodes at 50 uA and IMSET from 40 or 120 uA, and compares OUT_P + OUT_N with 100 IMSET in range 0 and
range 3. The bench starts its operating point from a ``.nodeset`` near the balance point, because from zero the
cold corners took about 3 minutes each.

======================== ==================================================
Check                    Result
======================== ==================================================
DRC, kit's deck          no violation (antenna and density rules not run)
M1.f to M5.f, LU.b       no violation (tests/test_layout_rules.py)
LVS                      122 devices and 16 ports match
Area                     66600 um\ :sup:`2`
Wiring capacitance       1824 fF over all nets
Tail current error       -0.38% to +0.38% over the 16 points, limit +-1%
======================== ==================================================

The worst points are +0.38% at ss_hot, 120 uA, range 0 and -0.38% at ff_cold, 40 uA, range 3. The script takes
about 1 s for both cells, DRC 11 to 25 s (the longer with other runs on the machine), LVS 4 to 5 s and extraction
3 s. One whole run takes about 1.5 minutes on one core.

The extracted wiring on the nets that switch (same run) is 95 fF on each of TAIL and TAIL1, 41 fF on G_P, 41 fF
on G_N, 53 fF on OUT_P, 28 fF on OUT_N and 79 fF on DUM. Of TAIL's, 46 fF goes to TB, mostly between the
alternating source and drain strips of the tail cascode's 100 fingers, and 12 to 13 fF each to OUT_P and VTB. Most
of the 1824 fF sits on the DC nets of the tail rows (IMSET 616 fF, TB 371 fF and TB1 353 fF), which the decoupling
dwarfs.

In the whole driver
~~~~~~~~~~~~~~~~~~~

``signoff/almond.toml`` gives almond_output_stage its layout, and the schematic has lost its wire loads. The link
bench at tt, schematic against extracted output stage (PRE2 extracted in both, all other blocks schematic), from
``signoff sim signoff/almond.toml link --corner tt --samples 0 --at imod=0.004,0.012`` on this configuration and on
the one before the stage was drawn:

========= ===================== ===================== ===================== ===================== ============
I_M       Crossing              Rise                  Fall                  Off-side share        Final code
========= ===================== ===================== ===================== ===================== ============
4 mA      49.4% / 50.3%         98 / 93 ps            136 / 131 ps          1.37% / 1.37%         15 / 15
12 mA     47.6% / 48.2%         127 / 117 ps          158 / 151 ps          1.25% / 1.25%         18 / 18
========= ===================== ===================== ===================== ===================== ============

The extracted stage gives crossings 0.6 to 0.9 points higher and edges 5 to 10 ps faster, although TAIL carries
94 fF of wiring against the 40 fF that the schematic assumed. The devices account for it. Magic writes every finger
as a device of its own with ``pre_layout=0``, with which the kit's model drops its own allowance for overlap and
fringe capacitance, since the extraction is meant to supply it. In a small deck run outside signoff at tt, with one 126u
VCSEL-side device at the gate 1.87 V, source 0.79 V and drain 1.5 V, the drain-to-gate transcapacitance was 170 fF
as one 12-finger device and 96 fF as twelve fingers written as extracted, and the gate capacitance 220 fF against
206 fF.

The extracted netlist renumbers the devices, so a bench can no longer read one of the stage's devices by its
schematic name. ``benches/full_switch.sp`` does (``@n.xdut.xout.xmp`` and ``@n.xdut.xout.xmtc`` for V_DS and
V_DSsat) and stops with "no such device" on the extracted stage. Node voltages such as ``v(xdut.xout.tail)`` and
``v(xdut.xout.tb)`` keep their names and still work.

Magic also writes every finger as a device, so the stage grows from 43 devices to about 900 in the extracted
netlist. The transient benches hardly notice (the link bench took about 7 minutes either way), but the trim
bench's DC sweep of the 32 codes at both polarities, which starts every point with dynamic gmin stepping, took
1089 s at tt, 4 mA on its own, where the whole schematic trim run took 3.5 minutes.
