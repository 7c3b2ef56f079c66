clock_driver
============

The clock driver turns the 20 MHz VDDIO-level clock into the two pump phases PH1 and PH2 and the
comparator's SAMPLE strobe. Every edge of CLK, rising or falling, opens a half-period slot of 25 ns.
A slot carries one phase pulse when EN is high and the decision DEC, captured at the start of that
slot, is low. The pulse goes to the phase after the last one that fired, so PH1 and PH2 alternate
strictly, also across skipped slots. All devices are 5 V devices on VDDIO. The cell has 69 MOS,
two res_xhigh_po resistors and two MIM capacitors.

Slot timing
-----------

CLK is buffered by two inverters, which give the raw clock and its complement. A res_xhigh_po of
L 2.2 um into a 10 x 10 um MIM, squared up by two inverters, gives a late copy of the raw clock. A
transmission-gate multiplexer controlled by the late copy passes either the raw clock or its
complement, so its output (the window) is low from each raw edge until the late copy follows, and
high for the rest of the slot. Its inverse, pclk, is high during that window. The RC delay is
lowest at the slow corner (low resistance and capacitance), where the gates are slowest, so the
window varies less over the corners than an inverter chain does.

SAMPLE is made from the raw clock in the same way, never from the gated phases, so the comparator
samples in every slot. A res_xhigh_po of L 17 um into an 11 x 11 um MIM delays the raw clock by
about 9 ns, and a second multiplexer makes SAMPLE high from that late copy until the next raw edge.
SAMPLE therefore falls together with the raw edge at which the decision is captured, and adds only
one edge time of its own to each slot.

State
-----

The state is held in three nodes:

=========== ==========================================================================
node        content
=========== ==========================================================================
sel1_b      low when the slot fires PH1 (dynamic latch, open while pclk is high)
sel2_b      low when the slot fires PH2 (dynamic latch, open while pclk is high)
last        high when the last fired pulse was PH1 (static, ratioed set-reset latch)
=========== ==========================================================================

Two NAND3 gates form the next selects from EN, the inverted DEC and last. The select latches are
transmission gates onto the phase gates' inputs, open only in the window. DEC is held by the
comparator's own latch from its decision until after the next window, and last changes only while a
phase is high, so no input of a select latch moves while it is open. A dynamic node holds for one
slot only, which is enough because CLK always runs while EN is high.

last is set by the PH1 gate output and cleared by the PH2 pre-driver, both of which are active
only after the window has closed. Its keeper inverter is long-channel (1 / 2 um) so that the write
devices win.

Each phase is a NOR of pclk and its select, followed by two inverters. The selects change only while
pclk is high, so the falling edge of one phase and the rising edge of the other are both set by
the window, and the dead time equals the window width plus the difference between the rise and fall
delays of the driver, independent of the state.

In each NOR the select PMOS is placed at VDDIO and the pclk PMOS at the output. The select node
floats for the rest of the slot, and its own capacitance (5 fF of wiring and two small drains) is
small against the 24 um gate that it drives. With the select PMOS at the rail, its source and drain
both stay at VDDIO while the phase rises, so the gate cannot pull the select node up. The
opposite order caused a failure of the whole-IP stress testbench (see Design notes).

EN low pulls both select nodes high and last low at once, through three PMOS switches. Both phases
then fall within a gate delay, the state is defined without a running clock (also at power-up),
and the first pulse after EN rises is always PH1. Because EN is released without regard to CLK, the
first slot after EN rises can fire or not, depending on where EN lands in the slot.

Ports
-----

====== ========= ===================================================================
port   direction function
====== ========= ===================================================================
CLK    input     20 MHz clock at VDDIO level (from ls_up)
EN     input     PUMP_EN at VDDIO level; low clears the state and holds both phases low
DEC    input     comparator decision, high skips the next pulse
PH1    output    first phase, on which branch A delivers
PH2    output    second phase, on which branch B delivers
SAMPLE output    comparator strobe, high from about 9 ns after each raw edge until the next one
VDDIO  supply    I/O rail, 2.7 to 3.6 V
VSS    supply    ground
====== ========= ===================================================================

