Design failures
===============

Each entry is a fault met while building the design, with what showed it, its cause and the fix. Figures are
from schematic runs at the typical corner (tt, 3.3 V, 27 C) unless an entry says otherwise, made outside CI with
the deck named in the entry.

Rail stuck at 1.6 V
-------------------
The first operating point of the whole driver had TREP at 0.52 V against V_TREF at 1.02 V, with the rail
OTA's output parked. The NMOS gate line VBN was a port of almond_bias that nothing inside drove, so every
NMOS sink in the IP sat at 0.19 V. We removed the port. The IBIAS diode's node is now the gate line, and the
top level routes the IBIAS net to each block's VBN port.

Beta multiplier held by its own start-up
----------------------------------------
M_TH ran at 74 uA instead of the 10 to 30 uA it was sized for. The start-up pull-down MS3 (4u/1u) sat with
its gate near vth and lost to the pull-up, so START stayed at 2.45 V and MS1 injected 54 uA into the
multiplier for good. MS3 is now 40u/0.45u and the pull-up 1u/40u, and START settles at 8 mV.

M_TH measured the wrong threshold
---------------------------------
With M_TH at L = 0.9 um its vth was 40 mV above M_REP's, so RAIL - VOVN read the overdrive 130 mV low. M_TH
must have M_REP's length, because vth depends on L. It is now 88u/0.45u, four times M_REP's area.

M_TH's sink carried twice M_TH's current
----------------------------------------
The sink at TREP copied the multiplier's diode, which sits at V_DS = V_GS = 0.7 V, while the sink's drain is
at TREP near 1.0 V. In weak inversion the drain-induced shift doubled its current, and M_REP ran 16% above
I_M/20. The sink now copies a separate long-L diode (10u/4u) fed from the same PMOS leg, and M_REP is within
0.4% of the tail copy (trim bench, 4 and 12 mA).

Replica overdrive 23 mV high
----------------------------
With M_REP's drain held at the output drains' level, its V_DS was 0.34 V against the output devices' 0.68 V.
Near the saturation edge that raised V_GS by 23 mV at the same current, and the search ended six codes off the
best one. The replica's cascode now runs at a tenth of the output pair's density, which lifts DREP by about
0.7 V_OV and gives M_REP the output devices' balanced V_DS.

Tail current following the data
-------------------------------
The first tail reference was self-biased through a resistor carrying IMSET, which at 4 mA left only 0.1 V
across the tail device. In triode it made the tail a 550 ohm source, and TAIL's dip at each edge kicked the
two gate lines through the tail devices' Cgd. The zero level at 12 mA spread over 1 mA with the data pattern.
The cascode gate now comes from a wide-swing bias branch fed by a copy of IMSET, and both gate lines carry a
10 pF cap_cmim to VSS.

Crossing pulled low by the tail capacitance
-------------------------------------------
With a 3200u cascode at TAIL the crossing at 4 mA was 41 to 43%. Swapping the tail for an ideal current source
gave 54%, and adding capacitance back to that ideal tail took off about 4 points per 0.25 pF. The cascode at
TAIL is now 800u at minimum length, with the width moved to the bottom device whose drain is isolated from
TAIL, and the crossing rose to 45.8% at 4 mA and 46.3% at 12 mA (edge deck with a fixed code).

Two more points came from the drains. The dummy cascode's gate 0.6 V below VDD held DUM high enough that the dummy
device won through DIBL, and 0.3 V took the crossing at 12 mA from 42 to 48%. The VCSEL network also loads OUT_P more
than the cascode loads DUM, so the VCSEL-side device is now 10% wider than the dummy-side one (231u against 209u,
the same total), which added 1.1 to 1.6 points at every corner in the edge deck. The link bench at tt then gave
45.9% at 4 mA and 50.3% at 12 mA.

Current loop unstable at 12 mA
------------------------------
The Miller op-amp in almond_vtoi had a 5.2 kohm nulling resistor with 1 pF, so above 30 MHz its compensation
stopped working. The loop crossed unity near 300 MHz with 22 degrees of margin at 4 mA and -9 degrees at 12 mA.
The resistor is now 1 kohm and the capacitor 4 pF, which gives 76 and 68 degrees with unity gain at 13 and
20 MHz.

A loop gain that looked stable
------------------------------
A voltage-only injection between OPOUT and GSET showed the loop gain falling to 1 dB near 100 MHz and rising
again to 7 dB at 1 GHz, because the op-amp's output impedance at those frequencies is not small against the
set device's gate. Both loop benches now use Middlebrook's double injection, a voltage run and a current run.

