pump_branch
===========

One branch of the nine-stage Dickson charge pump. Ten diode-connected pfet_g5v0d10v5 devices
(M1 to M10) carry charge from VIN through N1 to N9 into VOUT, and nine capacitors of 1.4 pF lift the
internal nodes on alternate phases: odd nodes on PHA, even nodes on PHB. The branch delivers into
VOUT while PHA is high. Two copies make the pump. Branch A takes PHA = PH1 and PHB = PH2, and
branch B the other way round, so VHV receives one event in every half period. Both copies are the
one drawn cell (layout/pump_branch.tcl).

Each diode sits in its own n-well, and the well is left floating. Its only connections are the
device's own source and drain junctions and the well-to-substrate diode, so the well follows the
highest diffusion of its device and body effect does not grow along the chain. The schematic is
xschem/pump_branch.sch.

The cell holds only what Magic extracts: MOS devices and MIM capacitors. The n-well-to-substrate
diode of every well, the MIM bottom plates and the wire loads sit one level up, in the subcircuit
pump_branch_wells (spice/pump_branch_wells.spice) that hoylift.spice and the benches instantiate,
and in benches/pump_dc.sp. For that, every node that carries a well is a port of the cell.

Ports
-----

============== ========= ==============================================================
port           direction function
============== ========= ==============================================================
PHA            in        phase that lifts N1, N3, N5, N7, N9 (VDDIO swing)
PHB            in        phase that lifts N2, N4, N6, N8
VIN            in        chain input, VDDIO
VOUT           out       chain output, VHV
VSS            inout     substrate (the ring of substrate taps around the cell)
WELL1..WELL10  inout     floating n-well of M1..M10, for its well-to-substrate diode
N1..N9         inout     pump nodes, for their wire loads
MID2..MID9     inout     middle node of each series pair; carries the upper pair's bottom plate
LW2..LW9       inout     floating n-well of the lower bias stack of stage k, for its
                         well-to-substrate diode
UW2..UW9       inout     floating n-well of the upper bias stack of stage k, for its
                         well-to-substrate diode
============== ========= ==============================================================

Nothing outside the cell may drive N1..N9, MID2..MID9, LW2..LW9 or UW2..UW9; they are ports so that the level above can
place the well diodes and the parasitic estimates on them (and a bench can hold them, see pump_dc).

Devices
-------

Every pump diode has its source on the upstream node and its gate tied to the downstream node
(drain). It conducts while the upstream node is the higher one.

========================= ======================================================================
device                    size and reason
========================= ======================================================================
M1 to M10                 pfet_g5v0d10v5, W = 20 um, L = 0.5 um, one finger. The mean forward
                          drop while conducting is 0.92 to 1.02 V over the corners, well inside
                          the stage gain, and the forward gate-source peak stays below 2.5 V.
                          Each in its own n-well, 3.08 x 22.97 um (70.75 um2, 52.1 um of
                          perimeter), ringed by its n-tap (WELLk).
C1                        one cap_mim_m3_1 unit, 26.31 um square (1.40 pF with the kit's 0.15 um
                          edge allowance), N1 over PHA.
C2U1/C2U2 .. C9U1/C9U2    upper pair of stage k: two units in parallel, Nk over MIDk (2.80 pF).
C2L1/C2L2 .. C9L1/C9L2    lower pair of stage k: two units in parallel, MIDk over the phase
                          (2.80 pF). In series with the upper pair, 1.40 pF per stage, the same
                          as the single unit of stage 1.
MU2_1.. / ML2_1..         bias stacks (next section): diode-connected pfet_g5v0d10v5, 0.42 um
                          wide, upper stack from Nk to MIDk in a floating well (UWk), lower
                          stack from MIDk to the phase in a floating well (LWk).
========================= ======================================================================

All MIMs are one unit, 26.31 um square, because Magic's generator draws at most 30 um a side. The
bottom plate (metal3) of every capacitor lies towards the phase line: the lower pair's on the
phase itself, the upper pair's on MIDk.

The junctions between the diffusions and a well are the MOS model's own source and drain diodes,
set by as, ad, ps and pd on every device: W x 0.29 um2 and 2 (W + 0.29) um on the pump diodes, and
on the stacks the values that Magic extracts from the drawn fingers (0.1218 um2 and 1.42 um at the
ends of a stack, 0.0609 um2 and 0.71 um on each side of a shared diffusion). No separate diode is
drawn for them.

One level up (pump_branch_wells) each branch gets:

