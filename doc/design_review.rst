Design review
=============

The plan was reviewed before design work, against the specification and the plan alone.
Each finding below came with a worked failing case, and each has a fix in the circuit, the logic or
the benches, with the run that covers it and its status. A second reading of the plan raised cases
C1 to C5, entered the same way. No limit of the specification was eased.
Status is as of the runs named in the tables and in doc/simulation.rst.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - At ss_2v7_m40 with low MIM and floating wells the pump falls short of the load and start-up
       exceeds 10 us.
     - serious
     - Pump capacitance set from the measured slow-corner current with floating wells. The measured
       current was about three times the plan's estimate (diode drop 1.03 V, not 1.35 to 1.45 V), so
       1.4 pF per stage was chosen, below the plan's window, to favour the fast-corner ripple
       (see doc/pump_branch.rst).
     - pump_branch at ss_2v7_m40 and ff_3v6_125; top t_startup_us and t_switch_us
     - met: top at ss_2v7_m40 (core extracted) starts in 4.04 us and closes the switch in 0.96 us; 27 of 30 mismatch samples regulate (7.934 to 8.030 V), three stop or crawl in the simulator (open)
   * - R2
     - A decision landing mid-pulse, a SAMPLE taken from gated phases, or a repeated phase after a
       skip breaks the skip loop.
     - serious
     - SAMPLE from the raw clock, decision retimed on the next raw edge, a toggle that makes fired
       pulses alternate.
     - clock_comparator at ss_2v7_m40 and ff_3v6_125 (pulses_after_high, pulses_ok,
       step_pulses_ok, decision_slack_ns); top ripple_pp and vhv_peak
     - met: the static clock driver keeps the alternation at three corners and with each delay 10 %
       short and long; top ripple_pp 0.074 to 0.120 V and vhv_peak at most 8.05 V
   * - R3
     - The divider's own substrate capacitance and the comparator's input make VFB lag VHV, so the
       start-up overshoots.
     - serious
     - Compensated MIM ladder trimmed with the parasitics and the real comparator input included.
     - divider_ramp at three corners and two crossings; top vhv_peak
     - met: top vhv_peak 8.02 to 8.05 V at three corners
   * - R4
     - Pump-diode stress judged to the wrong diffusion.
     - serious
     - The stress bench takes the source of the instant (higher diffusion of a PMOS, lower of an
       NMOS) and prints gate to the other diffusion, gate and source to the well, and every MIM.
     - stress at every corner; pump_branch gs_fwd_max, gd_rev_max
     - met at three corners: vgs_max at most 4.37 V (shifter cascode), vds_max at most 8.09 V (switch)
   * - R5
     - A restart meets wells still charged from the last run.
     - serious
     - Restart measured in the stress sequence after 2 us off with VHV discharged by the bench (the
       wells keep their charge for milliseconds), and held to the start-up limit by the
       project's row restart_time (case C1).
     - stress t_restart_us at every corner
     - met: 4.53 us at ss_2v7_m40, 2.28 us at tt_3v3_27, 1.65 us at ff_3v6_125 (make datasheet runs)
   * - R6
     - RST_N in ON turned the low side on while the high side was still on.
     - serious
     - Reset clears SW_ON and PUMP_EN and holds SW_GND low; SW_GND returns only after the reset
       release has passed its synchroniser.
     - stress (RST_N pulse in ON) at three corners; seq cases reset_on and reset in every state
     - met: seq failures 0, reset_unknown_outputs 0
   * - R7
     - The shifter's latch powers up with the switch on.
     - minor
     - Start-up capacitors from VHV to the switch-gate side and from the other side to VBIAS.
     - hv_switch bench; top sw_vsg_early_max, with the mismatch runs
     - met: sw_vsg_early_max 0.063 to 0.093 V at three corners
   * - R8
     - Level shifters fail at VCCD 1.62 V with VDDIO 3.6 V.
     - minor
     - Pull-downs six times the loads.
     - ls_up at that crossing
     - met (delay at most 1.95 ns)
   * - R9
     - With VREF absent every decision is high and READY rose with VHV at 0 V.
     - minor
     - VHV_OK is set only by a high decision that follows a low one.
     - comparator bench with VREF at 0 V; seq vref_absent (the model, FAULT after 512 cycles); top
       with VREF at 0 is not run
     - met on the block and the model; not run on the whole IP
   * - R10
     - A single high decision is missed by the synchroniser.
     - minor
     - VHV_OK is sticky until ARM falls; ARM stays low until the cleared flag has been seen.
     - comparator and clock_comparator vhv_ok_ok; top ok at three corners; seq isolated_high_first
       and isolated_high_ramp
     - met
   * - R11
     - The middle node of a series MIM pair has no DC path.
     - minor
     - Diode-connected PMOS stacks from each plate to the middle node (D9); each MIM's voltage is
       printed.
     - stress mim_v_max; pump_dc mim_dc_max at 125 C
     - fixed: stress at most 4.21 V, hot DC at most 3.58 V, at three corners
   * - R12
     - CPU time of the whole-IP runs unmeasured.
     - minor
     - Timed in the first cut.
     - timed top and stress runs
     - timed (doc/simulation.rst); see D1

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 22 12

   * - id
     - case
     - fix
     - covered by
     - status
   * - C1
     - A restart from 0 V with charged wells can miss the 10 us start-up limit, and no row held it.
     - Project row restart_time, max 10 us, on stress t_restart_us at every corner.
     - stress
     - met at three corners (at most 4.53 us)
   * - C2
     - Ripple is larger with the switch open (21.5 pF) than closed, and top measured only closed.
     - top raises PROG after a regulation window with the switch open that follows READY, and
       ripple_pp is the larger of the two windows. The pump capacitance was bounded with 21.5 pF.
     - top ripple_pp, ripple_open, ripple_closed
     - fixed
   * - C3
     - READY stayed high while VHV was low after a short program pulse, so a second closing missed
       the switch time.
     - ARM falls in BREAK_ON and clears VHV_OK; READY stays low until a fresh VHV_OK has come
       through the synchroniser; IDLE leaves to BREAK_ON only with READY high.
     - RTL; top ok at three corners; seq prog_long, prog_short and prog_waits_for_ready
     - fixed (ARM a handshake); seq failures 0
   * - C4
     - The shifter's start-up capacitor on VBIAS disturbed the feedback tap at each switch
       transition.
     - VBIAS comes from a string of its own with its own capacitors.
     - divider_ramp ratio_kick_pct (a 3 V kick into 0.2 pF moves the ratio by under 0.003 %);
       top vhv_mean_after
     - fixed; top vhv_mean_after 7.98 to 7.99 V at three corners
   * - C5
     - PROG entered the state machine without a synchroniser.
     - PROG passes a two-stage synchroniser, and t_switch_us is measured from the PROG pin.
     - RTL; top t_switch_us
     - fixed

