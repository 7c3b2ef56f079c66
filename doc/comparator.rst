comparator
==========

The comparator decides once in every half period whether the divider tap VFB stands above the
reference VREF. It is a StrongARM latch with a PMOS input pair, clocked by SAMPLE from the clock
driver, followed by a set-reset latch that holds the decision DEC until the next sample. DEC high
means VFB above VREF, so VHV is high enough and the next pump pulse is skipped. A small sequential
block derives the ready flag VHV_OK from the decisions. All devices are 5 V devices on VDDIO.

Decision
--------

While SAMPLE is low, four NMOS switches hold both internal node pairs (x_fb, x_ref and out_fb,
out_ref) at ground and the tail switch is off. SAMPLE high turns the tail on, and the 16 / 2 um
input pair charges the x nodes. The side whose gate is lower carries more current, so its output
rises first, and the cross-coupled pairs regenerate. The VFB side winning means VFB below VREF.
Each output drives one inverter, and the inverters drive a NAND set-reset latch, so out_ref high
sets DEC and out_fb high clears it. The inverters keep the latch's state from loading one output
more than the other.

The pair's body is on VDDIO. At ss_2v7_m40 the input common mode of 1.2 V leaves the tail node at
about 2.6 V, enough to keep the pair in saturation.

Kickback
--------

The pair turns on from off to deep triode in every sample, so about 100 fC of channel charge is drawn
through each gate and returned at reset. Two measures keep it off VFB and VREF:

- A dummy PMOS of 0.9 times the pair's area sits on each gate, with source and drain on a node that
  is high while SAMPLE is low and falls slowly when SAMPLE rises. The dummy holds its channel while
  the pair is off and gives it up as the pair turns on, so the static charge cancels.
- Each gate is fed through a res_xhigh_po of about 2.9 kohm and carries its own 1 pF MIM, so the
  remaining fast transients land on that local node. The time constant of about 3 ns delays the
  comparator's view of VFB, so a step on VFB that lands 6 ns before the sample is seen to about
  86 %.

VREF carries a 10 pF MIM inside the cell, against the 5 kohm reference source.

Ready flag
----------

Two flip-flops, both cleared while ARM is low, are clocked three inverter delays after SAMPLE falls,
so that a decision that resolves late is still caught. seen_low is set by a low decision and holds.
ok is set by a high decision while seen_low is already set, holds, and drives VHV_OK. While every
decision is high (VREF at 0 V, for example), VHV_OK never rises. ARM low clears both at once.

Ports
-----

====== ========= =====================================================================
port   direction function
====== ========= =====================================================================
VFB    input     divider tap, 1.2 V at VHV of 8.0 V
VREF   input     1.2 V reference from a 5 kohm source, decoupled inside the cell
SAMPLE input     strobe from the clock driver, evaluates while high
ARM    input     PUMP_EN and-not the re-arm pulse; low clears VHV_OK and its memory
DEC    output    decision, high when VFB is above VREF; held between samples
VHV_OK output    set by the first high decision after a low one while ARM is high
VDDIO  supply    I/O rail, 2.7 to 3.6 V
VSS    supply    ground
====== ========= =====================================================================

Devices
-------

Sizes are W / L in um.

=========================== ================================= ===========================================
device                      size                              reason
=========================== ================================= ===========================================
input pair                  16 / 2 PMOS                       offset; area sets the mismatch
tail switch                 10 / 0.5 PMOS                     keeps the tail near VDDIO at ss_2v7_m40
kickback dummies            14.4 / 2 PMOS                     0.9 of the pair, the share that cancels
                                                              the static charge at tt_3v3_27
dummy driver                8 / 0.5 PMOS, 0.7 / 1 NMOS        slow fall to follow the pair turning on
input isolation             res_xhigh_po_0p69, L 1;           about 2.9 kohm and 1 pF, 3 ns
                            MIM 22 x 22
regeneration                4 / 0.5 PMOS, 2 / 0.5 NMOS        small, for speed
reset switches              1 / 0.5 NMOS                      clear x and out nodes within the reset
output buffers              2 / 1                             equal, state-independent loads
set-reset latch             NAND2, 2 / 2
reference MIM               five 32 x 32                      about 10 pF
flag clock delay            two inverters 1 / 0.5 at L 1
=========================== ================================= ===========================================

The schematic carries estimated wire loads of 3 to 20 fF on the internal nodes and on DEC.

Results
-------

All figures are from the schematic, in the clock_comparator testbench described with the clock
driver, which drives SAMPLE from the clock driver and feeds DEC back into it. VREF comes through
5 kohm, VFB through 2 kohm with 10 pF. t_decision runs from SAMPLE rising to DEC settled (90 % or
10 % of VDDIO) and is the largest over the changes of DEC, where the input lies within one ramp
step (about 8 mV) of the threshold. decision_slack is the time from DEC settled to the next raw
edge at the retiming flip-flops, and t_resolve the largest time from SAMPLE rising to either latch
output crossing half of VDDIO, over every sample. Kickback is the peak-to-peak swing of VFB and VREF
over 150 ns and 100 ns windows in which the bench holds both, and kickback_at_sample the largest
departure of either input from its source at the sampling instants in those windows.

