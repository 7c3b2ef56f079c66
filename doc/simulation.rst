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

**Timestep collapse in the phase NOR.** With the cheaper clock driver, the stress sequence at
tt_3v3_27 stopped with ngspice's "timestep too small" at the first pump pulses. The cause was the
order of the two PMOS in each phase NOR, which left a floating select node half on and the phase
gate in contention for the whole pulse (doc/clock_driver.rst). The select PMOS now sits on the rail
side, and the sequence runs at tt_3v3_27 and ff_3v6_125.

**Whole-IP runs failing at ss_2v7_m40.** At ss_2v7_m40 the top deck, which then started from an
operating point at full supply, stopped with "timestep too small" at 0.28 us, at the first pump
pulses, and at tt_3v3_27 it sometimes started with SAMPLE stuck high, so that the pump never ran
and the supply current rose to 1.04 mA. Whether it did depended on the run's length, which sets
ngspice's first time steps. The operating point of the whole IP has no good solution: the floating
wells have no DC path but reverse junctions, and ngspice fell back to a transient operating point
that left the logic of the clock driver in arbitrary states. Attempts that did not cure it:

1. Integration and tolerances, on a reduced deck (the clock driver, two level shifters and both pump
   branches): default tolerances, trtol 1 and 2, reltol 1e-4, vntol 1e-4, itl4 100, method=gear with
   and without maxord 2, xmu 0.3, rshunt from 1e9 to 1e12. Each stopped, or crawled, near the same
   instant.
2. A shunt capacitance on every node (cshunt). 5 fF and more let the reduced deck run through at
   ss_2v7_m40, but with 10 fF the whole IP at tt_3v3_27 started with SAMPLE stuck high.
3. gmin 1e-10. The run at ss_2v7_m40 then started from a false solution with VHV at 14.65 V and never
   pumped, and with VHV and VOUT held at 0 V by .ic for the operating point it had not started the
   transient after 5 minutes.
4. A fixed largest step of 0.5 ns. This made the runs repeatable but did not cure the start.

Fix: the top deck now ramps VDDIO and VCCD from zero over 1 us, releases RST_N at 1.1 us and raises
EN at 1.2 us, as the stress sequence always did and as a power-up does. Every node then starts from
the trivial solution at zero supply. With this start the top deck runs at tt_3v3_27 and ff_3v6_125,
and mismatch samples 1 and 3 at ss_2v7_m40 ran in about 10 minutes with every figure met. The
nominal run at ss_2v7_m40 and samples 2 and 4 had not ended after 20 minutes, and the stress
sequence at ss_2v7_m40 still stops with "timestep too small" at 1.53 us at the phase line PH1. Both
stay open in signoff/pending.

In the mismatch run of a clean clone (30 samples at ss_2v7_m40, first 26 seen), samples 1, 3, 8, 9,
11, 14, 15, 18 and 19 regulated with every figure met (mean VHV 7.945 to 7.993 V), samples 12, 13, 16
and 21 ended with VHV under 0.07 V because the pump never started, and the nominal run and samples
2, 4, 5, 6 and 7 did not end within the bench's 20 minutes. A pump that never starts points at the
start-up state of the clock driver (its dynamic select latches and ratioed last-phase latch, or its
SAMPLE path) rather than at the simulator alone, and is the next thing to examine at ss_2v7_m40.

**Poly resistor model at the last time point (open).** The stress run at tt_3v3_27 ended with the
clock driver's RC delay node (late_rc, a 2.2 um long res_xhigh_po into a MIM) at 590 kV at its
last time point, 46 us, so vgs_max reads 590261 V at xdut.xclock.xm5. The run's other figures are
ordinary (vds_max 8.08 V, t_restart_us 4.63 us); earlier points of that node were not examined. The kit's res_xhigh_po
body resistance is an expression of its own terminal voltages, and such a short unit is the most
exposed to it. The fix is to build that delay without so short a poly unit; it is not made yet.