============================ =====================================================================
element                      value
============================ =====================================================================
WELLk to VSS                 sky130_fd_pr__model__parasitic__diode_pd2nw, area 70.75, perim 52.1
UWk and LWk to VSS (k=2..9)  the same model with each stack's drawn well: 14.80/15.82 (stage 2),
                             33.04/27.82 (3), 16.45/16.90 (4), 18.73/18.40 (5), 27.85/24.40 (6),
                             46.09/36.40 (7), 19.61/18.98 (8), 22.65/20.98 (9) um2/um
bottom plates                3 % of each 1.4 pF unit: 42 fF on PHA for C1, 84 fF on MIDk for each
                             upper pair and 84 fF on its phase for each lower pair
wire loads                   1 fF per well, 4 fF per pump node, 25 fF per phase line, 5 fF on VIN
                             and 8 fF on VOUT
============================ =====================================================================

The well diode is the n-well diode of the PDK's combined model set, which signoff loads, carried as
sky130_fd_pr__model__parasitic__diode_pd2nw; diode_ps2nw is not defined there. Its area and
perimeter are given in um2 and um, because the models run with a 1e-6 scale. The bottom-plate and
wire figures are estimates, used only where the schematic is simulated (estimates=1, as in the
phase_driver bench), since the extraction carries its own (see Layout).

MIM voltage
-----------

The MIM model is valid from 0 to 5.0 V across the plates, and the project holds every MIM to 4.5
V. In the first cut stages 1 to 4 were single 1.4 pF MIMs: stage 4 reached 4.70 V in this bench at
ff_3v6_125 (4.86 V with VOUT at 8.5 V), 4.83 V in the whole-IP stress run and 4.998 V in its
restart. Stage 2 reached 4.30 V at the first pump pulse of every start-up, when N1 (lifted by
PHA from VDDIO less a drop) shares its charge with N2, and stage 3 4.17 V with VOUT at 8.5 V, both
within 0.35 V of 4.5 V while the whole IP had run 0.13 to 0.3 V above this bench on stage 4. So
stages 2 to 9 are now series pairs, each half at about half its stage's voltage, and only stage 1
(at most 3.22 V) is a single MIM. The net capacitance per stage is unchanged (1.40 pF).

Largest voltage across any MIM in the pump_branch bench (whole 4 us run, start-up ramp included,
schematic):

=================== ========== ========== ==========
VOUT                ss_2v7_m40 tt_3v3_27  ff_3v6_125
=================== ========== ========== ==========
8.0 V               3.73 V     3.76 V     3.77 V
8.5 V (scratch run) 3.95 V                3.99 V
=================== ========== ========== ==========

The largest is always the upper half of stage 9. In these runs some pairs split unevenly (stage 6
at ff_3v6_125: 3.45 V over 2.37 V), because the bench starts from ngspice's transient operating
point with the chain at rest, where the pairs hold 0.4 to 2 V that the stacks, at that low
voltage, do not share evenly, and the bias needs about a millisecond to even the split out. A
pump starting from 0 V, as at power-up, splits each step of the pair's voltage evenly between the
halves: with the upper pair's 84 fF bottom plate on MIDk the upper half takes 50.7 % of it.

Middle-node bias
----------------

A series pair's middle node has no DC path of its own. In the first cut it was held only by two
matched reverse junctions (pd2nw_05v5, 1 um2) to the outer plates, and the well of the lower one
leaked to the substrate: at 125 C the two junctions cancel, the well diode drains the node at about
1 V/s, and after about a second the upper MIM holds the whole stage voltage (design review D9).
Larger matched junctions or off devices cannot help: their leakage hardly depends on voltage, so a
pair of them defines no split. What is needed is a path whose current rises steeply with the
voltage across it, the same on both sides.

Each half of a pair is therefore a stack of diode-connected pfet_g5v0d10v5 devices in series, 0.42
um wide, conducting forward in weak inversion: the upper stack from Nk down to MIDk, the lower
stack from MIDk down to the phase, each in an n-well of its own (UWk, LWk) that floats, as the pump
diodes' wells do. Each well charges through the highest p+ diffusion of its stack (Nk for the
upper one, MIDk for the lower one) and sits a small forward drop below it, set by its own leakage
to the substrate, so at DC both stacks see their source on their well and the two currents balance
only with MIDk at half the pair's voltage, whatever that voltage is. No junction clamps MIDk to
Nk, so the split rests on the capacitors at start-up and on the stacks afterwards (pump_dc and the
stress run hold it, below).

