phase_driver
============

The phase driver turns one phase command of the clock driver (P1 or P2) into the pump phase (PH1
or PH2). It is two inverters: a small pre-driver and a final stage that drives one side of both pump
branches. Two identical instances are placed, xph1 (P1 to PH1) and xph2 (P2 to PH2). All devices are
5 V devices on VDDIO. The cell has 4 MOS.

Load
----

Each phase carries the odd-node capacitors of one branch and the even-node capacitors of the other,
counted from build/xschem/pump_branch.spice:

=============================== ================================ ==============
side                            capacitors                       to the phase
=============================== ================================ ==============
PHA of one branch               C1, C3 (1.4 pF), C5 to C9 pairs  7.0 pF
                                (2 x 2.8 pF in series)
PHB of the other branch         C2, C4, C6 and C8 pairs          5.6 pF
bottom plates                   CB1 to CB9B on the phase         0.59 pF
wiring                          CW20 or CW21 in each branch,     0.10 pF
                                50 fF in this cell
total                                                            13.3 pF
=============================== ================================ ==============

The top plates sit on pump nodes, not on ground, so the load is not a plain capacitor. While a
phase rises, the diodes between its nodes and the next ones conduct, and a large part of its
charging current flows on through the other phase's capacitors into the other phase line. The
low phase is therefore lifted while the other one rises, by the transfer current times the
on-resistance of its final NMOS (see Results).

Sizes
-----

Sizes are W / L in um.

============== ============ ======================================================================
device         size         reason
============== ============ ======================================================================
pre-driver P   3 / 0.5      slow rise of the final gate, so that the falling phase edge stays
                            near or above 1 ns at ff_3v6_125
pre-driver N   8 / 0.5      turns the final PMOS on within about 0.5 ns
final P        120 / 0.5,   rising edge of 1.5 to 2.3 ns into the pump load over the corners
               nf 6
final N        96 / 0.5,    holds the low phase against the pump's transfer current; edge rate
               nf 4         is set by the pre-driver PMOS
============== ============ ======================================================================

The final stage is 120 / 96 um instead of the 260 / 120 um of the previous cell. The NMOS is kept
wide on purpose. With 48 um the low phase was lifted by 24 % of VDDIO at ff_3v6_125, and with 72 um
by 17 %. Its falling edge is slowed by the 3 um pre-driver PMOS instead.

The schematic carries no wire loads. They were estimated at 20 fF on the pre-driver output and
50 fF on OUT until the layout was drawn, and the extracted cell now carries its own.

Ports
-----

====== ========= ===========================================================
port   direction function
====== ========= ===========================================================
IN     input     phase command from the clock driver, high = phase high
OUT    output    pump phase, about 13.3 pF of pump capacitance
VDDIO  supply    I/O rail, 2.7 to 3.6 V
VSS    supply    ground
====== ========= ===========================================================

Layout
------

.. image:: phase_driver.png
   :height: 450

The cell is drawn by the Magic script layout/phase_driver.tcl, which places the kit's
pfet_g5v0d10v5 and nfet_g5v0d10v5 generators (magic::gencell) and wires them. `make layouts` runs it
and writes build/layout/phase_driver.gds, one flat cell of 16.11 by 54.89 um (884.28 um2, the
figure phase_driver.area_um2 of signoff). Both phase drivers, xph1 and xph2, are instances of this
cell. Every device size (W, L and fingers) is a named parameter at the top of the script, so a
change of size is one edit there and one in the schematic. The picture is generated
by `make pictures` (layout/picture.py).

The PMOS devices sit above a 2 um channel and the NMOS devices below it, with the pre-driver in the
left column and the final stage in the right one. Each device has the generator's guard ring: an
n-tap ring in the device's own n-well for the PMOS and a p-tap ring for the NMOS. Every ring is
contacted to metal1 on the side that faces its rail. The source stripes run on metal1 straight into
the VDDIO rail at the top and the VSS rail at the bottom. The gates are contacted only on the
channel side, where the two pre-driver gates are joined to IN and a metal1 plate joins the final
gates to the pre-driver output. The pre-driver drains reach that plate through a metal2 spine
between the columns. The final drains are collected by 1.5 um metal2 bars into a 2 um OUT spine
on the right.

