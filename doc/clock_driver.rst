clock_driver
============

The clock driver turns the 20 MHz VDDIO-level clock into the two phase commands P1 and P2 and the
comparator's SAMPLE strobe. Every edge of CLK, rising or falling, opens a half-period slot of 25 ns.
A slot fires one phase pulse when EN and the decision DEC, both captured at the start of the slot,
are high and low. The pulse goes to the phase after the last one that fired, so P1 and P2 alternate
strictly, also across skipped slots. The commands drive two phase_driver cells (see
doc/phase_driver.rst), which drive the pump. The cell is static CMOS throughout, with no poly
resistor. All devices are 5 V devices on VDDIO. The cell has 66 MOS and two MIM capacitors, and
with both phase drivers the clock path has 74 MOS.

Slot timing
-----------

An inverter makes ck_b from CLK. A long-channel inverter (L 3 um) into a 5 x 5 um MIM makes late_b,
a late copy of ck_b, and a small inverter makes late from it. An AOI22 gate forms the window

    w = not (CLK and late_b or ck_b and late)

which is low from each raw edge until the late copy follows, and high for the rest of the slot. The
rising edge of CLK ends its window through late_b, the falling edge through late, so windows after
falling edges are one small inverter delay longer. In a long-channel device the higher mobility
of the cold corners offsets their lower overdrive, so the delay changes little over the corners.

Both latches of the cell are open while w is low and closed while it is high. Both phase
commands are gated with w, so a command falls with the raw edge (one gate after w) and the next one
rises only after the window. The dead time between the phases is the window width plus the
difference between the rise and fall delays of the command gates and the phase drivers, and does
not depend on the state.

SAMPLE is made from w, which comes from the raw clock alone, so the comparator samples in every
slot. An inverter with a 4 um PMOS and a weak 1 / 6 um NMOS into a 6 x 6 um MIM is reset at once
when w falls and discharges slowly after w rises. A second inverter turns it into SAMPLE, which
rises 9.2 to 11.4 ns after the raw edge and falls with the next raw edge. This leaves about 6 ns
after the phase edge for the pump event to settle on VHV.

State
-----

The cell holds three states. Each is forced by EN low without a clock, so every state is defined
during the supply ramp, while EN is low and at the instant EN rises.

=========== ======================================== ================ ===============================
state       content                                  EN low value     what forces it
=========== ======================================== ================ ===============================
fire_m      EN and not DEC, latched while w is low,  low (fire_b      both sources of the latch,
            with fire_b its complement               high)            fire_d = NOR(DEC, en_b) and the
                                                                      feedback NOR(fire_b, en_b), are
                                                                      low
sel_m       not last, latched while w is low (sel    high (sel high,  sel = NAND(sel_b, EN) is high,
            high fires P1, sel_b high fires P2)      sel_b low)       and the feedback gate passes it
                                                                      to sel_m (with a clock the
                                                                      latch also loads last_b, high)
last        high when the last fired pulse was P1    low (last_b      last = NOR3(P2, en_b, last_b)
            (NOR set-reset latch, set by P1,         high)            is low, and last_b = NOR(P1,
            cleared by P2 or EN low)                                  last) is high because P1 is low
=========== ======================================== ================ ===============================

The other nodes are combinational (en_b, fire_d, fire_k, the window and command gates) or delay
nodes driven by an inverter (late_b, sample_rc), so they follow their inputs once VDDIO is above a
threshold.

The fire latch takes NOR(DEC, en_b). DEC is held by the comparator's set-reset latch from its
decision until the next one, which is about 10 ns into the next slot, so it does not move while the
latch is open. A falling EN ends a pulse within a few gate delays, while a rising EN is taken only
in a window, so the first pulse after EN is always a whole one. When EN arrives exactly as the
window closes, the fire latch resolves within the slot and the pulse still starts with the window
(see Power-up and EN rising).

last changes only when a command rises, after the window has closed, so the select latch never sees
its own result. The set-reset gates have L 1 um, which slows last_b while the latch closes.

The commands are

    P1 = w and fire and sel,  P2 = w and fire and not sel

two NOR3 gates of wb, fire_b and sel_b or sel. Their wb and fire_b PMOS are shared.

Parameters
----------

Two subcircuit parameters scale the delays for margin runs. They are declared by a .param line in
the cell, because xschem writes no parameters on the .subckt line of a top-level schematic, and an
instance value overrides them. At 1 the netlist is the designed one.