The lower stack's well first sat on MIDk. While a pair is still uncharged, a falling phase pulls
MIDk about 0.1 V below ground, and that well's diode to the substrate was then forward biased. The
whole-IP runs at ss_2v7_m40 stopped with "timestep too small" at such edges in five to six of the
30 mismatch samples, and ended in all of them with the floating well (doc/simulation.rst, step
collapse). The upper stacks' wells sat on Nk for the same reason, and a falling phase pulls N7 to
N9 0.2 to 0.4 V below ground early in the start-up (to -0.94 V on N9 at ss_2v7_m40 in the stress
run). Three mismatch samples stalled at such an edge at 1.031 us, and a fourth crawled. With the
upper wells floating too (UWk), no pump node carries a well, so a pump node below ground
forward-biases no well diode. The stress run measures this as well_fwd_max (doc/simulation.rst).

A stack's current rises tenfold for every 0.35 V (two devices) to 0.8 V (four devices) more across
it, and fifty to eighty times with each device fewer, so the number of devices and their length
are set per stage, from the voltage that the stage holds while pumping into 8.0 V (half of it per
stack):

======= ============ ============ ====================== ========================= ===============
stage   mean pair    devices x L  stack current at the   the same, ss, 125 C       MID leakage at
        voltage, ff  (um)         DC point, ff_3v6_125   (crossing)                ff_3v6_125
======= ============ ============ ====================== ========================= ===============
2       2.34 V       2 x 1.0      2.90 nA                0.56 nA                   18.7 pA
3       2.92 V       2 x 4.0      2.48 nA                0.77 nA                   35.2 pA
4       3.51 V       3 x 0.75     2.12 nA                0.27 nA                   20.2 pA
5       4.10 V       3 x 1.0      3.49 nA                0.64 nA                   22.3 pA
6       4.69 V       3 x 2.0      3.70 nA                0.77 nA                   30.5 pA
7       5.28 V       3 x 4.0      4.40 nA                1.37 nA                   46.9 pA
8       5.86 V       4 x 0.75     5.06 nA                0.63 nA                   23.1 pA
9       6.45 V       4 x 1.0      5.13 nA                0.90 nA                   25.8 pA
======= ============ ============ ====================== ========================= ===============

The stack currents are those of one stack alone at half the pair voltage of the pump_dc run
(scratch deck, gmin 1e-15); the leakage is that of the lower stack's well diode, then on MIDk, as pump_dc
prints it. At ff_3v6_125 each stack carries 71 to 220 times the leakage of its middle node, and
still 13 to 39 times at the slow process and 125 C, which is on no sign-off corner. Long channels
were preferred where a choice existed, because they spread less between ss and ff (L = 1 um
stacks lose about five times from ff to ss, L = 0.5 um ones about sixteen times).

Simulation cost: the stacks add 48 small MOS per branch, and ngspice evaluates each at every
iteration, so they cost as much as the rest of the branch several times over. The pump_branch
bench (two branches, 4 us, 82,000 time points, 190,000 iterations at ff_3v6_125) took 9.3 s of
analysis without them and 42.5 s with them (36.9 s against 8.5 s with the whole-IP settings bypass,
chgtol, abstol and gmin of top.sp): about 30 s more per 190,000 iterations for the two branches,
which the whole-IP runs pay too. The counts are already the fewest that keep each stack between
about 2 and 5 nA at ff_3v6_125: one device fewer multiplies the current by fifty or more, and the
length needed to take that back (30 to 60 um) would make the stacks longer than the capacitors.

Cost in current: the bias currents run from Nk to the phase line, about 30 nA per branch in all at the DC
point of ff_3v6_125, and less than a hundredth of that at tt_3v3_27. While pumping at 8.0 V the
branch delivered 66.674 uA with the stacks against 66.724 uA with the middle nodes left on 1e15
ohm (scratch runs at ff_3v6_125): 50 nA, or 0.4 % of the 12 uA that a branch must deliver. No
res_xhigh_po is used.

DC figures (benches/pump_dc.sp)
-------------------------------

pump_dc first pumps one branch into 8.0 V for 3 us (as pump_branch does) to find each stage's
mean voltage across its capacitors, then stops the phases (both low), keeps VOUT at 8.0 V from the
bench source and takes two operating points, with gmin 1e-15 so that the junctions' own leakage
and not the simulator's conductance sets the middle nodes:

- free: the chain is left alone. With the phases static the pump nodes do not stay at their
  pumped levels; they fall to VDDIO less a few drops, so the pairs hold at most 3.3 V. This point
  alone cannot show the drift of D9.
