divider
=======

The divider gives the comparator its feedback voltage VFB = 0.15 VHV (1.2 V at 8.0 V) and the
high-side shifter its bias VBIAS = 0.5 VHV. Two separate res_xhigh_po strings are used, so that the
shifter's start-up capacitor and cascode gates on VBIAS cannot disturb VFB. Each string has a MIM
ladder in parallel whose capacitive ratio equals the resistive one, so the taps follow VHV during
the start-up ramp without the lag of the bare resistors. The schematic is xschem/divider.sch.

Ports
-----

====== ========= ==============================================================
port   direction function
====== ========= ==============================================================
VHV    inout     regulated output, top of both strings
VFB    out       feedback tap, 6 of 40 units (0.15 VHV)
VBIAS  out       bias tap, middle of the bias string (0.5 VHV)
VSS    inout     ground and substrate
====== ========= ==============================================================

Feedback string
---------------

R1 to R40 are 40 equal res_xhigh_po_0p69 units, 0.69 um by 63.4 um, 200 kohm each at the
typical corner (8.0 Mohm and 1.0 uA at 8.0 V). VFB is the top of R6, and TAP20 (the top of R20) is
the one intermediate node of the ladder.

The resistor model raises or lowers a unit's resistance with its voltage to the layer beneath it.
Over substrate, the upper units would be 0.2 to 0.4 % lower than the lower ones, and the ratio
would sit 0.185 % high (measured at every corner with an earlier version). R23 to R40 are therefore
drawn in one n-well tied to VHV (D1, 2660 um2 and 216 um, is its junction to substrate), which
balances the coefficient over the string and leaves the DC ratio 0.009 % low. The well's junction
capacitance sits on VHV, where it does no harm.

Compensating ladder
-------------------

Each ladder capacitor spans a group of units with C x R equal in every group: C1 from VFB to VSS
(6 units), C2 from TAP20 to VFB (14 units) and C3 from VHV to TAP20 (20 units). At 8.5 V the
capacitors see 1.3 V, 3.0 V and 4.3 V, so no series pairs are needed. Each is built from 0.5 pF
unit cells of one size plus one small trim cell, so that the MIM corner, which moves the edge of
every cell alike, leaves the ratios unchanged.

======== ======================= ============= ===================================================
device   value                   bottom plate  reason
======== ======================= ============= ===================================================
C1       18 x 0.5 pF + 0.420 pF  VSS           sets the fast ratio at VFB
C2       8 x 0.5 pF + 0.286 pF   VFB           nominal 6/14 of C1 scaled to 10 pF
C3       6 x 0.5 pF + 0.013 pF   VHV           trimmed so that TAP20 follows 0.5 VHV
R49      xhigh_po plate,         (VSS beneath) offsets the corner spread of the bottom plate of C2
         5.73 um by 500 um
======== ======================= ============= ===================================================

VFB carries 13.7 pF of MIM (C1 and C2) and about 0.3 pF of poly plate.

The ladder was trimmed on the ramp testbench with every parasitic of the node included: the
resistors' own substrate capacitance (0.106 fF/um2 of poly, which the resistor model contains),
the 3 % bottom-plate estimate of C2 on VFB, the wire loads, and the comparator's input, modelled as
one pfet_g5v0d10v5 of 16/2 um with its gate on VFB in saturation.

Two choices keep the trim valid at every corner. C3 has its bottom plate on VHV rather than on
TAP20, because a bottom plate on an inner node does not follow the MIM corner (plus or minus 11 %)
and spread the tap error over the corners by 0.75 %. The bottom plate of C2 on VFB still pulls
VFB by a fixed amount, and the poly capacitance of R49 pulls it by an amount that follows the poly
corner (plus or minus 19 %). Over the MIM corner the two move in opposite directions. With R49 the
tap error spread between ss_2v7_m40 and ff_3v6_125 fell from 0.36 % to 0.05 %.

Note that the trim depends on the comparator's input capacitance. Removing the bench's input
device moves the fast ratio by 0.58 % at tt_3v3_27, about 0.1 % for every 10 fF at VFB. If the
comparator's input differs from the 16/2 um device of the testbench by more than about 15 fF, the
trim cell of C1 must be resized.

Bias string
-----------

R41 to R48 are 8 units of res_xhigh_po_0p69, 0.69 um by 634 um, 2 Mohm each (16 Mohm, 0.5 uA at
8.0 V), over substrate. VBIAS is the top of R44. C4 (4.5 pF, VHV to VBIAS) and C5 (4.0 pF, VBIAS
to VSS) form its ladder, with C4 larger by the bottom plate of C4 and the loads on VBIAS. Each sees
at most 4.3 V at 8.5 V.

Results
-------

All figures are from the schematic, from benches/divider_ramp.sp. VHV is driven from a bench
source through 10 ohm, held at zero for 1 us, ramped at 4 V/us to 8.0 V (ending at 3 us), and held.
A second copy held at 8.0 V gives the DC ratio and the operating point. VFB is loaded with the
16/2 um input device, and VBIAS with a 0.2 pF MIM (the shifter's start-up capacitor) and a 5/0.5 um
cascode gate. The ramp errors are the largest value from VHV = 2 V to the end of the ramp, and the
after errors are taken 12 us after the ramp ends.

============================ ========== ========== ========== ============ ============
figure                       tt_3v3_27  ss_2v7_m40 ff_3v6_125 ss, 2.7 V,   ff, 2.7 V,
                                                              125 C        -40 C
============================ ========== ========== ========== ============ ============
ratio_dc                     0.149986   0.149986   0.149986   0.149986     0.149986
ratio_err_pct_ramp           0.023      0.036      0.032      0.033        0.034
ratio_err_pct_after          0.014      0.014      0.006      0.013        0.009
tap_err_pct_ramp             0.014      0.027      0.041      0.024        0.043
tap_err_pct_after            0.005      0.005      0.015      0.004        0.018
i_div_ua (both strings)      1.50       1.77       1.31       1.77         1.31
VBIAS / VHV during the ramp  0.4987 to  0.4987 to  0.4988 to  0.4987 to    0.4988 to
                             0.5006     0.4999     0.5014     0.4999       0.5015
op_node_max_v                7.80       7.80       7.80       7.80         7.80
CPU time (s)                 10.6       9.9        10.1       10.3         10.6
============================ ========== ========== ========== ============ ============

ratio_err_pct is \|VFB/VHV/0.15 - 1\| and tap_err_pct is \|VFB/VHV over ratio_dc - 1\|, both in
percent. The limits are 0.3 % on the ratio and 0.2 % on the tap error, during the ramp and 12 us
after it. op_node_max_v is the highest node voltage inside either string at the operating point,
which rules out the false high-voltage solution that res_xhigh_po can give. ngspice drops the
resistor's temperature coefficient, which moves every unit alike and leaves the ratio unchanged,
but the divider current at the temperature extremes is only as accurate as the corner's sheet
resistance.

Design notes
------------

The first ladder (10, 4.3 and 3 pF with every bottom plate on the low side and the resistors over
substrate) gave tap errors of 0.41 % at ss_2v7_m40 and 0.47 % at ff_3v6_125 after a trim at
tt_3v3_27. Moving the bottom plate of C3 to VHV and using unit cells cut the spread to 0.25 %. The
n-well under R23 to R40 removed the 0.185 % DC ratio error but widened the spread to 0.36 %,
because the poly-to-well capacitance couples VHV into the string. R49 then closed the spread.

Not run: mismatch (the resistor and MIM mismatch models are in the kit but no fixed-seed run was
made), the extracted layout, and a kick on VBIAS from the real shifter.