=========================== ========== ======== ========= ========= ========= =========== ========= ========== ======
clock_comparator bench      t_decision decision t_resolve kickback  kickback  kickback at vhv_ok_ok idd        CPU
                            (ns)       slack    max (ns)  VFB (mV)  VREF (mV) sample (mV)           (uA)       (s)
                                       (ns)
=========================== ========== ======== ========= ========= ========= =========== ========= ========== ======
ss_2v7_m40                  5.6        8.7      3.3       1.25      1.37      0.23        1         26         62
tt_3v3_27                   2.0        13.8     0.9       0.71      0.74      0.18        1         46         52
ff_3v6_125                  2.0        13.4     0.8       1.47      1.37      0.41        1         60         59
ff, 2.7 V, -40 C            4.2        12.5     2.3       0.81      0.74      0.13        1         29         42
ss, 2.7 V, 125 C            4.1        4.1      2.1       1.10      1.32      0.17        1         32         42
tt, 2.7 V, -40 C            4.7        10.9     2.7       0.99      1.02      0.17        0         27         47
limit                       8          > 0                2         2                     1
=========================== ========== ======== ========= ========= ========= =========== ========= ========== ======

At ss_2v7_m40, SAMPLE rises 11.3 ns after the raw edge, so SAMPLE delay, decision and the 1 ns
of gates ahead of the retiming flip-flops add up to about 18 ns of the 22 ns allowed. At ss,
2.7 V, 125 C the sum is about 22 ns, and the slack at the flip-flops is 4.1 ns.

vhv_ok_ok is 1 when VHV_OK stays low until the first high decision of the upward ramp (the first
450 ns of decisions are all high), rises within 25 ns of that decision, falls within 10 ns of ARM
falling, stays low after ARM returns while the decisions are high, and is set again by the
low-then-high decisions at the end of the run.

The comparator's current (idd) includes SAMPLE's inverters, the dummies and the flag logic at
40 MS/s. It is above the 20 uA planned for the comparator at tt_3v3_27, mostly because the dummy
gates are switched in every sample.

Offset
------

The offset was taken with a separate short deck (the comparator alone, SAMPLE from a 40 MHz bench
source, VFB ramped from 1.18 to 1.22 V and back over 1.2 us each, about 0.8 mV a sample), as the
mean of the upward and downward thresholds at the sampling instants. Nominal at tt_3v3_27 it is
0.02 mV with 0.9 mV between the two directions. Ten fixed-seed mismatch samples at tt_3v3_27 gave
-0.8 to 7.5 mV, mean 3.4 mV, standard deviation 2.8 mV (127 s of CPU for the ten).

Design notes
------------

Without the dummies and the input isolation, each sample kicked VFB by 8 mV and VREF by 11 mV peak
to peak at tt_3v3_27. Full-size dummies driven as fast as the tail gave up their charge before the
pair formed its own, and left 4 to 5 mV of fast transient. The isolation brought the transient
under 1.5 mV at every run in the table.

With a NOR set-reset latch on the outputs, the NMOS of the NOR whose output is already low turned on
with no drain voltage, loading the output that confirms the held state more than the one that
flips it. At ff, 2.7 V, -40 C the comparator decided low at VFB 9 mV above VREF after a run of high
decisions. The inverter buffers and the NAND latch removed that case from the testbench.

At first the flag flip-flops were clocked by SAMPLE falling. At ss_2v7_m40 a decision that resolved
at the end of SAMPLE reached VHV_OK one sample late. The flag clock is now delayed by two
long-channel inverters.

Known miss
----------

At 2.7 V and -40 C with tt or ff devices, some decisions near the threshold do not follow the
input. In the clock_comparator testbench at tt, 2.7 V, -40 C one sample with VFB 6.9 mV below VREF
was decided high, right after a low decision, and set VHV_OK early, so vhv_ok_ok is 0 there. The
slow offset ramp shows the same thing: at ff, 2.7 V, -40 C decisions within about 9 mV of the
threshold follow a pattern that repeats every few samples, while tt_3v3_27, ss_2v7_m40 and
ff_3v6_125 give no wrong decision beyond 3 mV. Removing the dummies leaves one wrong decision at
ff, 2.7 V, -40 C on the slow ramp, but the testbench at tt, 2.7 V, -40 C still shows extra
decision changes and kickback rises to 7.5 mV at ff_3v6_125. The cause has not been found. A likely suspect is the large
common-mode swing of the local gate nodes during evaluation, converted to a differential error by
the unequal source impedances of VFB and VREF. In the loop the miss acts as an uncertainty of up to
about 60 mV at VHV at these crossings, and at worst an early VHV_OK.

Not run
-------

No layout exists. The mismatch run covers ten samples at tt_3v3_27 only, not ss_2v7_m40. Noise was
not estimated. The input time constant was not checked against the divider's own lag in the whole
IP.
