Whole-IP simulation
===================

The whole-IP benches (top and stress) simulate every analog block as transistors, with the
sequencer in Icarus through ngspice's d_cosim. The sequencer's inputs are read through kit
sky130_fd_sc_hd__buf_2 cells and its outputs are driven by them, so no ideal element stands between
the logic and the level shifters. The sequencer's d_cosim model is compiled from rtl/ by the build.

Top testbench
-------------

benches/top.sp powers the IP up from zero and runs it through one program pulse. VDDIO and VCCD ramp
from 0 V over 0.3 us, RST_N is released at 0.4 us and EN rises at 0.5 us. The sequencer is held in
reset during the ramp, so the level shifters only have to follow static inputs. RST_N and EN are two
clock periods apart because the reset synchroniser needs two edges. With the first-cut clock driver a
0.2 us ramp made the run crawl (see Design failures); the static clock driver starts cleanly after
0.3 us.

Every window is placed a set time after the event that opens it, so a slower start-up or switch
moves the windows instead of failing the run. Two bench timers (a B source charging 1 pF with 1 uA)
count from the first rise of READY and from the first crossing of 7.6 V by VOUT while PROG is high.
PROG is made by the bench from these timers and driven through 50 ohm with a 1 ns edge.

.. list-table::
   :header-rows: 1

   * - window or edge
     - placed at
     - length
   * - switch open
     - 0.3 us after READY rises
     - 0.6 us
   * - PROG rises
     - 0.9 us after READY rises, as the open window closes
     -
   * - switch closed
     - 0.4 us after VOUT passes 7.6 V, so that VHV has recovered from the charge sharing
     - 0.6 us
   * - PROG falls
     - as the closed window closes
     -
   * - after the pulse
     - 0.3 us after PROG falls at the pin, once the switch has opened
     - 0.4 us