Findings of the review of the first cut
---------------------------------------

A review of the first cut as built (netlists, waveforms and reruns of the top bench) raised D1 to
D8, and a review of the revised plan D9 to D11. Figures are from the runs named here and in
doc/simulation.rst, with the core (pump_branch and phase_driver) extracted from its layout unless a
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 18 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - D1
     - CI does not fit a two-core machine: 430 CPU-minutes, most of it in runs that ended only at
       their time limit.
     - serious
     - Windows that follow events, a bench discharge of VHV before the restart, no short poly
       resistor, bypass and chgtol measured and taken, time limits of 8 minutes (top, stress)
       instead of 18 and 25. KLU was measured in the first cut (20 % faster on 3.2 us) and was not
       taken, since the figures were only checked without it.
     - doc/simulation.rst run-time table; .ci/run prints wall and CPU time
     - whole CI 125 CPU-minutes (1287 s on eight cores, commit 5b854f8), within 150; open: a top
       run at ss_2v7_m40 takes 179 s against 150 s (signoff/pending cpu_budget)
   * - D2
     - Runs that do not end at ss_2v7_m40 (nominal, 13 of 30 samples, stress at 1.53 us).
     - serious
     - The stalls sat at phase edges early in the start-up, when the middle nodes of the series MIM
       pairs were pulled below the phase line and below ground and their 1 um2 junction diodes and
       well diodes went into forward bias. With those junctions removed (a diagnostic) the four
       samples that still stalled (10, 14, 18, 19) ended; with bypass off, itl4 200, gmin 1e-9 or
       Gear they did not. The middle nodes are now biased by diode-connected PMOS stacks (D9), with
       which those four samples end. The stress run at ss_2v7_m40 and samples 8 and 21 then
       stalled at 1.0565 us in the same kind of event, where the lower bias stacks' n-wells on the
       middle nodes go into forward bias to the substrate (removing those well diodes lets sample 8
       pass). reltol 2e-3 carries the stress run (doc/simulation.rst). With the bridge into the
       sequencer on one threshold (E1), samples 8, 9, 17, 24 and 28 stopped and sample 12 did not
       end in 8 minutes. The lower stacks then moved into floating wells of their own, which
       carried those six through; samples 5, 10 and 30 now stop at 1.031 us and sample 28 does not
       end, and 26 samples regulate at 7.933 to 8.030 V (make datasheet runs).
     - top and stress at three corners; the 30 samples
     - see the mismatch row and signoff/pending step_collapse
   * - D3
     - The pump never starts in 7 of 30 samples; the start hangs on delays and on the step.
     - serious
     - Static clock driver (first cut); the select latch is now set by EN low, so every state of the
       clock driver has a value at power-up and at EN; each delay has a scale parameter.
     - clock_powerup (32 cases, powerup_fails 0 at three corners); clock_margin with each delay
       10 % short and long (margin_fails 0 at three corners); clock_comparator at 0.2 ns and 0.5 ns
       steps at ss_2v7_m40
     - fixed; the pump starts in every sample that ends; the nominal top run at ss_2v7_m40 cut at
       3 us starts the pump at 0.5 ns and 0.2 ns largest steps (VHV 5.36 V at 3 us at 0.5 ns,
       1.38 V at 1.06 us at 0.2 ns), and the 0.2 ns run then stops at the 1.0566 us event of D2
   * - D4
     - A short res_xhigh_po read 590 kV at the last point of the stress run.
     - serious
     - No res_xhigh_po outside the divider; stress prints node_v_max and node_v_min and fails
       outside -2 to 20 V.
     - stress at three corners
     - fixed: nodes stay within -0.98 and 9.69 V
   * - D5
     - Stage 4's single MIM reached 4.998 V.
     - serious
     - Stages 2 to 9 in series pairs (1.4 pF net per stage); project row mim_voltage (stress
       mim_v_max, 5.0 V).
     - stress mim_v_max; pump_branch bench
     - fixed: at most 4.21 V at three corners through the restart (set by the divider's own MIM);
       pump MIMs at most 3.77 V in the pump_branch bench
   * - D6
     - With a 5 ns largest step top ended with READY low.
     - serious
     - The cause was in the logic boundary: the co-simulated sequencer took two clock edges 10 ps
       apart and lost the one-cycle clear of VHV_OK. ARM is now a handshake (first cut's fix). The
       two edges came from the bridge into the sequencer, which passed an unknown between its two
       thresholds (E1); it now has one threshold.
     - top at tt_3v3_27 with 2 ns and 5 ns largest steps
     - fixed: both ok 1, vhv_mean 7.969 and 7.970 V, startup 2.208 us both (schematic core)
   * - D7
     - make sim ran the 30 samples too.
     - minor
     - make sim and make stress run the nominal only; make mc the samples.
     - Makefile
     - fixed
   * - D8
     - Ripple against start-up and restart: one event's charge over the load exceeds the 100 mV
       stretch at ff_3v6_125.
     - minor (goal)
     - Not done. Metering the charge in regulation would need a pump that fires part of itself per
       slot; the restart at ss_2v7_m40 (4.46 us) leaves room for it.
     - top ripple_pp; stress t_restart_us
     - open goal: ripple_pp 0.110 V at ff_3v6_125, 0.142 V at tt_3v3_27 (stretch row only)
   * - D9
     - Series MIM middle nodes drift hot on junction leakage until one MIM holds the whole stage.
     - serious
     - Each half of a pair has a stack of diode-connected 0.42 um pfet_g5v0d10v5 in weak inversion,
       71 to 220 times the middle node's leakage at 125 C, 0.4 % of the branch current.
     - project row mim_dc_hot (pump_dc mim_dc_max, 4.5 V at 125 C)
     - fixed: 3.42 to 3.58 V at 125 C at three corners (lower stacks in floating wells)
   * - D10
     - LVS and the well diodes of the drawn pump exclude each other.
     - serious
     - Every well and every node that carries a well is a port of pump_branch; the n-well diodes
       with the drawn area and perimeter sit one level up (spice/pump_branch_wells.spice), in schematic
       and extracted runs alike.
     - signoff/pump_branch.toml (LVS match); every whole-IP bench
     - fixed
   * - D11
     - Fixed windows in top fail slow designs that meet the specification.
     - serious
     - Windows follow READY and VOUT; the run ends when the last one closes.
     - tests/test_top_bench.py (9 us start-up, 2.8 us switch)
     - fixed

Found while building the model and the sequencer's testbench
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 18 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - E1
     - The bridge into the sequencer passed an unknown between its thresholds (0.3 and 0.7 VCCD),
       and Icarus took 0 to x to 1 as two rising edges. EN to PUMP_EN took 51.5 ns instead of two
       cycles in the model bench's transistor start-up at tt_3v3_27, and the 512-cycle timeout
       would have come after 12.8 us.
     - serious
     - One threshold, 0.5 VCCD (spice/hoylift.spice).
     - model bench (transistor start-up); top at three corners
     - fixed
   * - E2
     - A single false high decision during the ramp raises READY with VHV far below regulation
       (the model, READY at VHV 2.75 V).
     - minor
     - None. A high decision after a low one is trusted by design (R10). At that VHV the divider
       tap is about 0.8 V under VREF, far beyond the comparator's offset and kickback of a few mV.
     - seq isolated_high_ramp (records the behaviour)
     - accepted
   * - E3
     - A model whose pump curve is taken at held VHV levels starts 24 to 33 % too fast, because the
       inner stages lag during a start-up.
     - minor
     - The curve is taken from a start-up ramp of both branches with the IP's own loads on VHV
       (doc/model.rst).
     - model_agreement
     - fixed

Findings of the review of the drawn core, model and logic
---------------------------------------------------------

A review of the IP with the pump core drawn, the model, the sequencer's flow and the datasheet
raised F1 to F13. Figures are from the runs named here and in doc/simulation.rst, with the core
extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 18 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F1
     - Mismatch samples 5, 10 and 30 at ss_2v7_m40 stop with "timestep too small" at 1.031 us,
       when PH1 pulls N7 to N9 below ground and the upper bias stacks' n-wells on Nk are forward
       biased to the substrate; sample 28 crawls.
     - serious
     - The upper stacks in floating wells of their own (ports UW2 to UW9 of pump_branch, drawn apart
       from Nk, each well diode one level up), as the lower stacks.
     - the mismatch row (30 samples); top, stress and pump_dc at three corners; signoff/pump_branch.toml
     - fixed: all 30 samples regulate at 7.939 to 8.027 V; mim_dc_max 3.38 V at most at 125 C,
       mim_v_max 4.21 V, restart 4.46 us at most
   * - F2
     - N9, which carried an upper stack's n-well, reaches -0.94 V at ss_2v7_m40 in the stress run, so
       that well injects into the substrate beside the logic.
     - serious
     - F1, and stress prints well_fwd_max over every n-well of the netlist; project row well_forward
       (at most 0.3 V).
     - stress at three corners; tests/test_stress.py
     - fixed: 0.009, 0.073 and 0.005 V at tt_3v3_27, ss_2v7_m40 and ff_3v6_125
   * - F3
     - At tt_3v3_27 a decision taken 4.5 ns after a pulse does not see it, and a second pulse fires
       (142 mV of ripple).
     - serious
     - To be built: a decision that includes the last pulse's charge, with a timing budget per corner.
     - top double_pulses (not built yet)
     - open
   * - F4
     - The plan's state table gave READY high in BREAK_ON, against the sequencer's handshake (C3).
     - minor
     - The plan follows the sequencer; the datasheet follows the sequencer.
     - seq
     - fixed
   * - F5
     - CI has little room for more drawn blocks (143 CPU-minutes in the last recorded run).
     - minor
     - The budget is kept, and each newly extracted cell is measured before it goes into every
       whole-IP run.
     - doc/simulation.rst run-time table; .ci/run prints its CPU time
     - open: .ci/run took 180 CPU-minutes (10801 s, wall 1817 s on eight cores) in a fresh clone at
       da65363, over its 150, with all 30 samples running to their end and the input followers
       adding about 12 % a run (signoff/pending cpu_budget)
   * - F6
     - The phase driver's falling edge is 0.74 to 0.92 ns, against its own 1 ns lower limit.
     - minor
     - To be built: meet the limit with the dead time kept, or restate it with its origin.
     - phase_driver, clock_margin, top
     - open (signoff/pending crossing_budgets)
   * - F7
     - Removing the second pulse does not meet the ripple stretch at ff_3v6_125, where one event is
       about 127 mV.
     - serious
     - To be built with F3; the stretch needs charge metering (D8).
     - top double_pulses and ripple_pp
     - open (signoff/pending ripple_goal)
   * - F8
     - A later SAMPLE at ss_2v7_m40 sums to about 25 ns against the plan's 22 ns, and the
       clock_comparator bench, fed with at least 10.8 mV of overdrive, cannot show it.
     - serious
     - To be built with F3: a timing budget per corner and a small-overdrive case.
     - comparator and clock_comparator (not built yet)
     - open
   * - F9
     - Interleaving the divider's units would undo its well split and multiply its extracted
       instances.
     - serious
     - To be kept when the divider is drawn: folded strips with the split kept, its row on the
       extracted divider_ramp figures.
     - divider_ramp on the drawn divider (not drawn yet)
     - open
   * - F10
     - The comparator's offset budget is a standard deviation, which a per-run row cannot judge.
     - serious
     - To be kept when the comparator is drawn: its row is the drawn cell's offset at nominal
       against a stated allowance, and mismatch stays with the whole-IP row.
     - comparator on the drawn cell (not drawn yet)
     - open
   * - F11
     - The origin first given for the phase driver's 1 ns limit was wrong (it came from the step
       collapse, not from supply bounce), and a slower edge threatens the dead time.
     - serious
     - Part of F6.
     - as F6
     - open
   * - F12
     - With the switch closed for 40 us the mean VHV climbs to 8.219 V at tt_3v3_27 and 8.250 V at
       ff_3v6_125, because the comparator's mean input current drops about 25 mV across the
       divider tap's 1 Mohm.
     - serious
     - The charge came from the simulator's tolerances (bypass and reltol), not from the devices. The
       comparator's inputs are now native NMOS source followers, so VFB and VREF drive only a static
       gate; the pair is 24 / 2 um with a 2 / 0.5 um tail, and C1 and R6 of the divider were retrimmed.
     - project rows vhv_mean_long and vhv_drift_long (regulation_long at three corners); top_long
       at tt_3v3_27 and ff_3v6_125 (doc/simulation.rst)
     - fixed: regulation_long end means 8.066, 8.002 and 8.063 V with drifts of 5.3, 0.1 and 0.6 mV
       (150 and 370 mV at tt_3v3_27 and ff_3v6_125 with the earlier cells); over 40 us the whole IP
       holds 8.056 to 8.065 V (tt_3v3_27) and 8.110 to 8.128 V (ff_3v6_125)
   * - F13
     - `make build sim CORNER=tt_3v3_27` in a fresh clone fails: the whole-IP runs need the
       layouts, which only the signoff target drew.
     - serious
     - sim, mc, stress and model depend on the layouts; .ci/run runs the README's first command in
       its fresh clone.
     - .ci/run
     - fixed
