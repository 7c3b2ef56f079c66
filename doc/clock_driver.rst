clock_driver
============

The clock driver turns the 20 MHz VDDIO-level clock into the two pump phases PH1 and PH2 and the
comparator's SAMPLE strobe. Every edge of CLK, rising or falling, opens a half-period slot of 25 ns.
A slot carries one phase pulse when EN is high and the decision DEC, retimed at the start of that
slot, is low. The pulse goes to the phase after the last one that fired, so PH1 and PH2 alternate
strictly, also across skipped slots. All devices are 5 V devices on VDDIO.

Slot timing
-----------

CLK is buffered by two inverters into the raw clock. A delay line of seven inverters (six of them
long-channel) gives a late copy of the raw clock, and an XNOR of the two is the slot window: low for
the delay after every raw edge and high for the rest of the slot. The rising edge of the inverted
window (pclk) is the raw edge at which the retiming flip-flops sample.

Three static master-slave flip-flops hold the state:

========= ===================================================================================
register  content
========= ===================================================================================
ph1_sel   the slot fires PH1
ph2_sel   the slot fires PH2
toggle    the next fired pulse goes to PH2 (low: to PH1)
========= ===================================================================================

Their inputs are formed in the previous slot from DEC, EN and the present state. The next state of
toggle is ph1_sel, or toggle held when ph2_sel is low, so it changes only when a pulse fires. A slot
fires PH1 when EN is high, DEC is low and the next toggle is low, and PH2 when the next toggle is high.
DEC therefore passes three gates and a transmission gate before it is captured.

Each phase is a NAND of the slot window and its select, followed by three inverters tapered about
four times a stage. The select registers change only while the window is low, so the falling edge
of one phase and the rising edge of the other are both set by the window. The dead time equals the
window width, independent of the state. The select flip-flops settle at least 0.9 ns before the
window rises (ff, 2.7 V, -40 C), 1.2 ns at ss_2v7_m40.

SAMPLE is made from the raw clock, never from the gated phases, so the comparator samples in every
slot. Four inverters with 4 um channels delay the raw clock by about 10 ns, and a second XNOR
window about 6 ns wide forms the pulse. The width lets a slow decision finish before the comparator
is reset.

EN low clears all three flip-flops asynchronously. Both phases then fall at once, and the first
pulse after EN rises is always PH1. Because EN is cleared and released without regard to CLK, the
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
SAMPLE output    comparator strobe, high for about 6 ns starting about 10 ns after each raw edge
VDDIO  supply    I/O rail, 2.7 to 3.6 V
VSS    supply    ground
====== ========= ===================================================================

Devices
-------

Sizes are W / L in um, PMOS before NMOS.

====================== =========================== ================================================
group                  size                        reason
====================== =========================== ================================================
clock input            4 / 2, 8 / 4 at L 0.5       sharp raw edges for the window and the delay lines
dead-time delay        1 / 0.5 at L 1, six stages  window of 1.6 to 2.2 ns at the corners, longer
                                                   than the flip-flop clock to output
slot XNOR, pclk        4 / 2, 6 / 3                one gate drives both phase NANDs and three clocks
flip-flops             2 / 1, feedback 1 / 0.5     minimum; the feedback is gated, so it never fights
phase NAND             4 / 4                       first stage of the taper
phase drivers          16 / 8, 60 / 28, 260 / 120  about 4x a stage; 260 / 120 keeps the edges of
                                                   18.5 pF under 3 ns at ss_2v7_m40 and at 125 C
sample delay           1 / 0.5 at L 4, four stages about 10 ns with few stages
sample width           1 / 0.5 at L 3, four stages about 6 ns
SAMPLE inverter        8 / 4                       drives the comparator clock inverters and wiring
====================== =========================== ================================================

The schematic carries estimated wire loads: 10 fF on the raw clock, window and pclk, 20 fF on each
pre-driver output, 100 fF on each phase and 30 fF on SAMPLE.

Results
-------