====== ====== ===================================================
port   layer  place
====== ====== ===================================================
IN     metal1 left edge, in the channel
OUT    metal2 spine along the right edge
VDDIO  metal1 2 um rail across the top
VSS    metal1 2 um rail across the bottom
====== ====== ===================================================

signoff/phase_driver.toml signs the drawn cell off. `signoff run signoff/phase_driver.toml` gives zero
DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and 89.4 fF of
extracted wiring (47 fF on OUT, 26 fF on the pre-driver output). Its one row, phase_rise, holds the
rise time of the block bench on the extracted cell to 3 ns at every corner. A phase edge starts the
pump event, which must be over well before SAMPLE, 10 ns into the 25 ns half period. The extracted
netlist is written by `signoff extract signoff/phase_driver.toml phase_driver`.

Results
-------

The first figures are from the schematic in the clock_comparator testbench
(benches/clock_comparator.sp), run while the schematic still carried its wire-load estimates.
Both phase drivers drive two real pump_branch instances into VHV there (held near 7.5 V by 1 nF
through 1 kohm, plus 20 pF and a 10 uA sink). Edges are taken from 10 to 90 % of VDDIO over every
pulse of the run, each measured from 2 ns before its mid crossing so that the lift of the low phase
is not taken as an edge. low_phase_lift_pct is the highest value of the lower of the two phases,
in percent of VDDIO.

========================== ========= ========== =============== ========== ================ ================ ================ ================
figure                     tt_3v3_27 ss_2v7_m40 ss, tmax 0.2 ns ff_3v6_125 ss, delays -10 % ss, delays +10 % ff, delays -10 % ff, delays +10 %
========================== ========= ========== =============== ========== ================ ================ ================ ================
edge_min_ns                0.91      0.87       0.88            1.17       0.86             0.88             1.18             1.16
edge_max_ns                1.79      1.74       1.72            2.25       1.80             1.73             2.28             2.24
low_phase_lift_pct         11.0      8.6        8.6             13.4       9.7              7.9              14.4             12.7
overlap_ns                 6.2       0.0        0.0             33.9       0.0              0.0              36.7             32.0
dead_time_10pct_min_ns     0.72      0.68       0.70            0.82       0.43             0.96             0.53             1.12
idd_phase_fire_ua          1149      729        738             1589       738              722              1617             1575
q_phase_pulse_pc           28.7      18.2       18.4            39.7       18.4             18.0             40.4             39.4
========================== ========= ========== =============== ========== ================ ================ ================ ================

The edges meet the limits of 1 to 3 ns only in part. The rising edges (the longer ones) are 1.7 to
2.3 ns, and the falling edges at ff_3v6_125 are 1.2 ns, but the falling edges at ss_2v7_m40 and
tt_3v3_27 are 0.9 ns, because the NMOS turns on harder at the lower temperatures on the same gate slope. The phases never
overlap while they switch (dead_time_10pct_min_ns is positive in every run). The low phase is
lifted above 10 % of VDDIO at tt_3v3_27 and ff_3v6_125, for about 1 ns after each rising edge of
the other phase (overlap_ns). q_phase_pulse_pc is the charge drawn by both drivers per fired pulse
(every slot fired against every slot skipped).

Block testbench
~~~~~~~~~~~~~~~

benches/phase_driver.sp drives one phase driver as in the IP. Its input comes from a small 5 V
inverter (PMOS 4 / 0.5 um standing for the clock driver's three 12 um PMOS in series, NMOS
3 / 0.5 um, 20 fF of wire), fed through 50 ohm with 1 ns edges at 20 MHz. The output carries PHA of
one pump_branch and PHB of the other through 50 fF of wire, and a second phase_driver drives the
other phase line from the complementary command, with about 2 ns of dead time. Both branches pump
without skipping into a bench 8.0 V source on VHV. Each block has its own supply, so idd_ua is the
current of the driver under test alone. The run starts from zero with the supplies ramped over
50 ns, and the figures are taken over the ten periods after 1.5 us, once the pump nodes have
settled (at tt_3v3_27 the edges move by less than 0.02 ns after 1.2 us).

============== ===================================================================================
figure         measured
============== ===================================================================================
t_rise_ns      slowest 10 to 90 % rising edge of OUT, each taken from 3 ns before its mid crossing
t_fall_ns      slowest 90 to 10 % falling edge of OUT, taken the same way
idd_ua         mean supply current of the driver under test
idd_cross_ua   the part of idd_ua that does not leave through OUT (pre-driver and crossover current)
low_lift_pct   highest OUT while it is the lower of the two phases, in percent of VDDIO
============== ===================================================================================