Devices
-------

Sizes are W / L in um, PMOS before NMOS.

====================== =========================== ================================================
group                  size                        reason
====================== =========================== ================================================
clock input            4 / 2, 8 / 4                drives both multiplexers and both RC delays
dead-time delay        res L 2.2, MIM 10 x 10,     window of 1.9 to 2.5 ns at the corners
                       inverters 2 / 1
window and pclk        gates 4 / 2, pclk 16 / 8    pclk drives both phase NORs and both latches
sample delay           res L 17, MIM 11 x 11,      SAMPLE 8.3 to 11.8 ns after the raw edge
                       inverters 2 / 1
SAMPLE inverter        8 / 4                       comparator clock inverters and wiring
next select NAND3      2 / 3
select latches         2 / 1, EN clear 2           smallest that settle within the window
last latch             keeper 1 / 2 at L 2,        write devices overpower the keeper
                       writes 2 (N), 4 (P)
phase NOR              24 / 6 (PMOS in series,     first stage of the taper
                       select PMOS at VDDIO)
phase drivers          52 / 24, 260 / 120          two steps; 260 / 120 keeps the edges of
                                                   18.5 pF under 3 ns at ss, 2.7 V, 125 C
====================== =========================== ================================================

The schematic carries estimated wire loads: 10 fF on the raw clock and its complement, 5 fF on the
window and on each select node, 20 fF on pclk, 10 fF on each phase gate, 20 fF on each pre-driver
output, 100 fF on each phase and 30 fF on SAMPLE.

Results
-------