Link bench 60 times too slow
----------------------------
The first link run took 3.5 minutes to reach 0.8 us, because ngspice takes the print step as the largest
time step when none is given, and 10 ps was written there. The transient now asks for 1 ns steps with a 10 ns
maximum, so PWL breakpoints and the truncation error set the step during the data. A whole link run takes about
2.5 CPU minutes.

Calibration that silently did nothing
-------------------------------------
The trim bench is a command, and signoff fills in $ROOT only in its own decks, so d_cosim looked for
"$ROOT/build/almond_cal_cosim.so", failed to load it, and the run went on with the logic absent. Its log line
matched none of the bench's error patterns. The bench now substitutes the path itself and fails on
"failed to load" and "cannot open".

Comparator decisions lost to its own kick
-----------------------------------------
The first comparator met its offset row on its own bench, with both inputs behind 5 kohm, but in the link bench the
search ended at code 31 at both currents. When its StrongARM tail turned on, the 256 um by 10 um input pair pulled VOVN
from 1.81 to 0.96 V and SWREP to 1.42 V, because M_TH's diode and the swing replica's rsil ladder are different
source impedances, and every decision came out 0. A static pre-amplifier now sits in front of the latch, so the large
pair draws no charge at the strobe, and the search ends on codes 13 and 15 at tt (Calibration comparator, Circuit).

Comparator bench stopping at a strobe edge
------------------------------------------
One of 20 mismatch samples stopped with a too small timestep at node CMP_CLK, a different sample in each of two runs.
The comparator now carries a 20 fF wire load on CMP_CLK, and its bench drives the strobe with 2 ns edges through 1k.
Once the comparator's inputs got their 2k and 0.94 pF filters, two of the 20 samples at tt stopped so again at the
fine pass's last strobe edge (15.05 us, CI run of c2332c3), and with the fine pass ending at 15.0 us a third sample
stopped at 10.85 us. The bench's maximum step is now 5 ns in place of 20 ns, and all 20 samples run through with an
offset sigma of 0.62 mV (signoff sim, tt, 20 samples; 14% more run time).

Dummy cascode gate left without its decoupling
----------------------------------------------
When the replica's cascode moved from VCASN to the drain-level sense, the link bench's eye height at 12 mA fell
from 91% to 80% (tt). The VCSEL current lingered at 3 to 4.4 mA for a bit after each run of ones. The replica cascode's
220u of gate had been the only capacitance on VCASN, and without it every edge kicked the dummy cascode's gate
through its own gate capacitance, with only the 12k resistor to restore it. The dummy side then lost current for a few
bits and the tail fell, which turned the VCSEL-side device back on. VCASN now has 2 pF to VDD, and the eye height at
12 mA is 93.8% (link, tt).

EXTBlock notches between rsil units
-----------------------------------
The first DRC run of the drawn almond_preamp2 gave 156 EXTB.b errors (EXTBlock space or notch under 0.31 um). Each
rsil PCell draws its own EXTBlock 0.18 um beyond its poly, so at the row's 2.4 um pitch neighbouring units left
0.04 um slots between their blocks. The layout script now draws one EXTBlock rectangle over the whole resistor row,
and the row keeps its pitch.

A tenth of I_M in the dummy at 3.0 V
------------------------------------
At 3.0 V and 12 mA the link bench put 9.6% of I_M in the dummy at ss_hot (eye height 70.5%). The full_switch
deck showed the cause. V_TREF was a 25 uA drop across one rppd, 1.1 V, so the tail sat at 0.71 V and the
VCSEL-side device had 0.21 V of V_DS against 0.66 V of V_DSsat. The off gate then sat well above vth, and 10.3% of I_M
flowed in the dummy at DC. V_TREF is now 3/13 of VDD from like rhigh units, 0.69 V at 3.0 V, which follows
the VCSEL's drain level and carries no sheet corner. The DC share at ss_hot, 12 mA fell to 2.3%. The on
device still works in triode there (0.41 V of V_DS against 0.54 V), which the design review accepts at
3.0 V and 12 mA (R3).

