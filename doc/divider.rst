divider
=======

The divider gives the comparator its feedback voltage VFB = 0.15 VHV (1.2 V at 8.0 V) and the
high-side shifter its bias VBIAS = 0.5 VHV. Two separate res_xhigh_po strings are used, so that the
shifter's start-up capacitor and cascode gates on VBIAS cannot disturb VFB. Each string has a MIM
ladder in parallel whose capacitive ratio equals the resistive one, so the taps follow VHV during
the start-up ramp without the lag of the bare resistors. The schematic is xschem/divider.sch.

The feedback string is three resistor instances and the bias string two. A poly plate on VFB is the
sixth res_xhigh_po instance. The earlier version used 48 string units and one plate, and its
resistors cost about as much simulation time per Newton iteration as every transistor of the IP.

Ports
-----

====== ========= ==============================================================
port   direction function
====== ========= ==============================================================
VHV    inout     regulated output, top of both strings
VFB    out       feedback tap, 3 of 20 parts of the feedback string (0.15 VHV)
VBIAS  out       bias tap, middle of the bias string (0.5 VHV)
VSS    inout     ground and substrate
====== ========= ==============================================================

Feedback string
---------------

The string is 8.0 Mohm (1.0 uA at 8.0 V), split into 20 parts of 400 kohm. Every resistor is
res_xhigh_po_1p41, so the poly width corner changes every part alike and leaves the ratio alone.

====== ============== ========== ========= ============= ===========================================
device from / to      size (um)  value     body          reason
====== ============== ========== ========= ============= ===========================================
R1     VFB / VSS      1.41 x     1.2 Mohm  VSS           3 parts, sets the tap
                      812.46
R2     MID / VFB      1.41 x     3.4 Mohm  VSS           8.5 parts, lower half of the top
                      2301.86
R3     VHV / MID      1.41 x     3.4 Mohm  n-well on VHV 8.5 parts, upper half of the top
                      2301.86
D1     VSS / VHV      6500 um2,            n-well        junction of the n-well of R3
                      390 um
R6     VFB / VFB      5.73 x 220 plate     VSS           poly capacitance that tracks the poly
                                                         corner (see the ladder)
====== ============== ========== ========= ============= ===========================================

The width is 1.41 um for matching (see Mismatch). The lengths are in the exact ratio 3 : 8.5 : 8.5.
The head resistance (about 136 ohm an instance) moves the ratio by 0.006 %, which is left
uncorrected.

Substrate voltage coefficient
-----------------------------

The resistance of res_xhigh_po falls as the poly rises above the layer beneath it, by about
0.05 % per volt. With a bottom part from 0 to 1.2 V and a top part from 1.2 to 8.0 V over
substrate, the top sits on average 4 V higher than the bottom, and the ratio would be 0.185 % high
at 8.0 V. Putting the whole top part in an n-well on VHV overshoots, to 0.174 % low. The top part
is therefore split at 0.575 VHV. R2 lies over substrate and R3 in an n-well on VHV, so R2 sits on
average 2.9 V above its substrate and R3 1.7 V below its well. The mean over R2 and R3 is then
0.6 V, as for R1. Integrated along the strips, the ratio error of this split is 0.002 % at
8.0 V. The well's junction capacitance and the poly-to-well capacitance of R3 sit on VHV and MID,
where the ladder absorbs them.

The kit model lumps the coefficient onto the upper terminal of each instance rather than
integrating it along the strip. For the split above the model gives +0.055 % at 8.0 V (0.15009 in
every corner of the table below), while two parts over substrate would read +0.32 % and 20 equal
units over substrate +0.185 %. The lengths follow the physical balance, not the model's lumped
figure.

Compensating ladder
-------------------

Each ladder capacitor spans one resistor with C x R equal, net of the parasitic loads of its nodes.
The capacitors are built from 0.5 pF cells (15.66 um square) plus one trim cell each, so the MIM
corner, which moves the edge of every cell alike, leaves the ratios unchanged.

====== =========== ======================== ============= =============================================
device from / to   value                    bottom plate  reason
====== =========== ======================== ============= =============================================
C1     VFB / VSS   28 x 0.5 pF + 0.08 pF    VSS           sets the fast ratio at VFB, less the
                   (14.08 pF)                             comparator input and poly loads on VFB
C2     MID / VFB   10 x 0.5 pF + 0.17 pF    VFB           spans R2
                   (5.17 pF)
C3     VHV / MID   10 x 0.5 pF + 0.22 pF    VHV           spans R3, larger than C2 by the net poly
                   (5.22 pF)                              load on MID
====== =========== ======================== ============= =============================================