The run stops 20 ns after the last window closes (ngspice's stop when on the VOUT timer). Its hard
end, 19 us, leaves room for a 10 us start-up and a 3 us switch. A figure whose window has not closed
within the run is not printed, and ok is then 0.

.. list-table::
   :header-rows: 1

   * - figure
     - measured
   * - ok
     - 1 when READY is high and VOUT above 7.6 V at the end of the closed window, and FAULT never rose
   * - t_startup_us
     - EN at half of VCCD to VHV at 7.6 V
   * - vhv_peak
     - highest VHV of the run
   * - sw_vsg_early_max
     - largest VHV minus the switch gate (xdut.gp) before PROG rises
   * - t_switch_us
     - PROG at half of VCCD at the pin to VOUT at 7.6 V
   * - vhv_mean, ripple_closed
     - mean and peak-to-peak VHV in the closed window
   * - vhv_mean_open, ripple_open
     - the same in the open window
   * - ripple_pp
     - the larger of ripple_open and ripple_closed
   * - idd_ma
     - mean current from VDDIO and VCCD together in the closed window
   * - vhv_mean_after
     - mean VHV in the window after the pulse

A window of 0.6 us holds 24 slots, three to five pump events at every corner, which is enough for
the peak-to-peak ripple and the mean. The window after the pulse adds about 0.7 us to the run. It
is kept because the end of a long program pulse must also meet the vhv_mean limits.

tests/test_top_bench.py runs the measurement part of the deck on a stand-in (tests/cases/top_standin.sp)
whose waveforms are placed from the deck's own window settings. The cases cover known figures, a
9 us start-up, a 2.8 us switch, both together, ripple taken from either window, FAULT clearing ok,
a VOUT that never rises and a READY that never rises.

Stress testbench
----------------

benches/stress.py builds a deck from benches/stress.sp and the netlists, saves every node of every MOS
and MIM, and reports the largest voltage across each kind of terminal pair over the whole run. The
power-up and the simulator settings are those of the top testbench, and the rest of the sequence is timed from the first rise
of READY by a bench timer:

.. list-table::
   :header-rows: 1

   * - after READY (us)
     - event
   * - 0.3
     - PROG rises, the switch closes
   * - 1.3 to 1.4
     - RST_N pulsed low with the switch on; the sequencer starts again and closes the switch again
   * - 2.9
     - PROG falls, the switch opens
   * - 3.3
     - EN falls (shut-down)
   * - 5.3
     - EN rises again (restart)

While EN is low after the shut-down, VHV and VOUT are discharged through 2 kohm bench loads. The
10 uA load alone would take tens of microseconds. The floating wells keep their charge for
milliseconds, so a restart after 2 us off meets them as charged as after a long pause. The run
stops 0.3 us after VHV passes 7.6 V again, or at 31 us.

Besides the device figures (vgs_max, vds_max, vgd_max, vgb_max, vbs_max, mim_v_max), stress.py
prints t_restart_us (EN rising again to VHV at 7.6 V) and the highest and lowest voltage of any
device node (node_v_max, node_v_min), with the node and the time in a comment line of its log. A
node above 20 V or below -2 V makes the command exit non-zero, because such a value is a fault of the
run rather than a stress figure.

stress.py also prints well_fwd_max, the largest forward bias of any n-well against the substrate
over the whole sequence, V(VSS) minus V(well) in volts. The wells are found in the flattened
netlist that the bench judges: the body of every PMOS, the n side of every diode whose n side is
an n-well or a deep n-well (sky130_fd_pr__model__parasitic__diode_pd2nw and the kit's other pd2nw,
ps2nw and deep n-well diodes), and the body of every res_xhigh_po, res_high_po, res_generic_pd and
res_iso_pw that does not sit on the substrate, such as the divider's R3 in its well on VHV. A well
tied to the substrate is left out. Every well node is saved, and a well node that the raw file
lacks stops the bench with an error. A figure of zero or below means that no well was forward
biased. The log gives the worst well's node, a device on it and the time. The project's row
well_forward holds the figure to at most 0.3 V at the three corners.

The stress figures of the upper stacks' devices need a note. Their floating well stays near the
highest voltage its stack has seen while the diffusions of a stack fall with a shut-down, so vgb_max
and vbs_max are set by such a device: the last device of stage 9's upper stack, from MID9 to its
well UW9, gives vgb_max 7.11, 6.74 and 7.19 V and vbs_max 5.11, 4.65 and 5.39 V at tt_3v3_27,
ss_2v7_m40 and ff_3v6_125 in the shut-down and restart. The well then stands above the gate, the
channel is inverted, and the oxide sees Vgs (at most 4.41 V over the IP) while the reverse junction
holds the rest.

With every pump well floating, well_fwd_max is 0.009, 0.073 and 0.005 V at the three corners, on
LW7 of branch B at 0.630 us and on WELL9 of branch A at 0.632 and 0.606 us, over 55 n-well nodes
(`signoff sim signoff/hoylift.toml stress --corner tt_3v3_27,ss_2v7_m40,ff_3v6_125 --samples 0
-j 3` at commit 3f9e40a). The pump nodes themselves reach -1.31, -1.07 and -1.40 V (node_v_min)
and carry no junction to the substrate. With the upper stacks' wells still on Nk the figure was
0.938 V on N9 of branch A at ss_2v7_m40 (commit 7585848).

Simulator settings
------------------

Both whole-IP decks set `.options reltol=2e-3 abstol=1e-10 trtol=2 bypass=1 chgtol=3e-14 gmin=1e-10`
and a largest step of 2 ns. Each setting was measured on the whole IP before it was taken.

.. list-table::
   :header-rows: 1

   * - setting
     - why
     - measured
   * - bypass=1
     - skips the evaluation of a device whose terminal voltages have not moved since the last
       iteration; most of the IP's logic and level shifters are static within a slot
     - first 2 us of top: 207 s without, 129 s with, VHV at the end within 0.4 mV
   * - largest step 2 ns
     - the quiet part of each slot is taken in fewer points
     - first 2 us of top: 27 % less time; the whole top run at 0.5 ns and 2 ns gives the same ok
       and figures within their ripple (table below)
   * - chgtol=3e-14
     - the default (1e-14) sets the step on the charge of the smallest nodes in every logic edge
     - whole top run of the 12.5 us sequence: 310 s against 697 s with bypass alone
   * - gmin=1e-10
     - 0.8 nA at 8 V across each junction; with less, runs stopped with "timestep too small" at a
       pump node or a phase line (see Design failures)
     - mismatch samples 2 and 5 at ss_2v7_m40, which stopped or crawled with 1e-11, end with it
   * - trtol=2
     - kept tight, since a coarse step flips the comparator's latch near its threshold
     -
   * - reltol=2e-3
     - with the default (1e-3) the stress run at ss_2v7_m40 stopped with "timestep too small" at
       1.056 us, at a phase edge early in the start-up (Design failures)
     - the stress run at ss_2v7_m40 ends with it; at tt_3v3_27 it moves vhv_mean from 7.974 to
       8.030 V and ripple_pp from 0.093 to 0.131 V (top, core extracted), so the figures carry
       that much uncertainty of the simulation

A looser chgtol does not serve. With chgtol=1e-12 the first 2 us of top took 31 s, but the whole
run regulated at 8.84 V with a peak of 9.69 V, since the divider's tap integrates the step
errors of every pump event. With 1e-13 it regulated at 8.10 V with 156 mV of ripple.

The figures of the settings in use, against the default tolerances and a 0.5 ns largest step, on
the top bench at tt_3v3_27 (ngspice run on the deck that `signoff sim` wrote, with its .spiceinit):

.. list-table::
   :header-rows: 1

   * - run
     - ok
     - vhv_mean (V)
     - ripple_pp (V)
     - t_startup_us
     - t_switch_us
     - idd_ma
   * - settings in use, 2 ns
     - 1
     - 7.970
     - 0.083
     - 2.208
     - 0.558
     - 0.296
   * - settings in use, 0.5 ns
     - 1
     - 7.971
     - 0.083
     - 2.208
     - 0.541
     - 0.296
   * - settings in use, 2 ns, ARM handshake
     - 1
     - 7.968
     - 0.083
     - 2.208
     - 0.639
     - 0.297
   * - default tolerances, 0.5 ns, ARM handshake
     - 1
     - 7.943
     - 0.082
     - 2.208
     - 0.657
     - 0.334

The first two rows were run before the sequencer's ARM handshake (Design failures), the last two
after it; the handshake adds about 0.1 us to the switch time, as ARM now stays low until the
cleared flag has come through the synchroniser. These four runs used gmin 1e-11; the benches now
set 1e-10 (below). The supply current is a mean over the pump events that fall in a 0.6 us window,
which explains most of the spread of idd_ma. The first two rows show the same figures at two
largest steps, within their ripple.

Run time
--------

The CPU seconds below are ngspice's own "Total analysis time" of runs with the core (pump_branch
and phase_driver) extracted and the settings above, from the runs of `make datasheet
DATASHEET_JOBS=6` at commit 2aef267 (`signoff sim signoff/hoylift.toml BENCH --corner
tt_3v3_27,ss_2v7_m40,ff_3v6_125 --samples 0 -j 6` for each bench in turn, while the two top_long
runs shared the machine). The time points are accepted points, with the rejected ones after the
plus. The model bench's four ngspice runs are given apart; the flow's figure is the user and system
time of its tools, as the flow bench prints it.

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - time points
     - CPU (s)
   * - top
     - tt_3v3_27
     - 24249 + 9682
     - 162
   * - top
     - ss_2v7_m40
     - 32836 + 13533
     - 224
   * - top
     - ff_3v6_125
     - 21099 + 9033
     - 142
   * - stress
     - tt_3v3_27
     - 43133 + 17177
     - 248
   * - stress
     - ss_2v7_m40
     - 58056 + 23779
     - 327
   * - stress
     - ff_3v6_125
     - 37730 + 15894
     - 224
   * - regulation_long
     - tt_3v3_27
     -
     - 244
   * - regulation_long
     - ss_2v7_m40
     -
     - 165
   * - regulation_long
     - ff_3v6_125
     -
     - 291
   * - top_long (not in CI)
     - tt_3v3_27, ff_3v6_125
     -
     - 1191, 1168
   * - model (pump ramp, comparator, switch, whole-IP start-up)
     - tt_3v3_27
     -
     - 28 + 9 + 1 + 64
   * - flow (OpenROAD and OpenSTA, CPU of the script)
     - none
     -
     - 81
   * - seq (Icarus)
     - none
     -
     - about 1