Tail 3% below 100 IMSET
-----------------------
With the reference and the tail bottom devices at the same V_DS, the full_switch deck found them at a
current ratio of 97.2 instead of 100 (ss_hot, 12 mA). The tail used 40u fingers against the reference's
single 32u finger, and the narrow-width shift of vth made the difference. Matching the bottom fingers left
the tail 1.6% low at ss_cold, 4 mA, well inside compliance. There the cascode's 20u fingers against the
reference cascode's 8u finger moved its vth by 1.4 mV, TB sat 13 mV below TR, and the bottom device was at
its saturation edge. Both tail devices and the replica's tail copy now repeat the reference's fingers
exactly, and the tail is within 0.9% of 100 IMSET at full switch at every corner and current, except at
ss_hot, 12 mA (2.3% low, see "Tail out of compliance at ss_hot, 12 mA").

PRE1 linear at the bench's input level
--------------------------------------
The link bench drives 0.2 V differential at the pins, and PRE1's 320 um pair needs about 0.33 V to switch
fully at ss_hot. Its output swing was 0.44 V instead of 0.64 V, PRE2's high side stopped 7 mV short of
RAIL, and the dummy's share at 12 mA was 2.8% against 2.3% with 0.4 V at the pins (full_switch deck with
V_TREF 0.70 V, ss_hot). PRE1's pair is now 640 um, which took off_pct at ss_hot, 12 mA from 2.77 to
2.38% (link_code bench, code 16, V_TREF held at 0.69 V) and added 0.8 points to the crossing at tt, 4 mA.
A 410 um PRE2 pair gave the same off_pct but slowed the 12 mA rise at ss_hot from 176 to 195 ps, so PRE2
keeps its sizes.

Changes that moved the crossing for the wrong reason
----------------------------------------------------
Three changes raised the 4 mA crossing toward 47% at one width and were dropped (link_code bench at the
trim bench's best code):

* A 600 um or 400 um tail cascode raised it by 0.7 to 1.6 points and lowered the off-side share, but the
  full_switch deck showed the 400 um tail 5.7% below 100 IMSET at ss_hot, 12 mA (8.4% at balance). Much of
  the gain was lost I_M.
* A dummy cascode gate 0.6 V below VDD added 0.7 points at tt, 4 mA, but at ss_hot, 12 mA it left the
  dummy-side on device in triode, and the VCSEL side's off current rose to 4.6% of I_M.
* A 189 um dummy-side device against the 231 um VCSEL side added about 1.4 points for every 10% of
  width difference, and raised the VCSEL side's off current at tt, 4 mA to 3.6%.

Tail out of compliance at ss_hot, 12 mA
---------------------------------------
This was the one-width stage, closed by the segments and the tail servo below. With V_TREF at 0.69 V the tail sits at 0.46 V at full switch and 0.40 V at balance
(full_switch deck, ss_hot, 3.0 V, 12 mA), while the 800 um cascode over the 3200 um bottom device holds
its current within 1% only above about 0.6 V. The tail is 2.3% below 100 IMSET at full switch and 3.7%
below at balance. The replica's tail copy sits at V_TREF and stays exact, so M_REP runs 3.4% above a
twentieth of the output tail (trim bench, rep_current_error_pct), which reads V_OV about 1.7% high. A
wider cascode would hold the current but adds capacitance at TAIL, which costs the 4 mA crossing
(Changes that moved the crossing for the wrong reason). At one width the two ends want different tail
densities, which is the case for the segmented output stage (Almond architecture, The overdrive window).

Threshold point read at the end of the sweep
--------------------------------------------
The first device deck for M_TH's threshold point reset the circuit between sweeps, so the vth it compared
with V_GS was the instance's value at the last sweep point (V_GS 1.1 V) and not the swept vector. The
currents came out about 5% high (25.6 uA against 24.4 uA for 88u/0.45u at tt, 27 C, V_SB 0.65 V). The bias
bench therefore saves vth with the sweep and compares it with V_GS point by point.

NMOS reference spread with the process corner
---------------------------------------------
A resistorless reference of the hv NMOS (a bipolar-degenerated pair at L = 2u) followed the threshold point
within 1% over temperature, but against it ran 3.3% lower at ss and 3.6% higher at ff than at tt (trial
deck, 3.3 V, 27 C). The NMOS specific current at L = 2u moves by about 4% each way between ss and ff, while
the current at which V_GS meets the model's vth moves by only 2.5%. The hv PMOS at L = 1 to 2u follows the
threshold point within about 1.5% over the locked corners, so the reference pair is now PMOS.

Reference current following VDD
-------------------------------
In the first PMOS reference the pair's sources hung from VDD through the PNPs, and M_TH's bias rose 5% from
3.0 to 3.6 V (trial deck, tt, 27 C). MB's drain sat on the NMOS mirror, so its V_DS followed VDD, and the
mirror copy at GA moved the pair's current ratio by 0.7%, about 0.2 mV of delta V_BE. The reference now
takes the pair's sources from PNPs at ground through current sources fed from IBIAS, so neither MB nor the
mirror sees VDD, and the bias bench moves by at most 0.9% between 3.0 and 3.6 V.

HBT diodes stopped the threshold sweep
--------------------------------------
The first PMOS reference sat on npn13G2 diodes from VDD. At 85 C its trial deck stopped in the threshold
device's DC sweep with a NaN from the self-heating temperature limit of the HBT. The junctions are now
substrate PNPs (pnpMPA), which carry no thermal node.

Driver operating point lost to the bias
---------------------------------------
With substrate PNPs driven at the base from VDD, the bias bench alone converged, but in the trim bench's
sweep deck the whole driver's operating point fell back to a transient operating point at tt, ss_cold and
ff_cold. Each of the sweep's 65 operating points then took several seconds, and the trim bench at ff_cold
ran past its 20 minutes. With the PNPs at ground, their emitters lifted by the diodes MD1
and MD2, all 60 points converge by gmin stepping, and trim at ff_cold, 4 mA takes 118 s.

Bias mismatch from the level shift
----------------------------------
The first level shift used 40u/10u diodes in strong inversion fed by 40u/1u copies of VBP, and the bias
current spread with 28% sigma over 20 mismatch samples (bias bench, tt). A 1% difference between the two
feeds moves the bias by about 18%, and the diodes turned the feeds' 0.8% mismatch into several mV. The feeds
are now 80u/20u copies of their own diode, the diodes 240u/10u, and the NMOS mirror 10u/10u units, which
gives 4.0% sigma against 3.2% for the beta multiplier. Units of 10u/20u matched better, but the bias then
took 3.3 us to settle after the supply ramp at ss_hot, against 1.4 us now.

VPTH held at VDD by the flat current
------------------------------------
With the PMOS reference and M_TH's regulated diode together, no DC operating point of the whole driver
converged. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and each point fell back
to a transient operating point of about 40 s, so the trim bench ran past its 20 minutes (trim bench's sweep
deck, balance and full-switch points, tt, 4 mA). At ff_cold the transient operating point failed as well, and
at ss_hot source stepping converged with the comparator's latch metastable (HOLD and HOLD_BAR both at 1.28 V,
with 89 uA of extra supply current).

