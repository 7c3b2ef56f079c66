Whole-IP simulation
===================

The whole-IP benches (top and stress) simulate every analog block as transistors, with the
sequencer in Icarus through ngspice's d_cosim. The sequencer's inputs are read through kit
sky130_fd_sc_hd__buf_2 cells and its outputs are driven by them, so no ideal element stands between
the logic and the level shifters. The sequencer's d_cosim model is compiled from rtl/ by the build.

Run time
--------

The plan allowed 180 s of one thread for the top run at ss_2v7_m40. The first cut is far above it,
and the run time is recorded here as it was measured.

.. list-table::
   :header-rows: 1

   * - run
     - cells
     - CPU for the simulated time
   * - first 0.3 us of top, tt_3v3_27, default tolerances
     - first cut (divider of 48 poly units, clock driver of 190 MOS, comparator of 109 MOS)
     - 69 s
   * - the same, abstol 1e-10
     - first cut
     - 37 s
   * - the same, abstol 1e-10, divider replaced by ideal resistors (profile only)
     - first cut
     - 18 s
   * - first 0.3 us of top, tt_3v3_27, abstol 1e-10, trtol 2
     - divider of 6 poly units, clock driver of 69 MOS, comparator of 44 MOS
     - 8 s
   * - whole top run (16 us), tt_3v3_27
     - the same
     - 500 s
   * - whole top run (16 us), ff_3v6_125
     - the same
     - 495 s

Design failures
---------------

**Top run stopped by the bench's time limit.** The first whole-IP run at tt_3v3_27 was still running
after 40 minutes, when its time limit ended it. A profile of the first 0.3 us showed that the
kit's res_xhigh_po model, whose body resistance is an expression of its own terminal voltages,
cost as much per Newton iteration as all the transistors together, and that the clock driver and
comparator held most of the transistors. The divider was redesigned with six poly resistors
(doc/divider.rst), and the clock driver and comparator with 69 and 44 MOS (doc/clock_driver.rst,
doc/comparator.rst). Together these cut the CPU time of the profile by a factor of nine.

**Comparator decisions following the time grid.** With a coarse time step, the trapezoidal rule
flipped the sign of the comparator latch's small differential during regeneration, so decisions
near the threshold followed the time grid instead of the input (doc/comparator.rst). The whole-IP
decks set trtol=2, which held the wrong decisions to about 1 mV on the comparator's slow-ramp deck.
