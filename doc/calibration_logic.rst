Calibration logic
=================

``almond_cal`` (rtl/almond_cal.sv) runs the successive-approximation search over the 5-bit trim code. A two-flop
synchroniser releases the search two cycles after ``rst_n`` rises. Each bit then takes six cycles of the 10 MHz clock,
MSB first: the trial code goes out in the first cycle, the current loop and the swing replica settle for five,
``cmp_clk`` is high for the whole sixth, and the edge that ends the sixth clears the bit under test when ``cmp`` is 1.
``done`` rises at the edge that decides the last bit, cycle 32 after the release, and the code holds until the next
reset. While ``done`` is low the DAC adds half an LSB, so the search ends on the nearest code.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - clk
     - in
     - 10 MHz calibration clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - cmp
     - in
     - comparator decision, 1 when the swing is too large
   * - cmp_clk
     - out
     - comparator strobe, high in the sixth cycle of each bit
   * - trim[4:0]
     - out
     - trim code, 10000 during reset
   * - done
     - out
     - search finished, code held, half-LSB step off

In the benches the logic runs through ngspice's d_cosim with Verilator. ``almond_cal_cosim`` wraps it with one input
vector ``{cmp, rst_n, clk}`` and one output vector ``{done, cmp_clk, trim[4:0]}``, because vlnggen reorders ports.
``make`` builds build/almond_cal_cosim.so with the steps of ngspice's vlnggen script written out in the Makefile,
since vlnggen names its output only after a .v source and writes it into the working folder.
benches/include/calibration.sp holds the clock, the reset, the bridges and the 1 kohm resistors into the IP's logic
pins, and the link and trim benches share it.

Two behaviours matter to a bench. d_cosim drives all outputs low at the operating point, and Verilator sees no reset
edge while ``rst_n`` is already low at time zero, so the code reads 00000 until the first clock edge during reset,
about 50 ns into the run. For a later Icarus reset test, ``$isunknown`` on a concatenation returned 1 wrongly in
this Icarus version, and a reset set low in its declaration gives no edge, so the outputs stay unknown until the first
clock.

The tests in tests/test_logic.py lint both files with ``verilator --lint-only -Wall`` and run
benches/cosim_smoke.sp, which closes the loop with a behavioural comparator, for every target code from 0 to 31. The
search ends on the target each time, with ``done`` by cycle 33, and a missing library fails the run. The
self-checking logic bench and the Icarus reset test are not built yet (signoff/pending).

OpenROAD flow
-------------

flow/run_flow.py takes ``almond_cal`` through the stock OpenROAD-flow-scripts on the ihp-sg13g2 platform, with the
settings in flow/config.mk and the constraints in flow/almond_cal.sdc. ``make flow`` runs it into build/flow, and the
sign-off bench ``flow`` runs it in its own run folder. The flow itself works in the folder's orfs/ subfolder, which
the script empties first. We time at the kit's slow Liberty view (1.08 V, 125 C) and its fast one (1.32 V, -40 C),
which bracket the DVDD range and the IP's -40 to 85 C.

The clock is 10 MHz on ``clk``. ``cmp`` is given 30% of the period as its latest arrival and 2% as its earliest,
because the comparator is strobed by ``cmp_clk`` a whole cycle before the edge that samples it. The outputs leave
20% of the period to the level shifters and drive 20 fF each. ``rst_n`` keeps its recovery check, and its removal
check is dropped because the synchroniser retimes the release. The SDC also holds the 5% derate (early 0.95, late
1.05, on cell and net delays), so the flow repairs against the same derate that the figures are read with.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - DIE_AREA, CORE_AREA
     - 150 um square, core 110 um square, 20 um in
     - the platform's power ring needs a core of 100 um or more
   * - CORNERS
     - slow fast, HOLD_SLACK_MARGIN 0.1 ns
     - the stock flow repairs one corner otherwise
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock nets too
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - timing repair runs after the SDC is read again with propagated clocks
   * - MAKE_TRACKS, FASTROUTE_TCL
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3
     - the platform's tracks miss the cell grid
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - decap cells break the kit's M1.b rule
   * - NUM_CORES, OR_SEED
     - 2, 7
     - a shared machine, and a repeatable run

After the flow, openroad reads 6_final.odb with the OpenRCX parasitics of the routed layout (6_final.spef) at both
corners, sources the SDC, and prints the worst setup and hold slack of each corner. ``setup_slack_ns`` and
``hold_slack_ns`` are the worse of the two. ``violations`` adds up the following, and a marker that the router left
and the final check sees again counts twice:

- DRC markers in the router's last report (5_route_drc.rpt), whose count must equal the last iteration's count in
  the route log,
- DRC markers of a check of 6_final.odb, fill cells included (drt::check_drc),
- nets that break the antenna rules (check_antennas on 6_final.odb),
- pins over Liberty's or the SDC's maximum slew, capacitance or fanout.

The script exits non-zero when the flow fails, when a report or figure is missing or can't be read, when a slack has
no constrained path behind it, or when ``check_setup`` reports anything. tests/test_flow_reports.py checks the
readers on report excerpts in tests/cases/flow.

The figures below come from ``signoff sim signoff/almond.toml flow --corner tt --samples 0`` on commit a9d5911, on
the routed and extracted layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack
     - 69.39 ns
     - 69.64 ns
   * - Worst hold slack
     - 0.378 ns
     - 0.130 ns

The worst setup path runs from ``cmp`` into the trim register, and the worst hold path is the trim register's own
enable loop. There were no violations of any kind counted above. Synthesis gave 60 cells, 17 of them flip-flops,
and the routed block holds 1442 um^2 of cells at 12% utilization, with 5 clock buffers and one hold buffer. The
run took under a minute on 2 cores.