The bias block alone converged. With a second bias block in the deck, the driver converged when the replica
took VPTH from the older beta multiplier and VNTH from the new reference, and failed the other way round. MPF
fed its flat 9.6 uA straight into VPTH, so whenever the mirror sank less than that, MPV was off and VPTH sat
at VDD. This covers about the lower third of the reference's range (9.6 of 34 uA at tt). There MTHP and MBP3
carry nothing, and the diode amplifier can only turn M_TH off, which leaves DTH with no current through either
device. Before, M_TH was a plain diode that held its own node, and the driver converged with the same dead
range (Driver operating point lost to the bias). With MPF removed, or cut to 1u, the deck converged in 6 s.

MPF now feeds VPTH through MPS, an 80u/1u diode beside MPV. Below 9.6 uA of mirror current the two share it
16:1, so MPV is never off, and above that MPS passes MPF's current as before. MPF then sits at 0.39 V of V_DS
at the cold corners instead of 1.2 V and lost about 1% of its current, so it went from 7.03u to 7.1u. The
balance and full-switch points converge by dynamic gmin stepping at all four locked corners at 4 and 12 mA, in
5 to 10 s for the two points, and the trim bench at tt, 4 mA takes 236 s. The bias bench moved by at most 0.3 points at
the locked corners and the crossings, and the start-up times by under 0.02 us.

One V_TREF for every range
--------------------------
With the output split into two segments and V_TREF fixed at 3/13 VDD (0.69 V at 3.0 V), the tail lost current
at every crossing in range 0 and the 4 mA crossing was 46.8% at ss_hot (link bench, schematic). The on device's
drain sits lower as I_M rises, while the tail wants V_TREF as high as that drain allows. Each range now takes its
own tap of a 52-unit rhigh ladder (16, 14, 13 and 12 units from ground), selected by a pass tree on the RANGE
bits, and the 4 mA crossing at ss_hot is 50.2%. A lower tap for range 3 (11 units) brings the dummy's DC share
at ss_hot, 12 mA from 3.19% to 2.90%, but takes the crossing there from 47.8% to 46.6% (full_switch and link
benches, ss_hot, 12 mA), so range 3 keeps 12 units.