All figures are from the schematic, in the clock_comparator testbench, which runs the clock driver
and the comparator together. CLK, EN and ARM come from bench sources through 50 ohm with 1 ns edges,
each phase carries 18 pF plus 0.5 pF of wiring, and each block has its own 1 ohm VDDIO feed.
VFB (through 2 kohm with 10 pF) starts above VREF, ramps from 1.25 to 1.15 V and back over 300 ns
each, ramps down again and finally steps across VREF every 20 to 40 ns, so that decisions change
singly as well as in runs. Dead time is taken at half of VDDIO, from one phase falling to the other
rising in the next slot, and edges from 10 to 90 %. overlap_ns is the total time that both phases
stand above 10 % of VDDIO. The testbench runs with trtol=2 (see the comparator's note).

=========================== ========= ========= ========= ======= ========= ======== ======== =========
clock_comparator testbench  dead time dead time edge max  overlap pulses ok pulses   t_sample sample
                            min (ns)  max (ns)  (ns)      (ns)              after    (ns)     width
                                                                            high              (ns)
=========================== ========= ========= ========= ======= ========= ======== ======== =========
ss_2v7_m40                  1.71      1.84      2.19      2.1     1         0        8.7      16.4
tt_3v3_27                   1.75      1.76      1.84      0       1         0        9.9      15.1
ff_3v6_125                  2.01      2.04      1.89      0       1         0        10.9     14.2
ss, 2.7 V, 125 C            1.68      2.08      2.79      28.9    1         0        8.4      16.7
ff, 2.7 V, -40 C            2.14      2.30      1.90      0       1         0        11.9     13.1
tt, 2.7 V, -40 C            1.96      1.97      2.02      0       1         0        10.3     14.7
limit                       1         3         3                 1         0 or 1
=========================== ========= ========= ========= ======= ========= ======== ======== =========

pulses_after_high counts the phase pulses that rise after the first high decision of the upward
ramp. It is 0 at every run. The decision taken in a slot is captured at the next raw edge, and the
pulse of the slot in which the high sample was taken rose before SAMPLE, so the first pulse that a
high decision stops is the very next one. pulses_ok is 1 when PH1 and PH2 rising edges alternate
over the whole run, starting with PH1, and no phase moves while EN is low.

At ss, 2.7 V, 125 C the edges are 2.79 ns and the dead time at half of VDDIO is 1.68 ns, so the
falling phase is still above 10 % when the other rises above 10 %, for about 1 ns a transition
(29 ns over the run). Both phases are then far below the pump diodes' conduction. The dead time is
about 0.2 ns shorter than with the earlier NOR order, because the pclk PMOS at the output now
charges the phase gate from an internal node that is already at VDDIO.

Supply current, from the same runs:

============================================ =========== =========== ===========
figure                                       ss_2v7_m40  tt_3v3_27   ff_3v6_125
============================================ =========== =========== ===========
every slot skipped (DEC high), EN high       63 uA       101 uA      151 uA
every slot fired, into 2 x 18.5 pF           2.22 mA     2.74 mA     3.05 mA
charge per fired pulse beyond the load's CV  3.9 pC      5.0 pC      5.9 pC
============================================ =========== =========== ===========

The fixed part comes mostly from the two RC delays, whose MIMs are charged and discharged at
20 MHz, and from pclk and the multiplexers, which switch at 40 MHz. The charge per pulse is the
crowbar current of the two driver steps. In regulation at about 5 M pulses a second the driver
draws about 125 uA at tt_3v3_27 before the bottom plates. This is still above the 80 uA planned
for the clock driver and bottom plates.

Simulation cost
---------------

The clock driver and the comparator hold most of the IP's MOS, so their cost per simulated
microsecond was measured in the clock_comparator testbench (2.2 us, one thread, `rusage all`),
against the previous cells (190 and 109 MOS). CPU time was taken on a shared machine and varies by
about a third between runs, so the timepoint and iteration counts are the firmer figures.

=================== =========== ====== ======= ========= ========= ==========
truncation control  cells       corner CPU (s) accepted  rejected  iterations
=================== =========== ====== ======= ========= ========= ==========
default (trtol 7)   previous    tt     44.2    8805      2469      51509
default (trtol 7)   previous    ss     45.7    8436      2324      49967
default (trtol 7)   these       tt     9.5     7778      1933      38407
default (trtol 7)   these       ss     9.0     7664      1604      36757
trtol 2 (testbench) previous    tt     76.3    16552     6407      92850
trtol 2 (testbench) previous    ss     77.2    15984     6363      91083
trtol 2 (testbench) these       tt     16.3    12914     4332      63516
trtol 2 (testbench) these       ss     16.0    12478     4252      61623
=================== =========== ====== ======= ========= ========= ==========

Here tt is tt_3v3_27 and ss is ss_2v7_m40, and "these" is the cell before the change of NOR order
described under Design notes, which did not change the device count. At equal settings the two
cells cost about a quarter of what they did. Most of the gain is the device count (299 to 113
MOS). The rest comes from fewer edges per slot: the raw edge now also ends SAMPLE and clocks the
comparator's reset, and the dead-time and sample delays are single RC nodes instead of eleven
inverter stages. The testbench's
0.5 ns maximum step sets a floor of 4400 accepted timepoints, so the count falls less than the time.

Design notes
------------

Delays and taper
~~~~~~~~~~~~~~~~

The first RC delays used a 16 x 16 um MIM for SAMPLE, which made the idle current 118 uA at
tt_3v3_27. The 11 x 11 um MIM with a longer resistor gives the same delay at 106 uA. A 7 x 7 um
MIM with L 40 um ran into a false operating point of the poly resistor at tt_3v3_27 (no pulses,
negative supply current), and was dropped.

A larger pre-driver (100 / 48, NOR 40 / 10) did not lower the charge per pulse but raised it to
20 pC, and a smaller one (36 / 16) left it unchanged, so the two-step taper was kept.

Select node lifted by the phase NOR
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole-IP stress testbench (VDDIO and VCCD ramped over 1 us, EN at 1.2 us) stopped at
tt_3v3_27 with "Timestep too small" at 1.3796 us, during the second PH2 rising edge, with
abstol=1e-10 and trtol=2. With the default tolerances it did not stop but was still at 1.3795 us
after five minutes. In every fired slot the select node of the firing phase rose from 0 V to about
1.37 V within a nanosecond after the window closed, and stayed there for the whole pulse. The
select NMOS of the NOR was then half on against the two series PMOS, the phase gate stopped at
2.95 V instead of 3.3 V, and the NOR drew a crowbar current for the whole pulse.

The cause was the order of the two series PMOS. The select PMOS sat at the output, with the pclk
PMOS above it. During the window its source (the node between the two PMOS) was discharged through
it into the phase gate. When pclk fell, its source rose to VDDIO and its drain followed the phase
gate, so the charge of its 24 um channel was pushed onto the select node, which floats once the
latch has closed and has only a few femtofarads of its own. The fix swaps the two PMOS: the select
PMOS is at VDDIO and the pclk PMOS at the output. No device was added. The select node of a fired
slot now stays within 0.15 V of ground, and the phase gate reaches VDDIO. The select node of an idle
slot drops by about 0.25 V when the latch closes, which leaves its PMOS off.

The contention had also been most of the charge per fired pulse. In the clock_comparator
testbench at tt_3v3_27 it fell from 12.6 pC to 5.0 pC, and the current with every slot fired from
3.05 mA to 2.74 mA. The dead time became about 0.2 ns shorter at every corner.

Whole-IP stress testbench, from the schematic, one thread, CPU time (user) for the deck as it
stands (EN at 1.2 us, so about 1.3 us of the first 1.6 us is start-up before the pump runs):

=============== =================== ======================== ========================
corner          truncation control  before the fix           after the fix
=============== =================== ======================== ========================
tt_3v3_27       abstol 1e-10,       stops at 1.3796 us       1.6 us in 34 s,
                trtol 2             after 28 s               6 us in 158 s
tt_3v3_27       default             still at 1.3795 us       1.6 us in 33 s,
                                    after 328 s (stopped)    6 us in 154 s
ff_3v6_125      abstol 1e-10,       not run                  6 us in 149 s
                trtol 2
ff_3v6_125      default             not run                  6 us in 161 s
ss_2v7_m40      abstol 1e-10,       stalls at 1.3549 us      stalls at 1.3546 us
                trtol 2             (stopped after 149 s)    (stopped after 131 s)
ss_2v7_m40      default             not run                  stops at 1.3542 us
                                                             after 21 s
=============== =================== ======================== ========================

Every run that reached 6 us gave 74 (ff) or 104 (tt) phase pulses, strictly alternating and
starting with PH1, and VHV at 7.93 V (tt) and 7.96 V (ff) at 6 us.

Open failure at ss_2v7_m40
~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_2v7_m40 the stress testbench still stops, at the second PH1 pulse, with either set of
tolerances. It was reduced to the clock driver with both pump branches, the two level shifters and
bench sources (about 5 s a run). That case stops at the same point with trtol=2, with the old and
the new NOR order alike, and so does the full testbench, so this failure is older than the fix.
The reduced case runs through with abstol=1e-10 alone and with the default tolerances, with
13.3 pF capacitors in place of the pump branches, and when the pump branches are driven by the
260 / 120 stage alone from bench sources. It still
stops with the gear method, with rshunt, with 1 or 20 ohm between driver and pump, with a separate
VDDIO feed for the pumps, with linear resistors in place of the two RC delays, and with nf 4 or 16
in the output stage. It stops at the close of a window, with both phases low, the held phases a few
tens of millivolts beyond the rails, and ringing on the body-resistor nodes of the output devices.
Moving the sources of the two output NMOS to -0.3 V (a diagnostic only) lets it run, and so does
xmu=0.3, which damps the trapezoidal rule. This suggests a stiff mode that the undamped
trapezoidal rule leaves ringing, excited where the output stage carries the pump current of the
held phase. With xmu=0.3 the full testbench still stops, later (1.43 us with trtol=2, and
stalled at 1.70 us with the default tolerances). The cause is not confirmed and no circuit fix is
in place.

Not run
-------

No layout exists, and in the clock_comparator testbench the phases were loaded with capacitors
rather than the pump branches, so the regulated pulse rate and the bottom-plate current are
estimates. The whole-IP stress testbench passes 6 us at tt_3v3_27 and ff_3v6_125 only (see Design
notes), and the rest of its sequence beyond 6 us was not run. No mismatch run was made on the
driver. The whole-IP top testbench was not run with these cells. The VCCD 1.62 V with VDDIO 3.6 V
crossing was not run because the block has no VCCD input.