============== ======= ===================================================================
parameter      default effect
============== ======= ===================================================================
window_scale   1       scales the dead-time delay, through the width of the 5 x 5 um MIM
sample_scale   1       scales the SAMPLE delay, through the width of the 6 x 6 um MIM
============== ======= ===================================================================

The MIM is only part of the capacitance of its node (the gates of the window AOI and the late
inverter, the junctions and wiring make up the rest), so its width moves 1.95 times as far as
window_scale and 1.55 times as far as sample_scale. With a scale of 0.9 and 1.1 the dead-time
delay (window_delay_ns) moved by -10.3 to -10.9 % and +10.3 to +10.8 %, and the SAMPLE delay
(sample_delay_ns) by -10.4 to -10.7 % and +10.3 to +10.6 %, in the clock_margin runs at the three
corners (see Delay margins).

Ports
-----

====== ========= ===================================================================
port   direction function
====== ========= ===================================================================
CLK    input     20 MHz clock at VDDIO level (from ls_up)
EN     input     PUMP_EN at VDDIO level, low clears fire and last and selects P1 at once
DEC    input     comparator decision, high skips the next pulse
P1     output    command of the first phase (to xph1)
P2     output    command of the second phase (to xph2)
SAMPLE output    comparator strobe, high from 9.2 to 11.4 ns after each raw edge to the next one
VDDIO  supply    I/O rail, 2.7 to 3.6 V
VSS    supply    ground
====== ========= ===================================================================

Devices
-------

Sizes are W / L in um, PMOS before NMOS.

====================== ====================== ====================================================
group                  size                   reason
====================== ====================== ====================================================
clock complement       4 / 0.5, 2 / 0.5       AOI22 inputs only
dead-time delay        3 / 3, 1 / 3 into MIM  dead time of 1.4 to 2.3 ns
                       5 x 5 um
late                   2 / 0.5, 1 / 0.5
window AOI22           6 / 0.5, 3 / 0.5       w drives both latches, wb and the sample delay
wb                     6 / 0.5, 3 / 0.5       both latches and both command gates
sample delay           4 / 0.5, 1 / 6 into    SAMPLE 9.2 to 11.4 ns after the raw edge
                       MIM 6 x 6 um
SAMPLE inverter        8 / 0.5, 4 / 0.5       comparator clock inverters and wiring
en_b, fire_d NOR2      2, 1 and 4, 1
latch gates            TG 2 / 1, inverters    fire_b and sel drive the 12 um command PMOS
                       4 / 2, feedback 2 / 1
sel NAND2              4 / 0.5 and 1 / 0.5,   the series pair is twice as wide as the single
                       two 4 / 0.5 in series  NMOS it replaced, so sel falls as fast, and the
                                              EN PMOS only holds sel high while EN is low
set-reset latch        3 / 1, 1 / 1           slower than the latch's closing
command NOR3           12 / 0.5, 3 / 0.5      pre-driver of the phase driver (11 um of gate)
====================== ====================== ====================================================

The schematic carries estimated wire loads: 5 fF on ck_b and late, 10 fF on w, 15 fF on wb, 3 to
5 fF on each latch and set-reset node, 20 fF on P1 and P2 and 30 fF on SAMPLE.

Results
-------