Reference mirror read at the wrong drain level
----------------------------------------------
At ss_hot, 3.0 V the tail sits at 0.40 to 0.45 V at balance, where the tail cascode leaves saturation and TB,
the bottom device's drain, falls below TR, the reference's. The tail then ran 3.8% below 100 IMSET. Moving the
tail cascode's own gate pushed it into triode and cost 0.7 points of crossing at 12 mA. A servo OTA now moves
the reference cascodes' gate VTC until TR equals TB, so the reference bottom sees the tail bottom's V_DS. PMOS
followers lift both nodes by about 1 V into its NMOS pair, and an NMOS follower drives VTC. The tail servo's
loop bench gives 87 degrees of phase margin at every locked corner and both currents (tail_loop, schematic),
and full_switch holds the tail within 0.3% of 100 IMSET.

Servo start-up with VTC low
---------------------------
With the servo's tail on the IMSET line, a start with VTC low let IMSET rise without bound while the servo held
VTC low. With VTC low the replica's tail copy is off as well, RAIL and the tail stay off, and TB = TR = 0
satisfies the servo, which the operating point found at ss_cold. The servo now runs from IBIAS, and a 1u/1u
follower from the tail cascode's gate VTB pulls VTC up once IMSET lifts VTB. In operation VTB sits at most 0.3 V
above VTC and the follower is off. The start-up bench watches VTC and settles within 2.4 us at tt, 12 mA.

Link run stopped at IBIAS
-------------------------
The link run at ss_hot, 8 mA stopped at 3.64 us on a time step too small at IBIAS, the gate line of every NMOS
sink, which only gate capacitance held against the kicks of each edge. A 20 by 20 um cap_cmim on IBIAS in
almond_bias lets the same run finish, with the crossing at 49.0% and the off-side share at 2.36%.

Off-side current lost to the averaging window
---------------------------------------------
In long holds the time step grows until only one time point lies in the 10 ns window where the link bench reads
the off-side current, and ``meas avg`` then fails. The bench integrates the current over the window and divides
by 10 ns.

Metal1 notches at the replica's dummies
---------------------------------------
The first DRC run of the drawn almond_replica gave four M1.b errors (Metal1 space or notch under 0.18 um) at the
lower end of the matched row. The Metal1 that ties each dummy's outer strip to its gate stopped 0.05 um below the
TREP strap's Metal1 on the same strip, which left a notch beside the PCell's narrower strip. The tie now overlaps
the strap's Metal1, and the row is clean.

Replica bench without an operating point at ss_cold
---------------------------------------------------
The first replica_ov deck held DREP and DTH with two unbounded B-source loops of gain 1e4. At ss_cold the
operating point settled with M_REP off, TREP at 0 V and VOVN at -2e7 V. Clamping the loops to the supplies gave
the extracted cell an operating point but left the schematic with none at ss_cold, since the hard limits stop
Newton's iterations at the rails. Each loop now swings smoothly between the supplies through a tanh, with a gain of
1e3 inside it (1500 to 1800 V/V at mid-supply), and both netlists converge at the four locked corners and at the fast-hot-low
crossing. DREP then sits 0.4 to 0.8 mV below its target, which the reference device sees too.

Output stage decoupling over the MIM area limit
-----------------------------------------------
The first drawing of almond_output_stage placed the 81.6u squares on IMSET, VTB and SERVO_OUT as single
cap_cmim devices, and the kit's DRC deck refused all three under MIM.g, which allows at most 5625 um2 in one MIM
device. Each is now two 57.7u squares side by side with their top plates joined, in the schematic as in the
layout, so the capacitance is unchanged and LVS compares like with like.

Thick oxide between the rows of the output stage
------------------------------------------------
The same first drawing gave 25 TGO.e errors (ThickGateOx space under 0.86 um). The tail rows stand 2 um apart
and the pair's three devices 1 um apart, and each device's thick oxide reaches 0.27 um past its active area, or
0.62 um for a pmosHV. One thick oxide box now covers each segment's column and another the row of small
devices.