On a less loaded machine (three top runs at a time and two other workers), the same top decks with
every pump well floating and the earlier comparator took 121, 165 and 107 s, and with the input
followers 136, 181 and 118 s at the same time points (`signoff sim signoff/hoylift.toml top
--corner tt_3v3_27,ss_2v7_m40,ff_3v6_125 --samples 0 -j 3` at commit 3f9e40a, and on a trial merge
of it with the follower cell of 105d4c4 that was not kept). The followers cost about 12 % a run, and the load of eight runs at a time about 20 % more.

After its figures, top writes two tables into its run folder for the datasheet's plots:
top_waves.txt (VHV, VOUT, EN, PROG and READY on a 10 ns grid of the whole run) and top_window.txt
(VHV and VOUT on a 0.5 ns grid of the closed window). Both are interpolated in a plot of their own,
so no measure reads them.

The 30 mismatch samples at ss_2v7_m40 took 206 to 265 s each, six at a time with the two top_long
runs beside them (`signoff sim signoff/hoylift.toml top --corner ss_2v7_m40 --samples 30 -j 6` of
make datasheet at 30df916), and 165 to 182 s each, four at a time, before the input followers. On an idle core
the first cut's schematic took 134, 149 and 90 s for top at the three corners. The bias stacks of
the series MIM pairs (96 small MOS) and the extracted core add about a quarter.