At 8.5 V the capacitors see 1.3 V, 3.6 V and 3.6 V, so no series pairs are needed. MID carries
no bottom plate, since a fixed load there does not follow the MIM corner and moved MID by
plus or minus 0.15 % between ss_2v7_m40 and ff_3v6_125. The bottom plate of C2 is on VFB
instead, where the larger node capacitance halves its effect.

The comparator's input on VFB is part of the trim. It is the gate of a 16 / 2 um native follower,
whose source follows the gate, so it loads VFB with a few tens of femtofarads, a fixed load like the
wire and the bottom plate of C2 (together about 0.2 pF). R6 adds 0.13 pF of poly capacitance on VFB.
Poly moves by plus or minus 19 % over the corners and MIM by about 12 %, so the plate cancels the
fixed loads over the corners. With the plate of the earlier trim (5.73 x 630 um, 0.38 pF) the tap
error at the end of the ramp ranged from -0.070 % (ff_3v6_125) to +0.131 % (ss_2v7_m40). With
5.73 x 220 um it ranges from -0.011 % to +0.020 %.

Note that the trim holds only for this comparator. About 10 fF more or less on VFB moves the fast
ratio by 0.05 %.

Bias string
-----------

R4 and R5 are two res_xhigh_po_0p69 of 0.69 um by 2536.06 um, 8 Mohm each (16 Mohm, 0.5 uA at
8.0 V), over substrate. VBIAS is the node between them. The substrate coefficient puts VBIAS
0.11 % high, which is of no consequence for a bias. C4 (4.54 pF, VHV to VBIAS, bottom plate on
VBIAS) and C5 (4.00 pF, VBIAS to VSS) form its ladder, with C4 larger by the loads on VBIAS: its
own bottom plate, the poly of R4 and R5, the shifter's start-up capacitor and cascode gates. Each
sees at most 4.3 V at 8.5 V. The bias string shares no node with the feedback string but VHV.

Results
-------

All figures are from the schematic, from benches/divider_ramp.sp, run with `signoff sim
signoff/hoylift.toml divider_ramp --corner C --samples 0 -j 1` at commit 08dbe64 (the two extra
columns with `--corner ss_2v7_m40 --at temp=125` and `--corner ff_3v6_125 --at vdd=2.7 --at
temp=-40`). VHV is driven from a bench source through 10 ohm into the 20 pF VHV load, held at zero
for 1 us, ramped at 4 V/us to 8.0 V (ending at 3 us), and held. VFB of the ramped copy drives the
real comparator cell, idle (SAMPLE and ARM low, VREF from 5 kohm). A second copy held at 8.0 V
gives the DC ratio and the operating point. VBIAS of each copy carries a 0.2 pF MIM (the shifter's
start-up capacitor) and a 5 / 0.5 um cascode gate. In the static copy the far side of the start-up
capacitor steps by 3 V in 1 ns at 10 us. The ramp errors are the largest value from VHV = 2 V to
the end of the ramp, and the after errors are taken 12 us after the ramp ends.

============================ ========== ========== ========== ============ ============
figure                       tt_3v3_27  ss_2v7_m40 ff_3v6_125 ss, 2.7 V,   ff, 2.7 V,
                                                              125 C        -40 C
============================ ========== ========== ========== ============ ============
ratio_dc                     0.15009    0.15009    0.15009    0.15009      0.15009
ratio_err_pct_ramp           0.046      0.078      0.049      0.082        0.047
ratio_err_pct_after          0.052      0.066      0.052      0.068        0.051
tap_err_pct_ramp             0.037      0.020      0.026      0.025        0.034
tap_err_pct_after            0.005      0.009      0.004      0.011        0.006
tap_err_signed_pct (3 us)    -0.011     +0.020     -0.008     +0.025       -0.010
i_div_ua (both strings)      1.50       1.77       1.31       1.77         1.31
VBIAS / VHV during the ramp  0.5007 to  0.5006 to  0.5007 to  0.5006 to    0.5007 to
                             0.5008     0.5007     0.5008     0.5007       0.5008
vbias_kick_mv                67.4       66.3       68.6       66.3         68.6
ratio_kick_pct               0.00003    0.00006    0.00005    0.00005      0.00007
op_node_max_v                8.00       8.00       8.00       8.00         8.00
CPU time (s)                 3.2        4.1        4.2        3.9          4.2
============================ ========== ========== ========== ============ ============

ratio_err_pct is \|VFB/VHV/0.15 - 1\| and tap_err_pct is \|VFB/VHV over ratio_dc - 1\|, both in
percent. The limits are 0.3 % on the ratio and 0.2 % on the tap error, during the ramp and 12 us
after it. op_node_max_v is the highest voltage on either end of every resistor body (R1 to R6 in
both copies) and on MID at the operating point, which rules out the false high-voltage solution
that res_xhigh_po can give. ngspice drops the resistor's temperature coefficient, which moves every
part alike and leaves the ratio unchanged, but the divider current at the temperature extremes is
only as accurate as the corner's sheet resistance.