Overlapping substrate ties
--------------------------
The side and middle ptap1 strips of the output stage started inside the bottom strip, and the overlapping
PCells put contact bars and contacts too close (CntB.a, CntB.b, Cnt.b and M1.c1 errors). The strips now stop
0.4 um short of the bottom one and are joined to it in Metal1.

Slow operating point of the output stage bench
----------------------------------------------
The output_tail bench's operating point took about 3 minutes of dynamic gmin stepping at ss_cold and ff_cold
against 3 s at tt and ss_hot, so one run of the stage's configuration took 13 minutes on two cores. A
.nodeset near the balance point (IMSET, VTC, VTB, TB, TR, the servo's nodes and TAIL) brought the ss_cold run at
40 uA, range 0 to 2.6 s with the same result (tail error +0.306%).

Trim bench six times slower on the drawn stage
----------------------------------------------
Magic writes every finger as a device of its own, so the extracted output stage has 905 devices against the
schematic's 43, and each point of the trim bench's 64-point DC sweep needs gmin stepping, because every code flips
the trim pins' level shifters. The sweep alone took 1089 s at tt, 4 mA, against about 200 s for the whole bench on
the schematic. The main configuration now simulates Magic's netlists with their fingers joined back into devices
by ``layout/merge_fingers.py`` (``make merged``), which keeps every wiring capacitor, and signoff checks that
netlist against the schematic and against Magic's capacitance.

Start-up held by the servo's slew
---------------------------------
At ss_hot, 12 mA the start-up bench settled in 4.76 us against the 5 us limit, and six mismatch samples reached
4.94 us. Until about 4.8 us the start-up follower held VTC a threshold below VTB while the servo's output climbed at
about 0.4 V/us into its two 57.7u squares. With one square the start-up takes 2.88 us there (startup bench,
schematic), and the servo's phase margin falls from 87 to 84 degrees.

One length draw for a whole matched device
-------------------------------------------
The 30-sample run gave a trim code error of 2.0 LSB sigma at 4 mA, and doubling M_REP's width changed nothing. The
kit draws each instance's length and width with 3 nm sigma whatever its area or finger count, and its threshold
term alone scales with area. At L = 0.45 um a 3 nm longer gate moved the code by 1.2 LSB through M_REP and by 0.8
LSB through M_TH (sensitivity bench, tt, 4 mA), so a matched device of one instance cannot get better than that.
Matched devices are now several instances (M_REP 16, M_TH 24, the tail copy 20, each output segment's tail 20 and
VCSEL-side device 12, PRE2's tail slave 8, the swing replica's tail 5 and PRE1's pair 16 a side), and
``layout/merge_fingers.py`` deals the drawn fingers back to those instances by name, so the extracted netlist draws
them apart too.

Comparator offset from VOVN's capacitance
-----------------------------------------
With M_TH six times larger, every search at tt ended two codes above the sweep's best, while the DC figures said the
replica was right. The latch kicks both comparator inputs by about 20 mV through the pre-amplifier's gates. SWREP is
a resistor tap and recovers at once, but VOVN now carries M_TH's 528u of gate and recovered more slowly, and the
comparator decided as if it had about 5 mV of offset. Each input now passes through 2k and a 0.94 pF capacitor of
its own, so the kick sees the same local impedance on both sides. With 10k the comparator bench showed about 1 mV of
hysteresis in two of 20 samples, and capacitors without the resistors broke the search.

Swing replica finger width
--------------------------
Splitting the swing replica's tail into four 12.5u fingers, against the tail slave's 10.25u fingers, moved its
nominal error from 0 to +0.37% at every corner, because the hv NMOS current per width still depends on the finger
width at this size. The replica's tail is five 10u single-finger instances, which leaves -0.015%.

Longer mirror units in M_TH's bias
----------------------------------
Longer NMOS mirror units in M_TH's bias chain cut their mismatch term, but raised NC. At 10u/40u MB left saturation
at 85 C (bias -18% at ss_hot), and even at 10u/20u the 1 ms supply ramp at ss_cold, 4 mA stopped on a time step too
small in the PNP Q1. Those sizes were withdrawn.

Trim sweep restarting gmin stepping at every code
-------------------------------------------------
The trim bench's 32-code DC sweep took 2 to 5 s a point. Each code flips a level-shifter latch in almond_vtoi, which
Newton cannot cross from the previous point, so ngspice went back to gmin stepping from zero at all 65 points. The
codes now step in one transient from the balance point, each held 200 ns and one code or one polarity away from the
last, and the bench fails if a hold still moves by more than 0.05 LSB in its last 50 ns. A first order that wrapped
from code 31 to 0 left a slow tail of 0.08 LSB. The bench now takes 38 to 42% of its former CPU time (tt, 4 mA and
ss_hot, 12 mA, schematic, run side by side).

Start-up fault judged by noise
------------------------------
With the bias start-up device MS1 removed, M_TH's bias stayed at zero current, and the old start-up bench failed
only because VOVN wandered by about 20 uV near 0 V, outside 1% of its own final value. A circuit stuck at ordinary
levels would have passed. The bench now judges RAIL - TREP, PRE2's tail and M_TH's current against an operating
point that it works out itself, and a case that ends outside those windows reads 1000 us.

Slow supply ramp stopped in the bias PNP
----------------------------------------
On the new 1 ms supply ramp the transient stopped on a time step too small in almond_bias's PNP Q1 near 2 V of VDD,
at ss_cold, 4 mA, and at ff_cold, 12 mA with 5 us steps. 200 ns steps mended ff_cold, and the deck keeps them for
that case. At ss_cold the cause in the old bias was not found, and PWL sources for IBIAS and IMSET did not help. With
the reworked bias below, the ramp runs at every locked corner and both currents (start-up bench, schematic).

Start-up relaxation in the bias below 1.6 V
-------------------------------------------
In the CI run of c2332c3 the start-up bench's DVDD-late case at ff_cold, 12 mA stopped on a time step too small in
the bias PNP Q1 at 6.44 us, as DVDD and the range lines rose, and the 1 ms ramp took minutes at each cold corner.
Run alone, the 1 ms ramp at ff_cold, 12 mA took 313 s, with steps of 30 to 40 ns while VDD passed 0.8 to 1.5 V. A
transient of almond_bias alone on the same ramp showed why: below about 1.6 V the core cannot reach its operating
point, and the start-up ran a relaxation of about 1 us period, START swinging between 0.04 and 0.92 V some 200
times. MS1 kicked GA, NC rose by 20 mV, MS3 pulled START down, the core fell back and MS2 lifted START again. The
weaker MS3 (1u/2u) and stronger MS1 (1u/1u) of the bias rework had made that loop marginal. With MS3 back at 4u/1u,
MS1 at 1u/4u and 0.5 pF on START, the same ramp shows 5 cycles at ff_cold and 1 at ss_cold, START ends near 10 mV
in place of 0.07 to 0.15 V, and VPTH's final value is unchanged. The start-up takes longer, 4.09 us at worst
(ss_hot, 4 mA) against 2.91 us, within the 5 us row. Bench changes alone (more Newton iterations, a larger gmin, a
looser reltol) had moved the stop to another corner or added stops. With the start-up mended one stop was left, at
ff_cold, 12 mA at 387 us of the 1 ms ramp (1.39 V of VDD, where the comparator's clock level shifter flips), and
that ramp took 100 ns steps in place of 200 ns. All five cases then ran through at the four corners and both
currents (signoff sim, drawn cells extracted, and the CI run of 20f7383). With the output stage's added substrate
ties (commit 8f5cffb) the same stop came back at 387 us with 100 ns steps (CI run of 019330b, and signoff sim at
ff_cold, 12 mA), and with 50 ns steps that run reads 2.09 us (signoff sim on the deck of fec54c0, drawn cells
extracted), so the ramp takes 50 ns steps. A 1 Tohm shunt on every node stays in the start-up bench, since it made
each time point converge in fewer iterations: with it the 1 ms ramp at ff_cold, 12 mA took 123 s in place of 313 s
over the same points, before the start-up was mended.

Two artifacts of the bench's sources remain. While the driver is still off on the slow ramps, the ideal IMSET
source drives its pin up to 20 V and IBIAS rises above VDD, where a bench mirror would give out near VDD. A 0.2 V
compliance limit on both sources moved the time-step stops to other corners (tt, 4 mA in the 100 us ramp, and
ff_cold, 12 mA) and was not kept.

Planted fault lost by a larger M_TH
-----------------------------------
The planted fault that leaves out the diode amplifier's Miller capacitor failed the diode loop's row while M_TH was
88u wide (about 35 degrees). With M_TH at 528u its own gate-drain capacitance splits the poles of VOVN and DTH, and
the patched copy keeps 71.3 to 79.2 degrees at the four corners, so the fault run reported that no item went from
pass to fail. The capacitor stays, and the fault stands as a listed miss. A forgotten nulling resistor in the
current loop's Miller op-amp takes that loop from 69.9 to 42.7 degrees at ss_hot, 12 mA (CI run of 20f7383), and is
the circuit fault that a phase-margin row catches now.

Bias start-up slowed by larger mirrors
--------------------------------------
Making every matched device of M_TH's bias larger (MIP, MI1 and MI2 at 2 x 80u/40u, mirror units at 20u/30u) pushed
the start-up at ss_cold to 5.75 us, because ISRC's gate line (about 70 pF) and the NC mirror (40 pF) charged slowly.
We kept MIP and MI at L = 20u and made larger only the devices whose mismatch counts. delta V_BE went from 16:1 to
96:1, so that offsets in the level shift and the pair count about half as much, and a weaker MS3 holds MS1 on until
NC is near its final level. The start-up at ss_cold is 2.66 us. That weaker MS3 later turned out to make the
start-up loop relax below 1.6 V of VDD, and MS3 is strong again (see above).

Simulation time of a split core
-------------------------------
With every matched device split finely (M_TH 48 instances, the tail copy 40, each segment tail 60, PRE2's pair 41 a
side and the dummy side 11), the drawn core had about ten times the MOS instances of the first cut, and CI's link run
at ss_cold, 4 mA did not finish within its 20 minutes, while the trim bench's calibration took 9 minutes there. The
splits that the sensitivity run showed to matter least were merged again (M_TH 24, the tail copy 20, the segment
tails 20 each, PRE2's pair and the dummy side one instance each), at the cost of about 0.03 LSB of the budget at 4 mA.

One length draw on each dummy side
----------------------------------
When the split core was merged back for simulation time (above), the dummy sides became one instance of 11 fingers
each, on a sensitivity run at 4 mA, where only segment 0 is on and a dummy side cannot move the code: at its own
balance a device's overdrive follows its own current and beta, whatever its partner's threshold. With both segments
on, the trim bench's balance is that of the summed currents, and a pair offset in either segment holds segment 0
off its own balance. The 30-sample run on commit 93ab645 showed it: the code error before rounding had a sigma of
0.91 LSB at 6.6 mA against the sensitivity run's 0.64 for the groups it moved then, and a sensitivity run with the
dummy sides added gave 0.29 and 0.30 LSB for their length draws at 6.6 mA (on a working copy with segment 1's dummy
side narrowed to 108u, Mismatch, "The 12 mA crossing"). Each dummy side is now 11 single-finger
instances, which the extracted netlist keeps apart, and moves the code by 0.09 LSB (Mismatch, "Sensitivity").

The split cost crossing. PSP gives a single-finger instance more source capacitance than one 11-finger instance
with the same junction areas and perimeters, 63.2 fF against 50.5 fF for a dummy side at 0.5 V
(``signoff sim benches/sensitivity.toml finger_capacitance``), and the extra capacitance at TAIL took the nominal
crossing at tt from 49.71 to 49.34% at 4 mA and from 47.51 to 47.26% at 12 mA (link bench, drawn cells
extracted, commits 93ab645 and b0272d0). The VCSEL side has been single-finger instances since the split, so both
sides of each pair are now modelled alike.

Reset hold and DIN coupling
---------------------------
The datasheet gave DIN as AC-coupled with no bound on the coupling capacitors. Both pins are terminated 50 ohm to
RAIL on chip, so at power-up the rail regulator charges those capacitors through the terminations and the source's
50 ohm. A whole-circuit run from a 1 us VDD ramp showed what that costs (ss_hot, 4 mA, extracted core, almond_cal
co-simulated, DIN idle from a 50 ohm source a side, with a deck that is not among the project's benches). With
100 nF a side, RAIL came within 1% of its final value 27.4 us after VDD reached 90% and PRE2's tail 19.6 us after,
and a release 5 us after VDD reached 90% ended on code 24, where the 32-code sweep's best is 19. With 10 nF a side
the same run gave 2.8 us, 4.07 us and code 19. The link bench calibrates from a settled operating point, and the
start-up and start-up calibration benches idle DIN into one shared 10 nF, so none of them could show it. The
datasheet and README now bound the coupling at 10 nF a side for the 5 us hold and ask for a longer hold above it.
