Eye model
=========

The model in ``almond/model.py`` predicts the crossing, the 20-80% edges and the rms jitter of the VCSEL-current
eye from a few block simulations of the driver. It is a time-domain model of the signal path, small enough to run
a whole PRBS7 period in a few seconds, so it can sweep I_M, temperature and the trim code where the transistor link
bench (about a CPU minute a run at tt, four at -40 C) cannot.

Equations
---------

Each pre-amplifier is its DC transfer followed by its load's pole. The data source's EMF u(t) is PRBS7 at
1.25 Gb/s, 0.4 V each way with 60 ps edges, as the link bench sends it. With x1 PRE1's differential output and g_p,
g_n the two output gates:

.. code-block:: text

   tau1 dx1/dt  = F1(u) - x1
   tau2 dg_p/dt = RAIL - (RAIL - G_p(x1)) s(c) / s(16) - g_p        (and g_n alike)

F1, G_p and G_n come from a DC sweep of the data source at code 16, and s(c) is PRE2's swing at trim code c, a
straight line through the swings measured at codes 0 and 31. The gates' high level is RAIL at every code, so the
code scales the distance below RAIL.

The output pair follows a power law fitted to the same sweep, from 5% of the tail up, with the threshold vth of a
copy of the VCSEL-side device at its balanced node voltages:

.. code-block:: text

   i_p = k_p (g_p - v_t - vth)^alpha_p        (and i_n alike, rounded off below threshold over 1.5 U_T)
   C_T dv_t/dt = i_p + i_n - I_T

TAIL's capacitance C_T carries the difference between the pair's current and the tail's I_T, which is where the
crossing falls below 50%. Near the crossing the tail sits V_OV (sqrt2 - 1) lower than at full switch, and the
gates' slope sets how fast that charge must leave. The VCSEL-side drain current then flows into OUT_P, which holds
the pad and the drain capacitance C_O, and through the bench VCSEL (a knee at 1.6 V rounded over 25 mV, 40 ohm,
0.4 pF across the junction, biased at 2 mA):

.. code-block:: text

   C_j dv_j/dt       = (VDD - v_j - v_o) / 40 - i_vcsel(v_j)
   (C_O + C_pad) dv_o/dt = (VDD - v_j - v_o) / 40 - i_p - 2 mA

The eye is measured on i_vcsel over one cyclic PRBS7 period, after a pre-roll of 24 bits, with the same measurement
as the link bench (``almond/eye.py``).

The trim code that the model uses is the one the search would find: the code at which the swing replica's figure,
sqrt2 (RAIL - SWREP), is nearest sqrt2 times the replica's V_OV (RAIL - VOVN). The swing and the swing replica's
figure are both straight lines through DC runs at codes 0 and 31, so the model carries the replica's and the swing
replica's own errors, but not the comparator's.

The jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the
model divides the rms noise of OUT_P from a .noise run at balance (1 MHz to 30 GHz, every device of the IP and the
bench load's resistors, with the data source's resistors silenced) by the slope of OUT_P where the VCSEL current
crosses its middle.

Parameters
----------

The model bench (``benches/model.py``, bench ``model`` of ``signoff/almond.toml``) fits every parameter from
simulations of the whole driver at the corner being run, with the drawn cells as extracted:

======================== =====================================================================================
Parameter                Block run
======================== =====================================================================================
balance, sense level     the trim bench's balance sweep of the floating data source
F1, G_p, G_n, I_T, power DC sweep of the data source's EMF from -0.4 to 0.4 V at code 16, OUT_P's level held
law, V_OV                at balance through the sense filter
s(c), swing replica      DC at codes 0 and 31, both polarities
vth, replica V_OV        operating point at balance, with a bench copy of one segment's VCSEL-side device
tau1, tau2               differential admittance of PRE1's and PRE2's outputs at 1 GHz, C over G
C_T                      admittance of TAIL (both tails when both segments are on) at 1 GHz, gates following TAIL
C_O                      admittance of OUT_P at 1 GHz, gates held, the bench load replaced by an inductor feed
noise                    .noise of OUT_P at balance
======================== =====================================================================================