The kick of 3 V through 0.2 pF moves VBIAS by 66 to 69 mV and the ratio VFB / VHV of the same copy
by at most 0.00007 %. VFB itself moves by 0.39 to 0.51 mV, because VHV dips by about 3 mV in the
bench's 10 ohm source as C4 passes the kick on, and VFB follows VHV.

CPU time is the user time of one `signoff sim` run of the bench.

Level over a long program pulse
-------------------------------

The tap's source resistance is R1 in parallel with R2 and R3, about 1 Mohm, and it settles with the
ladder's slow time constant: 17.6 us at tt_3v3_27, 13.1 us at ss_2v7_m40 and 22.6 us at
ff_3v6_125, taken from a 10 nA step into VFB with VHV held at 8.0 V (scratch runs). A mean current
drawn from VFB therefore moves the regulated level only after some tens of microseconds, long after
the windows of the top testbench. The regulation_long testbench (benches/regulation_long.sp) checks
the level over 5.2 of those time constants at each corner (70, 92 and 118 us).

It runs the divider and the comparator as transistors, with the whole-IP tolerances. SAMPLE comes
from a bench source with 1 ns edges, rising 10 ns after each raw edge and falling at the next. A
small logic model does the clock skipping: the decision is captured where SAMPLE falls, and a low
decision fires that slot's pump event, a charge into VHV spread over the 10 ns while SAMPLE is low.
The charge per event is the branch current of benches/pump_branch.sp at 8.0 V over 50 ns
(`signoff sim signoff/hoylift.toml pump_branch --corner C --samples 0 -j 1`, core extracted), at the
corner (2.39 pC at tt_3v3_27, 1.10 pC at ss_2v7_m40, 3.44 pC at ff_3v6_125), falling by 0.19 to
0.22 pC for each volt that VHV rises, from the same bench at 7.0 V. The loads are 20 pF and 10 uA
at VHV and 5 pF at VOUT through 383 ohm, the closed switch of the model bench. The run starts from
the dc solution with VHV at 8.0 V, where the tap stands exactly at its dc ratio, and ARM rises at
0.1 us. vhv_mean_end is the mean VHV over the last 4 us and vhv_drift_mv its difference from the
mean over 2 to 6 us, as a magnitude. fire_duty_end is the share of slots that fire in the last
window. tap_drop_first_mv and tap_drop_end_mv are the dc ratio times the mean VHV less the mean
VFB in the two windows, the drop that a mean current at VFB leaves on the tap.

Run with `signoff sim signoff/hoylift.toml regulation_long --corner C --samples 0 -j 1` at commit
08dbe64, two runs at a time, and with the comparator and divider of commit d92c250 in the same
deck:

============================ ========== ========== ========== ========== ==========
figure                       tt_3v3_27  ss_2v7_m40 ff_3v6_125 tt_3v3_27, ff_3v6_125,
                                                              d92c250    d92c250
============================ ========== ========== ========== ========== ==========
vhv_mean_first (V)           8.072      8.002      8.062      8.088      8.108
vhv_mean_end (V)             8.066      8.002      8.063      8.237      8.478
vhv_drift_mv                 5.3        0.1        0.6        149.7      370.2
tap_drop_first_mv            -0.12      -0.10      -0.07      5.39       10.26
tap_drop_end_mv              -0.48      -0.31      -0.35      27.73      66.09
fire_duty_end                0.119      0.269      0.081      0.125      0.087
ripple_end (V)               0.092      0.079      0.151      0.101      0.117
CPU time (s)                 215        164        271        174        238
============================ ========== ========== ========== ========== ==========

The rows of the project's own hold vhv_mean_end within the specification's 7.76 to 8.24 V and
vhv_drift_mv to at most 50 mV, at the three corners. With the comparator of d92c250 the tap sank by
28 mV at tt_3v3_27 and 66 mV at ff_3v6_125, and VHV rose by 150 and 370 mV, over the limit at both
corners. With the followers the tap stays within 0.5 mV of its dc ratio and the level within 6 mV
of its first window. The CPU time is ngspice's analysis time, at 1800 to 3800 time points a
microsecond.