All figures are from the schematic, in the clock_comparator testbench (benches/clock_comparator.sp),
which runs the clock driver, both phase drivers and the comparator together. The phases drive two
pump_branch instances into VHV, held near 7.5 V by 1 nF through 1 kohm, with 20 pF and a 10 uA sink.
CLK, EN and ARM come from bench sources through 50 ohm with 1 ns edges, and each block has its own
1 ohm VDDIO feed. VFB (through 2 kohm with 10 pF) starts above VREF, ramps from 1.25 to 1.15 V and
back at 1.2 mV/ns, ramps down again and finally steps across VREF, so that decisions change singly
as well as in runs. The ramps and steps are timed against the comparator's own input lag, so that
at every sampling instant the comparator's gates differ by at least 10 mV (overdrive_min_mv, see
Design failures). The testbench runs with trtol=2 (see the
comparator's note) and a largest step of tmax = 0.5 ns unless stated. Each column is one
`signoff sim signoff/hoylift.toml clock_comparator --corner C --samples 0 -j 1` run, the 0.2 ns
column with `--at tmax=0.2n`.

========================== ========= ========== =============== ==========
figure                     tt_3v3_27 ss_2v7_m40 ss, tmax 0.2 ns ff_3v6_125
========================== ========= ========== =============== ==========
pulses_ok                  1         1          1               1
pulses_ph1                 15        15         15              15
pulses_ph2                 14        14         14              14
pulses_after_high          0         0          0               0
step_low_decisions         3         3          3               3
step_pulses_ok             1         1          1               1
decisions_changed          8         8          8               8
overdrive_min_mv           13.3      13.2       13.2            11.6
decision_slack_ns          14.18     10.89      10.87           12.15
t_decision_ns              1.95      4.48       4.50            1.93
t_sample_ns                9.21      10.06      10.06           11.38
sample_width_ns            17.04     16.75      16.75           14.81
window_delay_ns            2.23      2.21       2.21            2.84
sample_delay_ns            4.88      4.87       4.86            6.52
samples_resolved (of 86)   86        86         86              86
dead_time_min_ns           1.62      1.44       1.44            2.01
dead_time_max_ns           1.77      1.96       1.97            2.33
dead_time_10pct_min_ns     0.72      0.70       0.70            0.82
edge_min_ns                0.90      0.87       0.87            1.16
edge_max_ns                1.80      1.73       1.72            2.25
low_phase_lift_pct         11.0      8.6        8.6             13.4
overlap_ns                 6.2       0.0        0.0             35.1
select_setup_ns            1.94      1.92       1.92            2.27
select_hold_ns             0.70      0.85       0.85            0.72
vhv_ok_ok                  1         1          1               1
idd_driver_skip_ua         81        46         45              134
idd_driver_fire_ua         107       65         64              163
idd_comparator_ua          38        20         20              55
========================== ========= ========== =============== ==========

With the earlier stimulus, the cell with the select reset gave the dead time, SAMPLE delay and
edges of the cell before it within 0.003 ns, and its driver current within 0.4 uA, at tt_3v3_27.

The table was made with the comparator's earlier NMOS input switches. With its input followers the
clock_comparator runs at the three corners end with every pulse check met, but overdrive_min_mv
falls to 7.6 to 9.1 mV, since the stimulus is still timed against the earlier input lag, and
idd_comparator reads 38 to 79 uA (runs of the follower cell before the upper pump wells floated).
The table was not remade.

The figures are:

=========================== ==========================================================================
figure                      meaning
=========================== ==========================================================================
pulses_ok                   1 when PH1 and PH2 rising edges alternate over the whole run, starting
                            with PH1, and no phase moves while EN is low
pulses_after_high           phase pulses that rise after the first high decision of the upward ramp
step_pulses_ok              1 when each run of low decisions in the steps at the end fires exactly one
                            pulse per low decision
decision_slack_ns           shortest time from a change of DEC to the next falling edge of w
t_sample_ns                 SAMPLE rising after the raw edge, the later of a rising and a falling edge
window_delay_ns             CLK rising to late_b falling, at half of VDDIO
sample_delay_ns             w rising to sample_rc falling, at half of VDDIO
overdrive_min_mv            smallest difference between the comparator's gates at a sampling instant
dead_time_min/max_ns        one phase falling to the other rising, at half of VDDIO
dead_time_10pct_min_ns      the falling phase reaching 10 % to the other one leaving 10 %
edge_min/max_ns             10 to 90 % edges of both phases, see doc/phase_driver.rst
low_phase_lift_pct          highest value of the lower phase, in percent of VDDIO
overlap_ns                  total time that both phases stand above 10 % of VDDIO
select_setup_ns             shortest time from a change of sel or sel_b to the rise of w that closes
                            the select latch
select_hold_ns              shortest time from the fall of wb (the latch closed) to a change of last
                            or last_b
=========================== ==========================================================================

pulses_after_high is 0 by design. The decision taken in a slot is captured at the next raw edge,
and the pulse of the slot in which the high decision was taken rose before SAMPLE, so the first
pulse that a high decision stops is the very next one. A single low decision fires exactly one
pulse, which step_pulses_ok checks.

The phases never cross while they switch (dead_time_10pct_min_ns is positive at every run), but
overlap_ns is not zero. While one phase rises, the pump carries part of its charging current
into the other phase line, which the phase driver's NMOS holds low only to within
low_phase_lift_pct. Both figures are kept, so that the lift is seen.

Power-up and EN rising
----------------------

The clock_powerup testbench (benches/clock_powerup.sp) runs the clock driver and both phase drivers
into 13.3 pF each. The supply either ramps from 0 V over 0.3 us or is present from the start, CLK
is held low, held high or runs, and EN rises at 0.51 us (ramped) or 0.11 us (present from the
start). Before the run every state node is set by .ic to the wrong side (fire and last set, P2
selected) or the right one, at 0.4 V for a ramped supply and at the rails for a supply present from
the start. 5 ns before EN rises, each state must hold its EN low value of the State table, and no
phase may move once the supply is up. After EN the first pulse must be PH1 and the pulses must
alternate. With the clock running, EN rises at 0 to 49 ns after a rising raw edge, and the offset at
which the first pulse moves to the next slot is then bisected to 5 ps, to place EN exactly as the
window closes. Each row is one `signoff sim signoff/hoylift.toml clock_powerup --corner C
--samples 0 -j 1` run.

=========================== ========= ========== ==========
figure                      tt_3v3_27 ss_2v7_m40 ff_3v6_125
=========================== ========= ========== ==========
powerup_cases               32        32         32
powerup_fails               0         0          0
pulse_width_min_ns          23.23     22.90      22.70
en_close_offset_ns          2.211     2.206      2.821
en_close_first_ns           3.03      3.97       3.23
en_close_width_ns           23.47     23.29      22.70
=========================== ========= ========== ==========

en_close_offset_ns is the last EN offset (after the raw edge, at the bench source) that is still
taken in the same slot, en_close_first_ns the time from EN to the first PH1 rising there, and
en_close_width_ns the width of that pulse at VDDIO / 2. At the closing instant the first pulse
starts up to 0.2 ns later and is up to 0.25 ns narrower than at an offset 20 to 40 ps earlier, and
every first pulse is at least 22.7 ns wide, so no runt pulse follows an EN edge at any offset.

Delay margins
-------------

The clock_margin testbench (benches/clock_margin.sp) is the clock_comparator testbench run five
times with alterparam and reset: as designed, with window_scale 0.9 and 1.1, and with sample_scale
0.9 and 1.1. It prints each case's figures with the case's name in front, and margin_fails counts
the cases that miss any of: pulses_ok 1, step_pulses_ok 1, pulses_after_high 0, vhv_ok_ok 1, every
sample resolved, dead time within 1 to 3 ns, dead_time_10pct_min_ns, decision_slack_ns,
select_setup_ns and select_hold_ns above 0. Each corner is one `signoff sim
signoff/hoylift.toml clock_margin --corner C --samples 0 -j 1` run, and margin_fails is 0 at all
three.

=============================== ========== ======= ========== ========== ========== ==========
figure                          corner     nominal window 0.9 window 1.1 sample 0.9 sample 1.1
=============================== ========== ======= ========== ========== ========== ==========
case passes                     tt_3v3_27  1       1          1          1          1
                                ss_2v7_m40 1       1          1          1          1
                                ff_3v6_125 1       1          1          1          1
window_delay_ns                 tt_3v3_27  2.23    2.00       2.47       2.23       2.23
                                ss_2v7_m40 2.21    1.99       2.44       2.21       2.21
                                ff_3v6_125 2.84    2.53       3.15       2.84       2.84
sample_delay_ns                 tt_3v3_27  4.88    4.87       4.88       4.36       5.39
                                ss_2v7_m40 4.87    4.86       4.87       4.36       5.37
                                ff_3v6_125 6.52    6.49       6.55       5.82       7.21
dead_time_min_ns                tt_3v3_27  1.62    1.34       1.89       1.62       1.62
                                ss_2v7_m40 1.44    1.16       1.73       1.44       1.44
                                ff_3v6_125 2.01    1.72       2.30       2.01       2.01
dead_time_max_ns                tt_3v3_27  1.77    1.56       2.00       1.77       1.77
                                ss_2v7_m40 1.96    1.71       2.23       1.96       1.96
                                ff_3v6_125 2.33    1.98       2.68       2.33       2.33
dead_time_10pct_min_ns          tt_3v3_27  0.72    0.46       0.97       0.72       0.72
                                ss_2v7_m40 0.70    0.43       0.97       0.70       0.69
                                ff_3v6_125 0.82    0.54       1.10       0.82       0.82
t_sample_ns                     tt_3v3_27  9.21    8.95       9.46       8.61       9.81
                                ss_2v7_m40 10.06   9.77       10.35      9.46       10.66
                                ff_3v6_125 11.38   10.99      11.76      10.61      12.14
decision_slack_ns               tt_3v3_27  14.18   14.43      13.92      14.77      13.58
                                ss_2v7_m40 10.89   11.17      10.60      11.47      10.29
                                ff_3v6_125 12.15   12.53      11.76      12.92      11.39
select_setup_ns                 tt_3v3_27  1.94    1.66       2.22       1.94       1.94
                                ss_2v7_m40 1.92    1.64       2.20       1.92       1.92
                                ff_3v6_125 2.27    1.98       2.57       2.27       2.28
select_hold_ns                  tt_3v3_27  0.70    0.70       0.70       0.70       0.70
                                ss_2v7_m40 0.85    0.85       0.85       0.85       0.85
                                ff_3v6_125 0.72    0.72       0.72       0.72       0.72
overdrive_min_mv                tt_3v3_27  13.3    13.6       13.0       14.0       12.7
                                ss_2v7_m40 13.2    12.8       13.5       12.5       13.5
                                ff_3v6_125 11.6    12.0       11.2       12.4       10.8
=============================== ========== ======= ========== ========== ========== ==========

Every case fires the same 15 and 14 pulses after the same 8 decision changes. The hold of the
select latch does not depend on either delay, since last moves a command gate and a set-reset gate
after the latch has closed.

To see how far the margin reaches, the clock_comparator testbench was run further with
`--at window_scale=0.7,0.8,0.85,1.15,1.2,1.3` and `--at sample_scale=0.5,0.7,1.3,1.6` at
ss_2v7_m40 and ff_3v6_125. The window delay is bounded by the dead-time budget of 1 to 3 ns. The
shortest dead time falls under 1 ns between 0.85 (1.01 ns) and 0.8 (0.86 ns) at ss_2v7_m40, the
longest passes 3 ns between 1.15 (2.85 ns) and 1.2 (3.02 ns) at ff_3v6_125, and the phases first
overlap at 10 % of VDDIO between 0.8 and 0.7 at both corners. pulses_ok, step_pulses_ok,
pulses_after_high, vhv_ok_ok and samples_resolved held at all these window scales, and the select
setup stayed above 1 ns. The SAMPLE delay kept every function
figure from 0.5 to 1.6 at ss_2v7_m40 (decision slack 7.3 ns at 1.6) and from 0.5 to 1.3 at
ff_3v6_125. At ff_3v6_125 and 1.6, SAMPLE rises 15.9 ns after the raw edge, later than the
stimulus was timed for, and one of 86 samples, at 0.9 mV of overdrive, had not resolved before
SAMPLE fell. The lower bound of the SAMPLE delay is rather the settling of the pump event on VFB
before the sample, which this testbench, with VFB from a source, does not model.

Time step
---------

At ss_2v7_m40 the testbench gives the same function at a largest step of 0.5 and 0.2 ns (the two
middle columns of Results). Every pass figure and count agrees (15 and 14 pulses, 8 decision
changes, 3 low decisions in the steps), the timing figures agree within 0.04 ns, and the 29 phase
rising edges and 29 falling edges of the two runs lie within 3 ps and 8 ps of each other (the two
runs' edge lists, printed from the same decks).

Simulation cost
---------------

CPU time and timepoints are from the end of each clock_comparator run of Results (2.2 us, one
thread). CPU time varies by about a third between runs on a shared machine, so the timepoint counts
are the firmer figures. A clock_margin run costs five clock_comparator runs (90 to 95 s of
analysis at the three corners), and a clock_powerup run took 36 s of CPU at tt_3v3_27.

========================== ========= ========== =============== ==========
figure                     tt_3v3_27 ss_2v7_m40 ss, tmax 0.2 ns ff_3v6_125
========================== ========= ========== =============== ==========
analysis time (s)          18.9      18.6       21.9            19.8
accepted timepoints        12155     11674      15717           11646
rejected timepoints        3902      3830       2888            3769
========================== ========= ========== =============== ==========

Design failures
---------------

Previous cell
~~~~~~~~~~~~~

The previous cell (69 MOS, dynamic select latches, a ratioed last-phase latch and two
res_xhigh_po RC delays) failed in whole-IP runs at ss_2v7_m40. The pump did not start in 7 of 30
mismatch samples, and whether it started depended on details that must not matter (the poly delays
8 % lower, or a 0.2 ns instead of a 0.5 ns largest step). A 2.2 um res_xhigh_po delay node showed
590 kV at the end of a stress run, a fault of the kit's model in short units. The time step
collapsed to about 1e-16 s at the start of a phase pulse, at the 260 / 120 um final drivers, and
the whole-IP run did not end. With 30 ohm in series with each phase line the nominal ss run ended,
with 10 ohm it still stalled, so the phase edge rate was set too fast by the driver itself. The
cell was replaced by the static design above, the delays were made of MOS and MIM only, and the
final drivers moved into phase_driver with slower edges.

Select latch without a defined state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the static cell EN low cleared fire and last, but the select latch was loaded only in a window.
With CLK stopped, w stays high and the latch kept whatever it powered up with. The first
clock_powerup run at tt_3v3_27 found sel low in 3 of 22 cases (the clock held high while the
supply ramped, and both held levels with the supply present from the start, all with wrong initial
states). It did no harm, since fire is set only in a window, which also loads sel, but the state
was undefined. The sel inverter became NAND(sel_b, EN), with its NMOS pair twice as wide, so EN low
forces sel high and the feedback gate carries it to sel_m. All 32 cases pass at three corners.

First sizing of the delays
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sample delay (1 / 8 um NMOS into a 9 x 9 um MIM) put SAMPLE 17.6 ns after the raw edge at
tt_3v3_27, which left only 8.8 ns of evaluation. The 1 / 6 um NMOS into 6 x 6 um gives 9.2 ns. The
first dead-time delay (L 4 um into 4 x 4 um) gave 3.2 ns of dead time at tt_3v3_27, above the
limit of 3 ns. L 3 um into 3 x 3 um gave 1.4 to 1.9 ns, and 5 x 5 um was chosen once the phase
driver's falling edge had been slowed.

Decisions that followed the time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first stimulus ramped VFB at 0.33 mV/ns and stepped it every 20 to 40 ns at arbitrary times in
the slot, so some samples fell within 1 to 4 mV of VREF. At ss_2v7_m40 the runs at a largest step of
0.5 and 0.2 ns then fired 15 and 14 pulse pairs, because the first low decision of the downward ramp
came one slot earlier at 0.5 ns (first PH1 at 590.5 against 615.0 ns), a comparator decision at
a few millivolts of overdrive. The first retiming counted only the 20 ns of the 2 kohm and 10 pF. The
comparator's input isolation adds 2 to 4 ns more, so in the case with window_scale 0.9 at
ss_2v7_m40 the single high decision of the steps met 7.8 mV at the pins, less at the gates, and went
low (6 decision changes instead of 8). The ramps and steps are now placed with the lag measured at
the gates (24 to 25.5 ns on the ramps), the single high and low decisions get a larger step, and
the testbench prints overdrive_min_mv, at least 10.8 mV in every run of Results and Delay margins.

Ready flag measured against DEC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VHV_OK is set in the same latch event as the first high decision after a low one, and can lead DEC
by a few femtoseconds. The testbench required VHV_OK to rise after DEC and to stay low up to the
instant of that decision, so vhv_ok_ok read 0 at tt_3v3_27 with the cell as committed before this
revision (VHV_OK 5 fs ahead of DEC), and again in three margin cases at tt_3v3_27 at the first
high decision after ARM had been raised again. The checks now allow 1 ns.

Margin testbench and reset
~~~~~~~~~~~~~~~~~~~~~~~~~~

reset restores the simulator's default options, so the first clock_margin deck, which set trtol=2
once before its loop, ran every case with the default trtol, and the comparator's decisions near the
threshold followed the time grid (pulses_after_high 4 in the nominal case at tt_3v3_27). The deck
sets trtol=2 again after each reset.

Edge measurement and the lift of the low phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With real pump branches as the load, the first edge measurement of the testbench counted crossings
of 10 % from the start of the run. The lift of the low phase crosses 10 % too, so rising and
falling crossings were paired wrongly and the edge figure came out negative. Each edge is now
measured from 2 ns before its own mid crossing.

Open items
----------

With the first retimed stimulus, a clock_comparator run at ss_2v7_m40 with sample_scale 1.3
(outside the margin cases, largest step 0.5 ns) stopped with "Timestep too small" at 664.7 ns on
node ph2, as PH1 was about to rise after PH2 had fallen. It stopped at the same instant each time
that deck was run with signoff's start-up file, while the same run at a largest step of 0.2 ns
ended normally, and so did the same deck with only commands after the analysis changed. With the
committed stimulus the same case ends normally. This looks like the stall at the phase edge seen in
the whole-IP runs (doc/simulation.rst), between the phase drivers and the pump, and it was not
examined further.

Not run
-------

No layout exists. The whole-IP testbenches (top, stress) and the mismatch samples were not run with
this revision of the cell. The timing of the latches was checked at the three corners and with each
delay 10 % short and long, not with mismatch.