- held: every pump node Nk is held at its pumped mean through its port, as the pump holds it while
  it regulates, and every middle node is left to its bias. This is the point that judges the bias.

It then pushes a test current of ten times each middle node's own well leakage into, and out of,
that node, one at a time, and prints the largest shift from the half point. It prints every MIM's
DC voltage (mim_dc_c1, mim_dc_c2u, mim_dc_c2l, ..., mim_dc_c9l) and mim_dc_max, the largest of both
points. Run with `signoff sim signoff/hoylift.toml pump_dc --corner C --samples 0 -j 1`
(schematic, about 18 s each):

========================= ========== ========== ==========
figure                    ss_2v7_m40 tt_3v3_27  ff_3v6_125
========================= ========== ========== ==========
mim_dc_max                3.668 V    3.294 V    3.255 V
mim_free_max              2.053 V    2.949 V    3.255 V
largest held MIM (c9u)    3.668 V    3.294 V    3.226 V
mid_err_max_mv            484.7      0.060      1.318
mid_leak_max_pa           0.0063     0.0034     46.9
mid_shift_10x_max_mv      564.8      0.647      14.6
========================= ========== ========== ==========

At ff_3v6_125 every middle node sits within 1.4 mV of half its pair, and ten times its leakage
moves it by at most 14.6 mV. At tt_3v3_27 the errors are under 0.1 mV. At ss_2v7_m40 the stacks
carry 2 to 200 fA and the junctions 2 to 6 fA, no more than the simulator's 1e-15 S across every
junction, so the devices alone do not set the split there (up to 0.48 V off the half point, still
3.67 V at most); with a few femtoamps on 5.6 pF a middle node moves by about a millivolt a second at
-40 C, so there the split of the start-up, which the capacitors set, stands for the whole run. The free
point at ss_2v7_m40 is found by ngspice's transient operating point, after gmin and source
stepping fail; the held points converge directly at every corner.

With both bias stacks in floating wells and the cell extracted, pump_dc at 125 C gives mim_dc_max
3.276, 3.378 and 3.220 V at tt_3v3_27, ss_2v7_m40 and ff_3v6_125, every time on the upper half of
stage 9, and every middle node within 1.0, 3.2 and 0.45 mV of its half point (mid_err_max_mv), from
`signoff sim signoff/hoylift.toml pump_dc --corner tt_3v3_27,ss_2v7_m40,ff_3v6_125 --at temp=125
--samples 0 -j 1` on the circuit with the upper wells floating. With only the lower stacks floating
the same run gave 3.477, 3.584 and 3.415 V and middle nodes up to 206 mV below half, because the
lower stack's well then rested a forward drop below MIDk while the upper one sat on Nk, so the two
stacks no longer matched. The table above was made with the wells on Nk and MIDk.

The first cut's pair, with its middle node held by the two 1 um2 junctions, could not be brought to
an operating point or through a long-step run in this deck (gmin and source stepping fail, and a
4 s run stops at about 1 us with too small a time step), which is itself the sign of a node that
only leakage defines.

Pump capacitance
----------------

The capacitance per stage is set by two opposite bounds, both taken from the current that one
branch delivers into a bench source at 8.0 V (benches/pump_branch.sp, schematic):

- at ss_2v7_m40 with the wells floating, the two branches together must deliver at least twice the
  load of 11 to 12 uA (10 uA and the divider), so at least 24 uA;
- at ff_3v6_125 the charge of one event, the branch current divided by 20 MHz, must stay at or
  below about 3.9 pC, so that one event on 21.5 pF (switch open) gives about 180 mV and one event
  plus one droop stays clear of the specification's 250 mV ripple limit.

=========== ========================= ========================= ==============================
C per stage ss_2v7_m40, both branches ff_3v6_125, one event     verdict
=========== ========================= ========================= ==============================
2.0 pF      65.3 uA                   4.72 pC (219 mV on        fails the charge bound
                                      21.5 pF)
1.4 pF      46.1 uA                   3.37 pC (157 mV on        meets both
                                      21.5 pF)
=========== ========================= ========================= ==============================