The whole IP was run through a 40 us program pulse with the top_long testbench
(benches/top_long.sp, `signoff sim signoff/hoylift.toml top_long --corner tt_3v3_27 --samples 0 -j
1` at commit 7ce7ffa, core extracted). It powers up as the top testbench does, raises PROG 3 us
after READY (at 5.95 us) and prints the mean VHV and the tap against the dc ratio (0.150086) in
twenty successive 2 us windows from 0.4 us after VOUT passes 7.6 V. ok was 1, the mean VHV of the
windows ran from 8.055 to 8.065 V (8.055 V in the first, 8.061 V in the last, 44.96 to 46.96 us) and
the tap stood 0.67 to 0.75 mV above its dc ratio throughout. The run took 974 s of CPU. With the
comparator of d92c250 the same pulse had reached 8.219 V, the tap 27 mV below its ratio and still
falling (doc/design_review.rst, F12). The top testbench at the same commit gave vhv_mean 8.056, 7.997 and 8.109 V, ripple_pp
0.095, 0.076 and 0.130 V and idd_ma 0.319, 0.271 and 0.372 mA at tt_3v3_27, ss_2v7_m40 and
ff_3v6_125 (`signoff sim signoff/hoylift.toml top --corner C --samples 0 -j 1`), with ok 1 at each.

Mismatch
--------

The kit's resistor mismatch is 4.64 % over the square root of W x L (in um). For R1 this is
0.137 %, for R2 and R3 0.081 % each, which gives a ratio sigma of 0.126 %. The 40 units of
0.69 um by 63.4 um in the earlier string gave 0.264 %. A run of 10 samples at ss_2v7_m40 (seed 5)
gave a ratio sigma of 0.130 % of the mean, and ratio_dc from 0.14971 to 0.15034.

Mismatch leaves the capacitive ratio where it is and moves the resistive one, so the taps settle
from the one to the other. Over the 10 samples tap_err_pct_ramp reached 0.32 % and
tap_err_pct_after 0.26 % (sigma 0.09 % for each), against the 0.2 % that holds at every corner.
The ratio error against 0.15 stayed within 0.23 % in every sample. At 2.85 um width the resistor
mismatch would halve, at four times the poly area, and the poly loads would need a new trim.

Design notes
------------

- The first trim of the new ladder made C3 smaller than C2 instead of larger (a sign error in the
  MID node equation). MID lagged by 3.4 % and VFB by 5.6 %. C3 now exceeds C2 by the net poly
  load on MID.
- With the bottom plate of C2 on MID, MID moved by plus or minus 0.15 % over the MIM corner, and
  VFB with it. The bottom plate was moved to VFB.
- The remaining fixed loads on VFB spread the tap error from -0.085 % at ss_2v7_m40 to +0.144 % at
  ff_3v6_125. R6 brings it within -0.023 % to +0.040 %.
- The earlier 48-unit divider, trimmed against a single 16 / 2 um input device, lagged by 7.7 %
  during the ramp once the real comparator (with its 1 pF input MIM) loaded VFB. Its C1 was never
  trimmed for that load.
- The regulated level rose over a long program pulse. The comparator of d92c250 drew a mean current
  of 5 to 56 nA from VFB under the whole-IP tolerances (doc/comparator.rst), and the tap's 1 Mohm
  sank it by up to 66 mV over some tens of microseconds, so VHV rose by 150 mV at tt_3v3_27 and
  370 mV at ff_3v6_125 in regulation_long. Three remedies were weighed. A matching 1 Mohm behind
  VREF cancels only the equal part of the two currents, which differed by several nanoamperes
  between the pins. A tap of lower resistance needs ten times the string current to bring the drop
  at tt_3v3_27 under 3 mV, about 9 uA more from the pump (over a quarter of its reserve at
  ss_2v7_m40) and an estimated 0.09 mA more from VDDIO. An input that draws no net charge costs
  about 8 uA from VDDIO. The last was taken, and the comparator's inputs are now followers
  (doc/comparator.rst).
  The follower's gate took the place of about 1.1 pF on VFB, so two 0.5 pF cells were added to C1,
  its trim cell cut from 11.49 to 6.20 um, and R6 shortened from 630 to 220 um for the smaller fixed
  load. Without the new trim the tap stood 6.2 % high at the end of the ramp.

Layout notes: a 2.3 mm strip must be folded, and the folds joined in metal become separate
devices with their own heads. Either LVS merges series strips of one resistor, or the schematic
must list the strips, which reinstates instances. The n-well of R3 is estimated at 6500 um2 and
390 um, and the bottom plates at 3 % of each MIM.

Run: the ramp bench at the five corners of the table, regulation_long at the three corners, top
and top_long as above, and 10 mismatch samples at ss_2v7_m40 with the earlier trim. Not run: the
extracted layout (not drawn), a kick on VBIAS from the real shifter, mismatch with the new C1 and R6,
top_long at ss_2v7_m40 and ff_3v6_125, and regulation_long with the clock driver as transistors.