The budget is 150 s for a top run and 5 minutes for a stress run. Top at ss_2v7_m40 misses it at
every load measured, and stress at ss_2v7_m40 missed it (327 s) under the load of make datasheet
(signoff/pending cpu_budget). Attempts on the top run at ss_2v7_m40:

1. A 5 ns largest step at tt_3v3_27 took the same number of time points as 2 ns (45834 against
   46205), since the edges set the step; no gain.
2. reltol 2e-3 (taken for the stall, above) gave 180 to 184 s. The same run at the default
   reltol was stopped by a 5-minute limit with six runs sharing the machine, and the schematic core
   with the bias stacks took 208 s, so the gain of reltol alone was not measured.
3. KLU gave 148 s with the same figures, but the stress run at ss_2v7_m40 did not end within 8
   minutes with it, so it was not taken (Design failures).
4. Step control. On the top deck at ss_2v7_m40 cut at 2.5 us (9364 accepted and 3506 rejected
   time points, 54854 iterations, 51 s), trtol 4 and 7 and itl4 25 gave exactly the same time points
   and iterations as trtol 2, and vntol 1e-5 and 1e-4 the same time points with 3 to 5 % fewer
   iterations. Only reltol moved them (1e-2 gave 3890 and 914 points in 21 s), which is too loose
   for the ripple figures. The steps are taken at the phase and clock edges (about 220 points in
   each 50 ns period, most of them 0.01 to 0.5 ns long), and with the bias stacks removed from the
   extracted branch (a diagnostic) the full run took as many points. Not taken.