tests/test_phase_driver_bench.py runs the measurement part of the deck on a stand-in with known
edges, currents and lift, including a slow edge first or last in the window, a lift above 10 %,
and an output that stops switching, which must print no figures.

====================== ========= ========= ====== ============ ============
run                    t_rise_ns t_fall_ns idd_ua idd_cross_ua low_lift_pct
====================== ========= ========= ====== ============ ============
schematic, tt_3v3_27   1.814     0.920     614    94           11.0
schematic, ss_2v7_m40  1.328     0.826     319    25           8.0
schematic, ff_3v6_125  2.315     1.120     857    157          14.8
extracted, tt_3v3_27   1.751     0.997     627    103          11.4
extracted, ss_2v7_m40  1.282     0.907     324    31           8.9
extracted, ff_3v6_125  2.258     1.168     879    178          15.3
====================== ========= ========= ====== ============ ============

The schematic rows come from `signoff sim signoff/hoylift.toml phase_driver --corner C --samples 0
-j 1`, the extracted rows from `signoff run signoff/phase_driver.toml`. A run takes 2 to 3 s. The rise
is slowest at ff_3v6_125 and fastest at ss_2v7_m40, where the driver also delivers the least charge
(idd_ua about half that of tt_3v3_27). At 2.7 V the pump carries less current into the 8.0 V
source, so the phase line is more lightly loaded. The extracted cell rises about 3 % faster and
falls about 5 % slower than the schematic. Its pre-driver output has 10 fF of coupling to OUT, and
each finger is a device of its own. The two causes were not separated.

The clock_comparator figures above hold VHV near 7.5 V through 1 kohm, where the block bench holds
it at 8.0 V and pumps without skipping. The slowest edges of the two benches agree within 0.1 ns at
tt_3v3_27 and ff_3v6_125. At ss_2v7_m40 the block bench's rise is 0.4 ns shorter, as a 2.7 V pump
carries less current into 8.0 V than into 7.5 V.

Design notes
------------

The first sizing (final stage 120 / 48 um, pre-driver 16 / 6 um) gave falling edges of 0.6 ns at
ff_3v6_125 and lifted the low phase by 0.88 V (24 %) at that corner. A wider NMOS lowers the lift
in proportion to its on-resistance, and a small pre-driver PMOS keeps its turn-on slow. A 2 um
pre-driver PMOS went too far. The falling phase then came down 1 ns later, the dead time at
ss_2v7_m40 shrank to 0.5 ns, and the phases overlapped above 10 % for 1.3 ns.

Design failures
~~~~~~~~~~~~~~~

The first run of the block bench took 4 minutes, of which ngspice spent 237 s on a DC operating
point that failed through gmin and source stepping. The pump's floating wells and series middle
nodes have no usable DC solution. The supplies now ramp from zero over 50 ns and the transient
starts with uic, and a run takes 2 to 3 s.

The first lift figure took the highest OUT while PH2 was above 10 %, and read 70 %. While OUT
rises it lifts the falling PH2 above 10 %, so the rising edge itself was counted. The figure now
takes OUT only while it is the lower phase, which the measurement tests check with a lift above
10 %.

The first LVS failed on the schematic's two ideal wire-load capacitors (C1 on the pre-driver
output, C2 on OUT), which signoff refuses because they cannot be drawn. They were removed from the
schematic, since the extracted netlist carries the wiring. Without them the whole-IP top bench
(`signoff sim signoff/hoylift.toml top --corner C --samples 0 -j 1`, schematic) still ends with
ok = 1 at all three corners:

========== ============ ========== ============ ======
corner     t_startup_us vhv_mean   ripple_pp    idd_ma
========== ============ ========== ============ ======
tt_3v3_27  2.208        7.968      0.086        0.294
ss_2v7_m40 4.085        7.978      0.087        0.245
ff_3v6_125 1.533        7.975      0.121        0.343
========== ============ ========== ============ ======

Not run
-------

The whole-IP testbenches were not run with the extracted cell. signoff/hoylift.toml does not
yet give phase_driver its layout key, so `make core` runs the top bench on the schematic. No
mismatch was simulated on the block bench, and the block bench does not skip pulses.
