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
self-checking logic bench, the Icarus reset test and the OpenROAD flow are not built yet (signoff/pending).