All figures are from the schematic, in the clock_comparator testbench, which runs the clock driver
and the comparator together. CLK, EN and ARM come from bench sources through 50 ohm with 1 ns edges,
each phase carries 18 pF plus 0.5 pF of wiring, and each block has its own 1 ohm VDDIO feed.
VFB (through 2 kohm with 10 pF) starts above VREF, ramps from 1.25 to 1.15 V and back over 300 ns
each, ramps down again and finally steps across VREF every 20 to 40 ns, so that decisions change
singly as well as in runs. Dead time is taken at half of VDDIO, from one phase falling to the other
rising in the next slot, and edges from 10 to 90 %. overlap_ns is the total time that both phases
stand above 10 % of VDDIO.

=========================== ========= ========= ========= ======= ========= ======== ======== ========= ======
clock_comparator bench      dead time dead time edge max  overlap pulses ok pulses   t_sample sample    CPU
                            min (ns)  max (ns)  (ns)      (ns)              after    (ns)     width     (s)
                                                                            high              (ns)
=========================== ========= ========= ========= ======= ========= ======== ======== ========= ======
ss_2v7_m40                  2.10      2.24      2.18      0       1         0        11.3     6.5       62
tt_3v3_27                   1.59      1.69      1.86      0       1         0        9.3      5.5       52
ff_3v6_125                  1.55      1.66      1.89      5.9     1         0        9.6      5.8       59
ff, 2.7 V, -40 C            1.66      1.79      1.91      0       1         0        8.9      5.3       42
ss, 2.7 V, 125 C            2.87      3.01      2.77      0       1         0        16.6     10.2      42
tt, 2.7 V, -40 C            1.86      2.00      2.04      0       1         0        10.1     6.0       47
limit                       1         3         3                 1         0 or 1
=========================== ========= ========= ========= ======= ========= ======== ======== ========= ======

pulses_after_high counts the phase pulses that rise after the first high decision of the upward
ramp. It is 0 at every run. The decision taken in a slot is captured at the next raw edge, and the
pulse of the slot in which the high sample was taken rose before SAMPLE, so the first pulse that a
high decision stops is the very next one. pulses_ok is 1 when PH1 and PH2 rising edges alternate
over the whole run, starting with PH1, and no phase moves while EN is low.

At ff_3v6_125 the two phases overlap for about 0.2 ns per transition below 10 % of VDDIO. At
ss, 2.7 V, 125 C the dead time reaches 3.01 ns and the edges 2.77 ns.

Supply current at tt_3v3_27, from the same run:

============================================ =========
figure                                       value
============================================ =========
every slot skipped (DEC high), EN high       69 uA
every slot fired, into 2 x 18.5 pF            2.73 mA
charge per fired pulse beyond the load's CV  5.5 pC
============================================ =========

The fixed part comes from the clock path, the delay lines and the three flip-flop clocks, all of
which switch at 40 MHz, and is 49 uA at ss_2v7_m40 and 86 uA at ff_3v6_125. In regulation the
driver adds 5.5 pC and the pump's bottom plates for each fired pulse, so at 5 M pulses a second
it draws about 100 uA before the bottom plates. This is above the 80 uA planned for the clock
driver and bottom plates.

Design notes
------------

The first netlist had four inverters after the phase NAND, so both phases idled high and pulsed
low. The output chain has three.

The delay line sets the dead time at every corner. Nine stages at L 1 gave 2.0 ns at ff_3v6_125
but 3.7 ns at ss, 2.7 V, 125 C. Nine stages at L 0.8 gave 1.4 ns at ff_3v6_125, where the phases
overlapped below 10 % for much longer. Seven stages at L 1 are the compromise in the table.

Two testbench faults were found and fixed on the way: the latch's power-up settling was counted as
a decision, and edge counts taken as means of 0/1 vectors were compared without rounding.

Not run
-------

No layout exists, and the phases were loaded with capacitors rather than the pump branches, so the
regulated pulse rate and the bottom-plate current are estimates. No mismatch run was made on the
driver. The VCCD 1.62 V with VDDIO 3.6 V crossing was not run because the block has no VCCD input.
