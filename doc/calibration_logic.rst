Calibration logic
=================

``almond_cal`` (rtl/almond_cal.sv) runs the successive-approximation search over the 5-bit trim code. A two-flop
synchroniser releases the search two cycles after ``rst_n`` rises. Each bit then takes six cycles of the 10 MHz clock,
MSB first: the trial code goes out in the first cycle, the current loop and the swing replica settle for five,
``cmp_clk`` is high for the whole sixth, and the edge that ends the sixth clears the bit under test when ``cmp`` is 1.
``done`` rises at the edge that decides the last bit, cycle 32 after the release, and the code holds until the next
reset. While ``done`` is low the trim DAC carries no half-LSB unit, and once ``done`` is high it adds one. Each trial
therefore compares the bare code with the target, and the final swing of code + 1/2 lies within half an LSB of it, so
the search ends on the nearest code.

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

In the analog benches the logic runs through ngspice's d_cosim with Verilator. ``almond_cal_cosim`` wraps it with one input
vector ``{cmp, rst_n, clk}`` and one output vector ``{done, cmp_clk, trim[4:0]}``, because vlnggen reorders ports.
``make`` builds build/almond_cal_cosim.so with the steps of ngspice's vlnggen script written out in the Makefile,
since vlnggen names its output only after a .v source and writes it into the working folder.
benches/include/calibration.sp holds the clock, the reset, the bridges and the 1 kohm resistors into the IP's logic
pins, and the link and trim benches share it.

d_cosim drives all outputs low at the operating point, and Verilator sees no reset edge while ``rst_n`` is already
low at time zero, so in a co-simulated bench the code reads 00000 until the first clock edge during reset, about 50 ns
into the run.

The tests in tests/test_logic.py lint both files with ``verilator --lint-only -Wall`` and run
benches/cosim_smoke.sp, which closes the loop with a behavioural comparator, for every target code from 0 to 31. The
search ends on the target each time, with ``done`` by cycle 33, and a missing library fails the run.

Logic bench
-----------

The command bench ``logic`` (benches/logic.py) builds and runs two testbenches in its run folder. It prints
``failures``, the failed checks of both, and ``unknowns``, the output bits that the reset test still finds unknown
after reset. The rows logic_bench and logic_unknowns hold both at 0, at tt only, because no corner applies to RTL. A
missing tool, a failed build, a crash, a hung run or a line of output that it can't read makes the bench exit with an
error and print no figure.

The self-checking bench (benches/logic/almond_cal_tb.sv) runs in Verilator with ``--binary --timing``. Its trim DAC
gives a swing of the code, plus half an LSB once ``done`` is high, and its comparator decides on the rising
``cmp_clk`` and holds the result, as the NOR latch of almond_comparator does. ``cmp`` is 1 when the swing exceeds the
target. The targets are the middle of each of the 32 codes and a tenth of an LSB either side of every boundary from 0
to 32, 98 in all. Each target runs twice. A search toward the mirrored target (31 minus the target) is cut off by a
reset after 1 to 30 clock edges, and the target's own search then starts from the new release. Resets and releases
fall at varying points within the clock cycle.

Edge n below is the nth rising clock edge after ``rst_n`` rises. The synchroniser takes edges 1 and 2, the six cycles
of bit b (0 for the MSB) end at edges 3 + 6b to 8 + 6b, and ``done`` rises at edge 32. Every output is sampled 1 ns
after each edge and 2 ns before the next.

.. list-table::
   :header-rows: 1

   * - Check
     - Passes when
   * - reset state
     - trim is 10000 and ``done`` and ``cmp_clk`` are low, 1 ns after ``rst_n`` falls and at the release
   * - trial codes
     - during bit b, trim holds the bits already decided, bit b set and the lower bits clear
   * - strobe cycles
     - ``cmp_clk`` is high exactly after edges 7, 13, 19, 25 and 31, rises five times, and stays low after ``done``
   * - done cycle
     - ``done`` rises at edge 32 or 33
   * - final code
     - the code is the target's nearest, the target rounded down and kept within 0 to 31
   * - code held after done
     - trim and ``done`` stay put for 24 cycles while ``cmp`` follows a pseudo-random sequence

A search that is cut off gets the first three checks only, so a run makes 196 searches and 882 checks.

The reset test (benches/logic/almond_cal_reset_tb.sv) runs in Icarus with ``-g2012``. ``clk``, ``cmp`` and ``rst_n``
start unknown, and ``rst_n`` is driven low while the other two still are, so the asynchronous reset has to act alone.
Each output bit must then be known and at its reset value, both 1 ns later and after three clock cycles in reset. After
the release every output bit must stay known in each of 40 cycles, and the search must end on code 12 for a target of
12.3. Two Icarus traps shape the test. ``$isunknown`` on a concatenation returned 1 for known values in this Icarus
version, so each bit is compared with 0 and 1 on its own. A reset set low in its declaration gives no edge, and the
outputs would stay unknown until the first clock, so ``rst_n`` is declared without a value and driven low later.

tests/test_logic_bench.py checks how benches/logic.py reads both outputs (known answers, and missing, garbled or
inconsistent summaries, which must fail), that a missing tool, a crash, a warning on stderr or a hung run fails, and
runs the bench end to end in a temporary folder.

The planted fault tests/cases/faults/logic_strobe_phase.patch sets ``StrobePhase`` to 3, which moves the strobe into
the fifth cycle of each bit. The code still comes out right against the behavioural comparator, but with the patch
applied to a copy of the project, ``signoff sim signoff/almond.toml logic --corner tt --samples 0`` gave 180 failed
strobe checks (RTL in Verilator). The 16 searches that a reset cuts off before their first strobe cannot see it.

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