1.4 pF is used. It leaves the slow corner at 1.9 times the required 24 uA (3.8 times the load),
and one event at the fast corner at 157 mV, or about 170 mV with the 13 mV droop of 11.5 uA over
25 ns. Both bounds scale with the capacitance, so the usable range is about 0.75 to 1.6 pF. That
range lies below the 1.75 to 2.5 pF window in the Budgets section of the architecture, because the
slow-corner current measured here is about three times the budget's estimate. The diode drop that
the budget assumed (1.35 to 1.45 V, with the well 0.3 to 1.0 V above the source) is not seen: at
ss_2v7_m40 the mean drop is 1.03 V and the well sits 0.24 V below the source while it conducts.

The diode width matters little once the capacitance is set, because the branch current is limited
by the capacitors. With 1.4 pF the current at 8.0 V is as follows.

====== ================== ================== =========================
W      ss_2v7_m40         ff_3v6_125         gs_fwd_max at ff_3v6_125
====== ================== ================== =========================
12 um  21.9 uA            64.5 uA            2.86 V
20 um  23.0 uA            67.3 uA            2.51 V
30 um  23.6 uA            69.2 uA            2.22 V
====== ================== ================== =========================

20 um is kept. A wider device gains 2.5 % of current for half as much well and junction again.

These figures are from the first cut (stages 1 to 4 single, stages 5 to 9 in pairs, wells of
136 um2). The present cell delivers 1 to 3 % less (Results), from the bottom plates of the three
further pairs and the bias stacks.

Results
-------

All figures are from benches/pump_branch.sp, one branch. The bench drives the branch from two
non-overlapping 20 MHz phases at VDDIO swing with 2 ns edges and a dead time of 1 ns, each through
25 ohm, the order of the clock driver's output resistance, and feeds VIN from VDDIO through 1 ohm.
VOUT is held by a bench source that ramps to 7.0 V (one copy) or 8.0 V (the other copy) in 0.5
us. Currents are the mean over the last ten cycles of a 4 us run, positive into VOUT. Every
instance carries the well diodes, bottom plates and wire loads of the level above. Schematic
(signoff sim, hoylift.toml):

=========================== ========== ========== ==========
figure                      ss_2v7_m40 tt_3v3_27  ff_3v6_125
=========================== ========== ========== ==========
i_out_7v_ua                 25.65      50.25      70.75
i_out_8v_ua                 22.34      46.73      66.69
i_out_8v_drift_pct          -0.37      -0.14      -0.11
drop_stage_v (M5)           1.017      0.969      0.923
well_source_max_v (M5)      -0.296     -0.024     0.454
gs_fwd_max (V)              1.968      2.281      2.488
gs_rev_max (V)              0          0          0
gd_rev_max (V)              3.758      4.565      4.870
mim_v_max (V)               3.728      3.764      3.768
CPU time (s)                45         46         46
=========================== ========== ========== ==========

Extracted layout (signoff run signoff/pump_branch.toml), same bench:

=========================== ========== ========== ==========
figure                      ss_2v7_m40 tt_3v3_27  ff_3v6_125
=========================== ========== ========== ==========
i_out_7v_ua                 23.96      49.79      71.13
i_out_8v_ua                 20.10      45.82      66.63
mim_v_max (V)               3.719      3.751      3.763
=========================== ========== ========== ==========

The extracted runs count the bottom plates and wires twice, once as extracted and once as the
bench's estimates, so they are low by a few per cent at the slow corner. Even so the two branches
deliver 40.2 uA into 8.0 V at ss_2v7_m40, against the 24 uA that start-up needs. i_out_8v_ua is
the row of signoff/pump_branch.toml: at least 12 uA per branch at every corner.

drop_stage_v is the mean of V(N4) - V(N5) while PHB is high and PHA low, and well_source_max_v is
the largest V(WELL5) - V(N4) in that window. gs_fwd_max is the largest gate-source voltage of any
diode while it conducts, judged to its upstream node, which is then its source. A reverse-biased
diode has its gate on its own source, the downstream node, so gs_rev_max is zero by construction.
gd_rev_max is the gate to the other diffusion in that state, which is the device's drain-source
voltage and is rated to 10.5 V. mim_v_max covers every MIM and both halves of each series pair over
the whole run, start-up ramp included.

Layout
------

layout/pump_branch.tcl places the kit's devices with Magic's sky130 generators
(magic::gencell: cap_mim_m3_1 units as one- and two-unit arrays, pfet_g5v0d10v5 with its n-tap
ring) and wires them by hand; it writes build/layout/pump_branch.gds:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pump_branch.tcl

.. image:: pump_branch.png

The picture is generated by `make pictures` (layout/picture.py).

