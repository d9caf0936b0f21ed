Calibration comparator
======================

Circuit
-------

``almond_comparator`` is a static pre-amplifier followed by a StrongARM latch, all on sg13_hv devices powered from
VDD. SWREP and VOVN drive the pre-amplifier's 256 um by 8 um pair, which runs from a 50 uA tail on the IBIAS gate line
into two 40 kohm rppd loads, for a gain near 20. Its outputs drive the StrongARM's 16 um by 1 um pair, and CMP_OUT is
1 when SWREP lies below VOVN. CMP_CLK goes to a DVDD inverter and a cross-coupled level shifter, and two VDD inverters
turn the shifted clock into the tail and reset drive. Each StrongARM output drives one small inverter, and those two
inverters set and clear a NOR latch that holds the decision through the reset phase. Two inverters on DVDD bring the
held decision down to logic level.

The first cut had no pre-amplifier. Its StrongARM pair was 256 um by 10 um, sized for offset, and on its own bench
(inputs behind 5 kohm) it met the offset row with a sigma of 0.617 mV. In the whole driver it failed. When the tail
turned on, the pair's channel charge pulled VOVN from 1.81 V to 0.96 V and SWREP to 1.42 V, because the two nodes have
different source impedances (M_TH's diode against the swing replica's rsil ladder). Every decision came out 0 and
the search ended at code 31 at both 4 and 12 mA (link bench, tt). The pre-amplifier is always on, so the large pair
draws no charge at the strobe, and the latch's kick lands on the 40 kohm loads instead. In the link bench at tt,
4 mA, the inputs now move by tens of millivolts at the strobe and settle long before the next one, and the search
ends on code 13.

We first hung a NAND latch directly on the StrongARM outputs. Its load on the two outputs depended on the state it
held, and in an early hand run that moved the decision by more than 8 mV. The two inverters give both outputs the same
load whatever the latch holds.

Each pre-amplifier input has about 2050 um\ :sup:`2` of gate, roughly 9 pF on SWREP and on VOVN (a hand calculation).
The load is static, and the trim search gives both nodes five cycles to settle after each code change.

Bench
-----

``benches/comparator.sp`` holds VOVN at 1.4 V and ramps SWREP, both through 5 kohm. CMP_CLK comes through 1 kohm with
2 ns edges and is high for 100 ns in every 600 ns, as the calibration logic strobes it. A coarse pass steps SWREP from
6 mV below VOVN to 6 mV above it in 1 mV steps, one step a strobe. A second transient then ramps upward again in 50 uV
steps over 1.2 mV around the coarse flip. ``offset_mv`` is SWREP minus VOVN midway between the strobe that flips
CMP_OUT and the one before it. ``delay_ns`` runs from CMP_CLK at half DVDD to CMP_OUT at half DVDD on the fine flip,
where the overdrive is under 50 uV, and ``delay_large_ns`` is the same delay at about 6 mV of overdrive. ``idd_ua`` is
the average current of the bench's VDD source over the fine pass, and it includes the 50 uA that the bench feeds into
its own IBIAS diode.

With 1 ns strobe edges, 1 of 20 mismatch samples stopped with a too small timestep at a strobe edge in two runs out of
two, a different sample each time. The bench now uses 2 ns edges, and the comparator carries a 20 fF wire load on
CMP_CLK. The deck also sets ``rshunt`` to 1 Tohm, because without it two of about a hundred hand-run samples of the
first cut stopped during regeneration. Once the inputs got their filters, two of 20 samples stopped again at a strobe
edge with a maximum step of 20 ns, and the deck now steps at most 5 ns; all 20 run through (CI run of 20f7383). The
fine pass ends at 15.0 us, before the strobe edge at 15.05 us that falls on the ramp's last breakpoint.

Results
-------

All figures are from the schematic.

``signoff sim signoff/almond.toml comparator --corner tt`` ran 20 mismatch samples. The offset sigma is 0.560 mV, and
the offsets span -1.375 to 0.975 mV. ``delay_ns`` spans 4.29 to 4.64 ns and ``delay_large_ns`` 3.50 to 3.59 ns.
That run came before the input filters. With the filters and the 5 ns step (the bench of commit 1f0ada5) the same
command gave an offset sigma of 0.621 mV, offsets of -1.275 to 0.975 mV, ``delay_ns`` of 4.27 to 4.54 ns and
``delay_large_ns`` of 3.51 to 3.59 ns.

``signoff sim signoff/almond.toml comparator --corner ss_cold,ss_hot,ff_cold --samples 0`` gave these figures. The
offset there is the bench's step and not a measurement, since a single unmismatched sample has no offset to find.

========= ======== ============== ========
Corner    delay_ns delay_large_ns idd_ua
========= ======== ============== ========
ss_cold   5.24     4.23           100.9
ss_hot    6.41     5.18           101.7
ff_cold   2.90     2.39           103.3
========= ======== ============== ========

Open points
-----------

The offset sigma meets the 1.5 mV limit but not the 0.5 mV design target of the trim budget. The pre-amplifier's pair
and its loads now set the offset, and we have not yet split the sigma into its terms for this sizing.
