pump_branch
===========

One branch of the nine-stage Dickson charge pump. Ten diode-connected pfet_g5v0d10v5 devices
(M1 to M10) carry charge from VIN through N1 to N9 into VOUT, and nine MIM capacitors lift the
internal nodes on alternate phases: odd nodes on PHA, even nodes on PHB. The branch delivers into
VOUT while PHA is high. Two copies make the pump. Branch A takes PHA = PH1 and PHB = PH2, and
branch B the other way round, so VHV receives one event in every half period.

Each diode sits in its own n-well, and the well is left floating. Its only connections are the
device's own source and drain junctions and the well-to-substrate diode, so the well follows the
highest diffusion of its device and body effect does not grow along the chain. The schematic is
xschem/pump_branch.sch.

Ports
-----

====== ========= ==============================================================
port   direction function
====== ========= ==============================================================
PHA    in        phase that lifts N1, N3, N5, N7, N9 (VDDIO swing)
PHB    in        phase that lifts N2, N4, N6, N8
VIN    in        chain input, VDDIO
VOUT   out       chain output, VHV
VSS    inout     substrate
====== ========= ==============================================================

Devices
-------

Every diode has its source on the upstream node and its gate tied to the downstream node (drain).
It conducts while the upstream node is the higher one.

========================= ======================================================================
device                    size and reason
========================= ======================================================================
M1 to M10                 pfet_g5v0d10v5, W = 20 um, L = 0.5 um. The mean forward drop while
                          conducting is 0.93 to 1.03 V over the corners, well inside the stage
                          gain, and the forward gate-source peak stays below 2.6 V.
D1 to D10                 n-well to substrate diode of each floating well, 136 um2 and 58 um of
                          perimeter (a 23 um by 5.9 um well around the device and its tap).
C1 to C4                  cap_mim_m3_1, 1.4 pF each (26.31 um square).
C5A/C5B to C9A/C9B        two 2.8 pF cap_mim_m3_1 in series per stage (37.27 um square), 1.4 pF
                          net.
CB1 to CB9B               bottom-plate parasitic of every MIM, 3 % of its capacitance to VSS, on
                          the plate towards the phase line.
DU5 to DU9, DL5 to DL9    matched pd2nw_05v5 junctions (1 um2) that give each series middle node
                          a DC path to both outer plates, each with its own well-to-substrate
                          diode (DWU5 to DWU9, DWL5 to DWL9, 9 um2).
CW1 to CW23               estimated wire loads: 1 fF per well, 4 fF per pump node, 25 fF per
                          phase line, 5 fF on VIN and 8 fF on VOUT.
========================= ======================================================================

The junctions between the diffusions and the floating well are the MOS model's own source and
drain diodes, set by as = ad = W x 0.29 um2 and ps = pd = 2 (W + 0.29) um on every device. No
separate diode is drawn for them.

The well-to-substrate diode is the n-well diode of the PDK's combined model set. That set, which
signoff loads, carries it as sky130_fd_pr__model__parasitic__diode_pd2nw (converted from the n-well
diode, with the same junction parameters as diode_ps2nw of the older model set); diode_ps2nw
itself is not defined there. Its area and perimeter are given in um2 and um, because the models run
with a 1e-6 scale. Values in m2 and m give a junction about 1e12 times too small.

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

Stages 5 to 9 are series pairs. With 2.0 pF a single MIM on N5 reached 5.28 V at ff_3v6_125, and a
further run with VOUT at 8.5 V (the highest start-up peak that the specification allows) puts the
single MIM on N4 at 4.86 V, the highest of any single capacitor.

Results
-------

All figures are from the schematic, one branch, from benches/pump_branch.sp. The bench drives the
branch from two non-overlapping 20 MHz phases at VDDIO swing with 2 ns edges and a dead time of
1 ns, each through 25 ohm, the order of the clock driver's output resistance, and feeds VIN from
VDDIO through 1 ohm. VOUT is held by a bench source that ramps to 7.0 V (one copy) or 8.0 V (the
other copy) in 0.5 us. Currents are the mean over the last ten cycles of a 4 us run, positive into
VOUT. The current changed by less than 0.5 % between the last two 0.5 us windows at every corner.

=========================== ========== ========== ========== =============== ===============
figure                      ss_2v7_m40 tt_3v3_27  ff_3v6_125 ss, 2.7 V,      ff, 2.7 V,
                                                             125 C           -40 C
=========================== ========== ========== ========== =============== ===============
i_out_7v_ua                 26.51      51.15      71.61      29.34           37.91
i_out_8v_ua                 23.04      47.65      67.33      26.26           33.59
drop_stage_v (M5)           1.033      0.976      0.927      0.981           0.939
well_source_max_v (M5)      -0.240     0.021      0.489      0.415           -0.263
gs_fwd_max (V)              1.940      2.277      2.509      2.085           1.904
gs_rev_max (V)              0          0          0          0               0
gd_rev_max (V)              3.749      4.595      4.877      3.869           3.850
mim_v_max (V)               3.960      4.431      4.698      4.027           4.008
CPU time (s)                21.7       26.3       37.4       25.5            18.9
=========================== ========== ========== ========== =============== ===============

drop_stage_v is the mean of V(N4) - V(N5) while PHB is high and PHA low, and well_source_max_v is
the largest V(WELL5) - V(N4) in that window. gs_fwd_max is the largest gate-source voltage of any
diode while it conducts, judged to its upstream node, which is then its source. A reverse-biased
diode has its gate on its own source, the downstream node, so gs_rev_max is zero by construction.
gd_rev_max is the gate to the other diffusion in that state, which is the device's drain-source
voltage and is rated to 10.5 V. mim_v_max covers every MIM and both halves of each series pair over
the whole run, start-up ramp included.

Wells tied to a diffusion
-------------------------

Two variants were run for comparison only, outside the project. With each well tied to the diode's
source (the upstream node), the downstream diffusion forward-biases into the well whenever the
diode is reversed. At ff_3v6_125 the branch then draws 108.5 uA back out of the 8.0 V source, and at
ss_2v7_m40 ngspice stops on a too-small time step at 0.1 us. With each well tied to the downstream
node (gate and drain), the branch delivers 77.4 uA at 8.0 V at ff_3v6_125 against 67.3 uA floating,
because the source junction is forward biased by the drop and assists conduction. That run took
168 s, and the same variant at ss_2v7_m40 had not finished after 15 minutes and was stopped.

Design notes
------------

The floating wells leave the DC solution ill-conditioned, and ngspice's operating point fails
through gmin and source stepping, then falls back to a transient operating point. This is accepted
here because every figure is taken after 3.5 us of pumping, when the wells have settled. Starting
instead from zero with uic, or ramping VDDIO from zero, made the run at ss_2v7_m40 crawl (0.3 us
unfinished after 5 minutes), so both were dropped.

The DC path of each series middle node is a pair of reverse-biased p+/n-well junctions, one to
each outer plate. Neither MIM of a pair can then be driven more than a junction drop beyond its
plates, and in operation the split is set by the two equal capacitors. The long-term split under
matched leakage (milliseconds at 125 C) is not simulated.

Not run: mismatch, the extracted layout, and the restart with charged wells, which the stress bench
covers on the whole IP.