The cell is 552.8 x 105.4 um (58,244 um2 by signoff). One column per stage: at the top the pump
diodes, each in its own n-well with its n-tap ring, the diode wells 29 um or more apart and every
well at least 15 um from any other (2.0 um is needed between HV n-wells at different potentials,
nwell.8); metal4 joins VIN, N1..N9 and VOUT
from diode to diode above the capacitors. Below them the upper and the lower pair of each stage
side by side, two units each, every bottom plate towards the phase: the lower pair's bottom plates
run on metal3 down to their bus, PHA and PHB on metal2 along the bottom. The middle node is the
metal4 between the upper pair's bottom-plate strip and the lower pair's top plate. Under each pair
the two bias stacks, each in a floating well of its own (UWk and LWk, more than 20 um apart) whose n-tap
ring connects to nothing but its port label. A ring of substrate taps (VSS) runs around
the cell and along the stack row. Every port is labelled on metal in the top cell (metal2 for the
phases, metal4 for VIN, VOUT, Nk and MIDk, metal1 for WELLk and VSS).

signoff/pump_branch.toml (kind analog, the three corners of signoff/hoylift.limits.toml):
`signoff run signoff/pump_branch.toml` gives DRC clean in the KLayout deck and in Magic, LVS
"Circuits match uniquely" (123 devices, 80 nets), and the row met at every corner (SIGNOFF PASS).
`signoff extract signoff/pump_branch.toml pump_branch` writes build/extracted/pump_branch.spice.
The drawn wells match the well diodes one level up exactly (areas and perimeters above, measured
on the GDS). Magic's extraction puts 160 to 180 fF on each phase line and 31 to 35 fF on each
middle node to the substrate, against the estimates' 336 to 378 fF and 84 fF, and 125 to 128 fF of
fringe from each middle node to its pump node and to its phase, in parallel with the halves.

Wells tied to a diffusion
-------------------------

Two variants were run for comparison only, outside the project. With each well tied to the diode's
source (the upstream node), the downstream diffusion forward-biases into the well whenever the
diode is reversed. At ff_3v6_125 the branch then draws 108.5 uA back out of the 8.0 V source, and at
ss_2v7_m40 ngspice stops on a too-small time step at 0.1 us. With each well tied to the downstream
node (gate and drain), the branch delivers 77.4 uA at 8.0 V at ff_3v6_125 against 67.3 uA floating,
because the source junction is forward biased by the drop and assists conduction. That run took
168 s, and the same variant at ss_2v7_m40 had not finished after 15 minutes and was stopped.

Design failures
---------------

- Stage 4 single MIM at 4.70 to 4.998 V (D5). Cause: a single 1.4 pF MIM carries the whole stage
  voltage, and stage 4's reaches the 5.0 V model limit in a restart at ff_3v6_125. Fix: stages 2
  to 9 as series pairs of the same net capacitance; the largest MIM is now 3.77 V at 8.0 V and
  3.99 V with VOUT at 8.5 V.
- Middle nodes drift at 125 C (D9). Cause: matched reverse junctions cancel, and the well diode
  drains the node until one MIM holds the whole stage. Fix: the bias stacks; pump_dc shows every
  middle node within 1.4 mV of half its pair at ff_3v6_125.
- LVS and the well diodes excluded each other (D10). Cause: Magic extracts neither the n-well
  diodes nor plain capacitors. Fix: wells and well-carrying nodes as ports, the diodes and
  estimates one level up; LVS matches.
- Wire from each stack gate to the next diffusion: Magic read back a 0.02 um metal1 sliver beside
  the contact of the drawn column where the strap stopped 0.005 um past its centre (met1.1, 48
  places). Fix: the strap ends 0.025 um past the centre, 0.14 um from the next gate's contact.
- Metal4 of N1 started 0.335 um above stage 1's top plate, whose metal4 ends 0.4 um inside the
  bottom plate (met4.5b); and the metal4 of Nk met the two-unit arrays only at their 0.52 um
  joining strip (met4.5a). Fix: the metal4 runs start on the top plates.
- With the extracted cell and no estimates one level up, the block bench at ss_2v7_m40 stopped
  with "timestep too small" on PHA at 50 ns, the second phase edge of the start-up. Cause: the
  same step collapse at a phase edge that the whole IP shows at start-up (doc/simulation.rst);
  with gmin 1e-10 the run ends (20.1 uA) and with Gear it does not. Fix: the bench sets gmin 1e-10,
  as the whole-IP decks do.

Not run
-------

Mismatch of the block bench alone. The whole IP with this cell extracted is run by top, stress and
the 30 mismatch samples (README and doc/simulation.rst).