With a time limit of 5 minutes, the top run at ss_2v7_m40 was stopped while six runs shared the
machine, so the limits of top and stress are 8 minutes. CI runs 34 top runs (one of them the README's first command), 3 stress runs, 3 regulation_long
runs, the leak, pump_dc, model, seq and flow benches, the block benches of the drawn cells and the four planted
faults. The wall and CPU time of CI are printed at the end of every .ci/run. In a fresh clone at
commit da65363 with an empty HOME (every pump well floating, the comparator's input followers, the
README's first command and regulation_long added to CI), .ci/run took 1817 s of wall time on eight
cores and 10801 s of CPU (180 CPU-minutes), over the 150 CPU-minutes of its budget
(signoff/pending cpu_budget), or about 90 minutes of wall time on two cores if the CPU time
stayed the same. The 30 mismatch samples took 7514 s
of it (214 to 307 s each, eight runs at a time), top 215, 275 and 178 s, stress 261, 382 and
240 s and regulation_long 252, 165 and 319 s at tt_3v3_27, ss_2v7_m40 and ff_3v6_125. Every
sample ran to its end. The earlier record, 125 CPU-minutes at 5b854f8, had four samples that
stopped early or at their limit.

Each whole-IP bench has a time limit of 8 minutes, so that a run that crawls
fails in minutes.

Design failures
---------------

**Whole-IP runs that did not end at ss_2v7_m40.** With the first-cut clock driver the top run at
ss_2v7_m40 collapsed its step at the start of a phase pulse and never ended, and the stress run
stopped at 1.53 us. The cause lay between the phase drivers' edges and the pump: 30 ohm in series
with each phase (a diagnostic) let the run end. The clock driver was rebuilt as static logic with
its output stages in a cell of their own (doc/clock_driver.rst, doc/phase_driver.rst), whose final
stage of 120 / 96 um sets edges of 0.9 to 2.3 ns into the pump. With it the nominal top and stress
runs end at all three corners. Some mismatch samples at ss_2v7_m40 still stop or crawl (below).

**Step collapse at a pump node or a phase line.** A run can stop with "timestep too small" at a
pump node or a phase line while a phase falls and the nodes that it carries are pulled to 0 V. At
tt_3v3_27 with the default tolerances and a 0.5 ns largest step (the deck that `signoff sim` wrote,
run by ngspice without signoff's .spiceinit), the top run stopped at 1.58 us at n3 of branch A,
with n3 pulled to 0.1 V, its diode fully on and its well at 2.07 V. gmin of 1e-11, cshunt of 1 fF
or Gear integration each carried that deck through. With gmin 1e-11, mismatch sample 5 at
ss_2v7_m40 stopped at 0.807 us on PH2 as it fell, with n2 of branch A at 0 V, and sample 2 had not
ended when the bench's 15-minute limit stopped it. With gmin 1e-10 both end with every figure met
(ok 1, vhv_mean 7.931 V and 7.950 V). Sample 5 also ended with a phase pre-driver of half the
width, which slows the phase edges, but the cell was kept as it is. The cause inside the device
models was not found, and which run stops depends on the step history: the same deck with another
stop time passes. With gmin 1e-10, of the 30 mismatch samples at ss_2v7_m40, samples 14, 18 and 19 stop at 0.91 to
1.03 us on PH1 or PH2 as it falls at the first pump pulses, and sample 10 had not ended after 15
minutes of a loaded core in the signoff run, nor after 19 minutes in a second run on its own deck.
The other 26 regulate at 7.928 to 8.001 V. This is open (signoff/pending).

The four samples were then rerun on their own decks with signoff's .spiceinit, which the stall
needs (without ngspice's HSPICE compatibility mode, set by signoff, sample 14 ends). Each stops at a
phase edge in the first microsecond, when one phase falls to 0 V while the other phase command
rises. The nodes still moving at the last points are the falling phase line, the phase
pre-driver, the clock driver's last-phase latch (a node about 0.14 V below ground), and the middle
nodes of the series MIM pairs, below ground with their junctions. These attempts were recorded:

1. Simulator settings on the samples' decks. Without bypass samples 10, 14 and 18 end but 19 stops
   at the same edge (about 40 % slower); itl4 50 and 200, gmin 1e-9, Gear, KLU and trtol 7 leave
   one or more of them stopping, and gmin 1e-9 and Gear crawl on the stress deck.
2. A series resistance in each phase line. An ideal 30 ohm (a diagnostic) let all four samples
   end, and a 36 ohm res_generic_po in the phase driver (W 40 um, L 30 um) let three end, while
   sample 18 stopped on PH1 at 0.98 us. The resistor was not taken.
3. The middle nodes' junctions. With the 1 um2 junctions of the series-pair middle nodes and their
   well diodes removed (a diagnostic), all four samples ended, so the pump's middle nodes take part.
   The middle nodes are now biased by diode-connected PMOS stacks (doc/pump_branch.rst), and with
   them the four samples end. With that pump, the select-latch change of the clock driver and the
   core extracted, the stress run at ss_2v7_m40 stopped at 1.056 us, and of the 30 samples,
   samples 8 and 21 stop at 1.05 us with the same signature, and sample 9 did not end in 8
   minutes.
4. reltol 2e-3, now in the whole-IP decks, carries the stress run at ss_2v7_m40 through, but not
   sample 8, whose deck cut at 1.2 us stops at the same instant.

5. KLU. The top runs at the three corners were about 20 % faster with the same figures within
   their ripple (vhv_mean 8.018, 7.989 and 7.988 V), but samples 8 and 21 stopped at the same
   instant and the stress run at ss_2v7_m40 did not end within 8 minutes. KLU was not taken.

Samples 8 and 21 and the stress run stop at the same instant, 1.0565 us, as PH2 reaches 0 V and
the middle nodes of the pairs that it carries go about 0.1 V below ground. Each middle node
carries the n-well of its lower bias stack, so its well-to-substrate diode is then forward biased.
With those eight well diodes removed from the deck of sample 8 (a diagnostic), the run passes that
instant, while symmetric junction areas in the stack devices do not help.

6. The lower stacks' wells on the pump node. On the deck of sample 8 cut at 1.2 us, every device
   of the lower stacks had its body moved from MIDk to Nk in the extracted netlist, and the eight
   well diodes moved with them (a diagnostic deck, not committed). The run
   took 59 Newton iterations a time point from the start (6 in the unchanged deck), and stopped
   with "timestep too small" at 0.681 us, earlier than before. The change is also wrong as a
   circuit: the last diffusion of a lower stack sits on the phase line, so inside a well on Nk it
   is a p+ emitter that the phase at VDDIO forward biases while the chain is still below VDDIO,
   injecting into the substrate. Not taken.

7. A stiffer enable line in the clock driver. With the bridge into the sequencer on one
   threshold (below), the 30 samples of `make datasheet` gave 24 that regulate at 7.937 to 8.031 V
   with every figure met. Samples 8, 9 and 28 stop at 1.03 to 1.06 us and samples 17 and 24 at
   0.681 us, at the first pump pulses, and sample 12 does not end within 8 minutes. ngspice names
   the clock driver's en_b (the inverted PUMP_EN, held low by a 1 um NMOS while it gates six
   devices) at four of the five stops. On decks cut at 1.3 us, that NMOS widened to 4 um (a
   diagnostic) carried samples 17 and 24 past their stall, but sample 8 stopped at the same instant
   as before, and a 5 fF capacitor on en_b moved the trouble node of sample 17 to the phase command
   P1 without curing it. Not taken.

8. Floating wells for the lower stacks. On the full decks of the six samples that gave no figure
   (8, 9, 12, 17, 24 and 28), every device of the lower stacks had its body moved from MIDk to a
   well node of its own, LWk, carrying the n-well diode that sat on MIDk, as the pump diodes'
   wells float (a diagnostic on the extracted netlist, not committed). All six ended with ok 1,
   vhv_mean 7.952 to 8.017 V and start-up 4.06 to 4.08 us, in 208 to 226 s of CPU, and sample 1 gave
   7.977 V against 7.981 V before. Such a well charges to its highest diffusion less a junction
   drop and stays there when MIDk is pulled below ground, so no well diode is forward biased. This
   step was taken: each lower stack's well is a port of pump_branch (LW2 to LW9), drawn with its
   n-tap ring apart from MIDk, and carries its well diode one level up (doc/pump_branch.rst). With
   the drawn and extracted cell, the 30 samples (`signoff sim signoff/hoylift.toml top --corner
   ss_2v7_m40 --samples 30 -j 6`) gave 26 that regulate at 7.933 to 8.030 V. Samples 5, 10 and 30
   stop with "timestep too small" at 1.031 us, again naming en_b of the clock driver, and sample 28
   does not end within 8 minutes. The floating wells cure the stalls that they were tried on, and
   others remain at another edge of the start-up.

9. Floating wells for the upper stacks. Samples 5, 10 and 30 stop at 1.0313 to 1.0315 us, as PH1
   falls to 0.07 V and pulls N7 to N9 of both branches 0.17 to 0.38 V below ground. The upper
   bias stacks still had their n-wells on Nk, so those wells' diodes to the substrate were forward
   biased at that instant, the mechanism of the eighth attempt one node higher. Each upper stack
   now sits in a floating well of its own, a port of pump_branch (UW2 to UW9) drawn apart from Nk,
   with its well diode one level up, so no pump node carries a well. With the drawn and extracted
   cell, the 30 samples (`signoff sim signoff/hoylift.toml top --corner ss_2v7_m40 --samples 30
   -j 4`, before the change of the comparator's input path) all end with every figure met:
   vhv_mean 7.939 V (sample 19) to 8.027 V (sample 21), start-up 4.03 to 4.09 us, 165 to 182 s of
   CPU each. Sample 28 no longer crawls.

The cause of every stall traced here was a well diode to the substrate forward biased by a pump or
middle node pulled below ground at a phase edge. ngspice named a node of the clock driver in most
of them, but that node only showed the error. The stress run measures the forward bias of every
n-well of the IP as well_fwd_max (Stress testbench, above).

**Regulated level drifting over a long program pulse.** With the switch closed for 40 us the mean
VHV at tt_3v3_27 rose from 8.01 V to 8.219 V (8.250 V at ff_3v6_125, over the specification's
8.24 V), with the tap 27 mV below its DC ratio and still falling. The comparator's NMOS input
switches passed the pair's charge of about 100 fC a sample through VFB and VREF, and under the
whole-IP tolerances the simulator's charge error made a mean current of it: bypass=1 reuses the
charges of devices whose terminals hardly moved, and reltol=2e-3 leaves an error of the same order
in the Newton solution. In the comparator_charge testbench that current was 5 to 56 nA from each
input, against at most 0.23 nA with tight tolerances (reltol 1e-4, bypass 0), and the kit's 5 V
devices carry no gate current (igcmod and igbmod are 0). The tap's 1 Mohm turned it into a drop of
up to 66 mV, which builds up with the divider's slow time constant of 13 to 23 us, long after the
windows of the top testbench. Attempts that were not taken: bypass=0 alone left 3.3 nA at
tt_3v3_27 and costs about 60 % more time; a matching 1 Mohm behind VREF cancels only the equal part
of two currents that differ by several nanoamperes; a tap of ten times the current costs about
9 uA more from the pump, over a quarter of its reserve at ss_2v7_m40. Fix: the comparator's inputs
are native NMOS source followers, so each pin drives only a static gate, with a 24 / 2 um pair and
a 2 / 0.5 um tail to hold the offset (doc/comparator.rst); C1 and R6 of the divider were retrimmed
for the lighter load on VFB (doc/divider.rst). With the old cells the regulation_long testbench
drifts by 150 mV at tt_3v3_27 and 370 mV at ff_3v6_125; with the followers its drift is 0.1 to
5.3 mV at the three corners (README).

The whole IP through a 40 us program pulse (`signoff sim signoff/hoylift.toml top_long --corner
tt_3v3_27,ff_3v6_125 --samples 0 -j 2`, with every pump well floating and the followers) gives the
mean VHV in the twenty 2 us windows that follow VOUT's first pass of 7.6 V, from commit 30df916:

.. list-table::
   :header-rows: 1

   * - corner
     - first window (V)
     - lowest and highest window (V)
     - last window (V)
     - tap from its DC ratio (mV)
     - CPU (s)
   * - tt_3v3_27
     - 8.056
     - 8.056 to 8.065
     - 8.061
     - +0.68 to +0.76
     - 1191
   * - ff_3v6_125
     - 8.110
     - 8.110 to 8.128
     - 8.116
     - +1.03 to +1.27
     - 1168

Both stay within the specification's 7.76 to 8.24 V to the end of the pulse, where the same run
with the earlier comparator reached 8.219 and 8.250 V. The tap stands slightly above its DC ratio
and moves by 0.1 to 0.25 mV over the pulse, so the level has settled. ss_2v7_m40 was not run.

**Comparator decisions under the whole-IP tolerances.** With the options of the top testbench
(reltol 2e-3, bypass 1) and a 2 ns largest step, scratch copies of the comparator testbench decide
27 to 35 of the 40 decisions at 5 mV overdrive wrongly, and a slow-ramp decision is wrong by up to
16.6 to 20 mV, for the earlier and the present cell alike. At reltol 1e-3 with bypass 0 the earlier
cell had 1 wrong decision and 2.45 mV. The whole-IP figures of mean VHV and ripple therefore carry
an uncertainty of the simulation of up to about 20 mV at the tap (about 0.13 V at VHV). This is
listed in signoff/pending (decision_tolerance) and was not examined further here.

**READY lost after the switch closed.** The top run at tt_3v3_27 at the default tolerances ended
with READY low. The sequencer took two rising clock edges at 4.0018 us, 10 ps apart in the
co-simulation, so BREAK_ON lasted no time and the one-cycle low of ARM never reached the
comparator. VHV_OK was then never cleared, the synchroniser never saw it low, and READY stayed
low. The same loss of the pulse explains the READY low seen earlier with a 5 ns largest step. ARM
now stays low from BREAK_ON until the cleared VHV_OK has come through the synchroniser, so the clear
is a handshake that survives a lost cycle (rtl/hoylift_sequencer.sv). The switch closes about
0.1 us later, since the pump is held for those cycles.

The two edges came from the bridge in front of the sequencer. Its input thresholds were 0.3 and
0.7 VCCD, and between them the bridge passes an unknown, so each rising CLK edge reached Icarus as
0 to x and x to 1, two posedges. A 4-bit counter behind the same bridge counted 2 for each rising
edge, and 1 with equal thresholds, and the model bench's transistor start-up took 51.5 ns from EN to
PUMP_EN at tt_3v3_27 and ss_2v7_m40 (two clock cycles, 100 ns, in the RTL) and 101.4 ns at
ff_3v6_125, as the time steps fell. Both thresholds are now 0.5 VCCD (spice/hoylift.spice). With
that bridge the top run gave ok 1 at tt_3v3_27 and ss_2v7_m40, start-up 2.21 and 4.09 us, vhv_mean
8.018 and 7.987 V (`signoff sim signoff/hoylift.toml top --corner C --samples 0 -j 1`). The ARM
handshake stays, since it costs nothing and survives any lost cycle.

**Top run crawling after a 0.2 us supply ramp.** With VDDIO and VCCD ramped over 0.2 us (RST_N at
0.3 us, EN at 0.4 us), the top run at tt_3v3_27 had not reached 1.5 us of simulated time after 10
minutes of CPU, and the whole run was stopped by the bench's 20-minute limit. The cause was not
examined further. The ramp of 1 us, with RST_N at 1.1 us and EN at 1.2 us, was restored in the top
and stress decks.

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

**Poly resistor model at the last time point.** The stress run at tt_3v3_27 of the first cut ended
with the clock driver's RC delay node (a 2.2 um long res_xhigh_po into a MIM) at 590 kV at its
last time point, so vgs_max read 590261 V. No res_xhigh_po remains outside the divider: the delays
of the clock driver are MOS delays and the comparator contains no poly resistor. stress.py
prints the highest and lowest node voltage of the run and fails above 20 V or below -2 V. The
stress runs at all three corners stay between -0.95 V and 9.70 V.