TAIL's capacitance is taken with the gates following TAIL, so it leaves out the pair's gate-source capacitance.
With the gates held instead (a run of the bench at tt, 8 mA, before this choice), C_T came out at 2.18 pF against
0.89 pF, and the model's crossing fell to 43.6% against the link's 49.4%. A least-squares fit of the drain
currents' sum against TAIL's slope, over a tt, 8 mA link run that saved both, gives 0.83 to 0.86 pF, so in the
transistors the gate-source capacitance does not load TAIL as a grounded capacitor would. We chose the measurement
with the gates following TAIL on that comparison, at tt and 8 mA only.

Every run of the bench starts from its own block simulations. It prints each current's parameters, the model's
crossing at 4, 8 and 12 mA (row model_crossing), the jitter estimate (row model_jitter), and then runs the link
bench's own deck at 8 mA on the transistors and prints the gap between the two crossings (row model_agreement).
With ``--at imod=...`` it runs that current alone, skips the link, and adds the model's crossing at nine trim codes.

Agreement
---------

The figures below come from the model bench in the CI run of commit 3509b69 (every corner, the drawn cells
extracted). The link column is the transistor link bench at 8 mA, run
by the model bench on the same corner.

========= ======================= ========= ======== ======================== =========================
Corner    Model crossing, 4, 8,   Link,     Gap      Edges at 8 mA, model     Jitter estimate, 4, 8,
          12 mA (%)               8 mA (%)  (points) against link (ps)        12 mA (ps)
========= ======================= ========= ======== ======================== =========================
tt        48.4, 48.5, 46.6        49.4      -0.87    103 / 139 against        0.13, 0.12, 0.10
                                                     112 / 153
ss_cold   47.9, 48.0, 40.7        49.8      -1.82    90 / 124 against         0.11, 0.10, 0.09
                                                     98 / 129
ss_hot    48.1, 47.7, 43.8        49.4      -1.67    128 / 170 against        0.16, 0.14, 0.12
                                                     142 / 173
ff_cold   48.1, 48.3, 48.5        49.4      -1.10    83 / 115 against         0.11, 0.10, 0.09
                                                     90 / 131
========= ======================= ========= ======== ======================== =========================

The model meets its agreement row at every corner, but it sits 0.9 to 1.8 points below the link at 8 mA, and that
margin is thin at the slow corners. Its edges are 2 to 12% faster than the link's, so its gate drive is somewhat
too fast. A faster drive lowers the model's crossing, because the tail must give up its charge sooner (on the tt,
8 mA parameters, tau2 15% longer raised the model's crossing by 0.2 points and tau1 30% longer by 0.4), so part of
the offset likely comes from the pre-amplifier poles taken at balance rather than over the whole switching edge.

At 12 mA on the slow corners the model is far off (40.7% at ss_cold and 43.8% at ss_hot, where the link gives about
48%). There the tail cascode is out of saturation at balance, and TAIL's capacitance at 1 GHz takes in the node
below the cascode (4.1 pF at ss_cold against 0.9 pF at 8 mA). That node reaches TAIL through the cascode's channel,
which one capacitance cannot describe. A version with one series branch fitted to TAIL's admittance from 100 MHz to
10 GHz moved the 8 mA gaps the wrong way (-1.4 points at tt and -2.1 at ss_hot, the bench at four corners), so it
was not kept. The stretch row on the
model's crossing (48 to 52%) is missed at 12 mA on the slow corners for this reason, and the datasheet's model
curves above 10.5 mA at those corners carry it too.

The jitter estimate stays below 0.2 ps. At tt the noise at OUT_P is 154 to 283 uV rms from 4 to 12 mA, against
slopes of 1.2 to 2.7 V/ns where the current crosses its middle.

Curves
------

``make model-curves`` runs the bench at each corner over I_M (4 to 12 mA in 1 mA steps, at the corner's own
temperature) and over temperature (-40, -10, 27, 55 and 85 C at 4 and 12 mA). Each of those runs also gives the
model's crossing at nine trim codes, which the picture below shows (drawn by ``make datasheet-figures``). The
datasheet's crossing picture draws the other two sweeps. The runs behind both took 8 minutes each on five cores.

.. image:: model_code.png
   :alt: the model's eye crossing against the trim code at 4 and 12 mA at the four corners

The crossing falls as the code rises, by 1 to 2 points over the whole DAC at 4 mA and up to 5 points at 12 mA on the
slow corners, because a larger swing drives the gates faster through the crossing and the tail must give up its
charge sooner. One code moves the crossing by less than 0.2 points, so the 2 LSB allowed by the trim rows cost
little crossing.
