Output device figures
=====================

The output pair's length and width were chosen from the kit's sg13_hv_nmos model, measured by the device
bench (``make device``, which runs ``benches/device/run_device.py``). Every figure on this page comes from that
run, on a single device of the kit's model, with no circuit around it. The overdrive is the model's own
``vgt`` (V_GS minus the model's vth) at the stated current, with the source 0.5 V above the bulk and 1.0 V across
the device. The drain-induced shift is the change of vth when V_DS goes from 1.0 to 2.7 V.

.. list-table:: sg13_hv_nmos, per 100 um of width
   :header-rows: 1

   * - Corner
     - L (um)
     - vth at V_SB 0.5 V (V)
     - vth at V_SB 1.0 V (V)
     - vth shift for 1.7 V of V_DS (mV)
     - V_OV at 2 mA (V)
     - V_OV at 6 mA (V)
   * - tt, 27 C
     - 0.45 / 0.60 / 0.70
     - 0.716 / 0.747 / 0.747
     - 0.795 / 0.840 / 0.845
     - 38.4 / 23.7 / 18.6
     - 0.375 / 0.458 / 0.504
     - 0.659 / 0.794 / 0.872
   * - ss, -40 C
     - 0.45 / 0.60 / 0.70
     - 0.810 / 0.828 / 0.826
     - 0.889 / 0.921 / 0.925
     - 38.4 / 23.7 / 18.6
     - 0.353 / 0.429 / 0.472
     - 0.617 / 0.730 / 0.797
   * - ss, 85 C
     - 0.45 / 0.60 / 0.70
     - 0.759 / 0.772 / 0.768
     - 0.842 / 0.870 / 0.871
     - 38.3 / 23.7 / 18.6
     - 0.422 / 0.516 / 0.570
     - 0.754 / 0.919 / 1.015
   * - ff, -40 C
     - 0.45 / 0.60 / 0.70
     - 0.669 / 0.715 / 0.721
     - 0.744 / 0.804 / 0.813
     - 38.5 / 23.8 / 18.7
     - 0.334 / 0.406 / 0.447
     - 0.573 / 0.683 / 0.747

The run prints every process at -40, 27 and 85 C. Between 2 and 6 mA the overdrive grows by 1.73 to 1.78,
so square law holds well at these densities.

Choice of L_out and W_out
-------------------------

The width choice, the headroom table and the trim budget on this page were made for the first cut, a single pair
of 231 and 209 um with V_TREF at 1.0 V and a plain-diode M_TH. The design as built has two segments of 126 and
115.5 um a side, a V_TREF tap for each range and a regulated M_TH at the sensed drain level, and its figures are in
the design review (Corners and Mismatch). The device figures above still hold.


We use L_out = 0.45 um and W_out = 220 um (22 fingers of 10 um). The width follows from the off-side budget,
which wants V_OV near 0.24 V at I_M/2 = 2 mA in ss at -40 C: 0.353 V x sqrt(100/220) = 0.238 V. The pair as built
splits the 440 um as 231 um on the VCSEL side and 209 um on the dummy side, which keeps the balanced density and
moves the crossing up by 1 to 1.5 points (Design failures, "Crossing pulled low by the tail capacitance"). At 0.6 um the
same overdrive needs 320 um, and at 0.7 um 390 um, which would put 1.9 to 2.7 times the gate charge on PRE2 and
raise its current beyond the supply budget. The price of the short length is the drain-induced shift, 22.6 mV
per volt at 0.45 um, which the dummy-side cascode and the replica's drain level have to keep small.

What the plan had wrong
-----------------------

* The plan took beta to fall by 2.07 from -40 to 85 C. The kit's model gives (0.754 / 0.617)^2 = 1.49 at
  6 mA in ss, so V_OV at ss_hot, 3.0 V, 12 mA is 0.508 V, not 0.59 V.
* The plan's drain-induced shift (about 0.02 V/V at 0.45 um) is close: 0.0226 V/V.
* The overdrive of a device near its saturation edge depends on V_DS far more than vth does. At the balanced
  density of 12 mA, V_OV is 0.470 V at V_DS 0.34 V and 0.447 V at 0.68 V (tt, 27 C), while vth moves by only
  8 mV. The plan held M_REP's drain at the output drains' level, which left M_REP 0.3 V short of the output
  devices' V_DS and put V_OV 23 mV high. The replica's cascode now runs at a tenth of the pair's density, so
  M_REP sees the output devices' balanced V_DS instead (Design failures, "Replica overdrive 23 mV high").
* V_SB barely moves the overdrive at fixed current: 0.470 to 0.475 V from V_SB 0.73 to 1.2 V.

Headroom at 3.0 V, 12 mA, VCSEL side (14 mA)
---------------------------------------------

The figures below are computed from the device bench's numbers and the design values of V_TREF (1.0 V)
and the VCSEL network. The tail's own minimum and the tail voltage at the crossing come from the link
bench, which has only run at the typical corner so far (see the README's results table).

.. list-table::
   :header-rows: 1

   * - Item (V)
     - ss_cold
     - ss_hot
   * - V_OV of an output device at 6 mA
     - 0.416
     - 0.508
   * - OUT_P low, 3.0 - 1.6 - 40 ohm x 14 mA
     - 0.84
     - 0.84
   * - V_TREF (design)
     - 1.0
     - 1.0
   * - Tail at the crossing, V_TREF - 0.707 V_OV
     - 0.71
     - 0.64
   * - RAIL = V_TREF + vth(V_SB 1.0 V) + V_OV
     - 2.31
     - 2.35
   * - Pass device V_DS, VDD - RAIL
     - 0.69
     - 0.65

Trim budget at 4 mA, ss_cold
----------------------------

One LSB is 1% of the R_SET current, so 1% of the swing, which the swing replica's 29/41 tap turns into
0.01 x V_OV = 2.38 mV at the comparator. The mismatch figures use the kit's mismatch model
(7 mV um of vth for sg13_hv_nmos).

.. list-table::
   :header-rows: 1

   * - Term
     - Figure
   * - M_REP (22 um x 0.45 um) against the output devices, vth sigma
     - 2.22 mV, 0.93 LSB
   * - M_TH (88 um x 0.45 um), vth sigma
     - 1.11 mV, 0.47 LSB
   * - Output device (220 um x 0.45 um), vth sigma
     - 0.70 mV, 0.29 LSB
   * - Comparator offset sigma, design target 0.5 mV
     - 0.21 LSB
   * - Random terms together
     - 1.1 LSB sigma
   * - M_TH's V_DS (its own V_GS, about 0.89 V) against the output devices' balanced V_DS (about 0.41 V)
     - 10.8 mV, 4.5 LSB, systematic
   * - Rounding after the half-LSB step
     - 0.5 LSB

The last systematic line is a fault of the present replica, found while redoing this table: M_TH is a plain
diode, so its V_DS is its own V_GS, while the output devices' balanced V_DS runs from about 0.41 V (3.0 V,
4 mA, ss_cold) to about 1.0 V (3.6 V, 4 mA). At the typical corner the two agree within 0.1 V, about 0.5 LSB. A cascoded
M_TH, as the plan asked, was not built, and the trim_code rows at the corners stay open until it is
(Design review, R4).
