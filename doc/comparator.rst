comparator
==========

The comparator decides once in every half period whether the divider tap VFB stands above the
reference VREF. It is a StrongARM latch with a PMOS input pair, clocked by SAMPLE from the clock
driver, followed by a set-reset latch that holds the decision DEC until the next sample. DEC high
means VFB above VREF, so VHV is high enough and the next pump pulse is skipped. Two small latches
derive the ready flag VHV_OK from the decisions. All devices are 5 V devices on VDDIO. The cell has
44 MOS, two res_xhigh_po resistors and three MIM capacitors.

Decision
--------

While SAMPLE is low, four NMOS switches hold both internal node pairs (x_fb, x_ref and out_fb,
out_ref) at ground and the tail switch is off. SAMPLE high turns the tail on, and the 16 / 2 um
input pair charges the x nodes. The side whose gate is lower carries more current, so its output
rises first, and the cross-coupled pairs regenerate. The VFB side winning means VFB below VREF.
Each output drives one inverter, and the inverters drive a NAND set-reset latch, so out_ref high
sets DEC and out_fb high clears it. The inverters keep the latch's state from loading one output
more than the other. DEC is taken straight from the latch.

SAMPLE rises about 9 ns after each raw clock edge and falls at the next raw edge, so the latch
evaluates for 13 to 17 ns and is reset for 8 to 12 ns. The decision is held by the set-reset latch
through the reset, which is when the clock driver captures it.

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

Both flags are latches of two inverters, written by NMOS stacks against a weak (L 2 um) keeper
and cleared by PMOS switches while ARM is low:

========= ======================================================== ==============================
flag      set by                                                   cleared by
========= ======================================================== ==============================
seen      DEC low (the latch's complement high) while ARM is high  ARM low
VHV_OK    DEC high while seen is set and ARM is high               ARM low
========= ======================================================== ==============================

The flags follow the latch's levels rather than a clock. DEC changes once per decision and is held
between samples, so each decision is seen once. VHV_OK therefore rises a few gate delays after the
first high decision that follows a low one, and never while every decision is high (VREF at 0 V,
for example). seen rises through a long-channel inverter, so that a falling DEC is already low when
seen arrives at the VHV_OK stack. ARM low clears both flags at once, and the state is defined at
power-up because ARM is low then.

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
output buffers              2 / 0.5 PMOS, 1 / 0.5 NMOS        equal, state-independent loads
set-reset latch             NAND2, 4 / 4                      also drives DEC and the flags
flag keepers                1 / 2, seen 1 and 0.5 / 2         weak, so the writes win; slow seen rise
flag writes                 2 / 0.5 NMOS, clear 4 / 0.5 PMOS
VHV_OK driver               4 / 2
reference MIM               five 32 x 32                      about 10 pF
=========================== ================================= ===========================================

The schematic carries estimated wire loads of 3 to 20 fF on the internal nodes and on DEC.

Results
-------

All figures are from the schematic, in the clock_comparator testbench described with the clock
driver, which drives SAMPLE from the clock driver and feeds DEC back into it. VREF comes through
5 kohm, VFB through 2 kohm with 10 pF. t_decision runs from SAMPLE rising to DEC settled (90 % or
10 % of VDDIO) and is the largest over the changes of DEC, where the input lies within one ramp
step (about 8 mV) of the threshold. decision_slack is the time from DEC settled to the next raw
edge at the select latches, and t_resolve the largest time from SAMPLE rising to either latch
output crossing half of VDDIO, over every sample. Kickback is the peak-to-peak swing of VFB and VREF
over 150 ns and 100 ns windows in which the testbench holds both, and kickback_at_sample the largest
departure of either input from its source at the sampling instants in those windows.

=========================== ========== ======== ========= ========= ========= =========== ========= ==========
clock_comparator testbench  t_decision decision t_resolve kickback  kickback  kickback at vhv_ok_ok idd
                            (ns)       slack    max (ns)  VFB (mV)  VREF (mV) sample (mV)           (uA)
                                       (ns)
=========================== ========== ======== ========= ========= ========= =========== ========= ==========
ss_2v7_m40                  4.7        12.3     3.1       1.28      1.42      0.59        1         20
tt_3v3_27                   1.8        13.1     0.9       0.78      0.76      0.10        1         35
ff_3v6_125                  1.7        12.3     0.7       1.35      1.25      0.35        1         45
ff, 2.7 V, -40 C            3.3        9.9      2.2       0.81      0.77      0.35        1         21
ss, 2.7 V, 125 C            4.0        12.6     2.1       1.16      1.35      0.46        1         25
tt, 2.7 V, -40 C            3.7        10.8     2.6       1.04      1.06      0.45        1         20
limit                       8          > 0                2         2                     1
=========================== ========== ======== ========= ========= ========= =========== ========= ==========

At ss_2v7_m40, SAMPLE rises 8.6 ns after the raw edge and DEC settles 4.7 ns later, 12.3 ns before
the next raw edge, so SAMPLE delay, decision and the gates ahead of the select latches take about
13 ns of the 22 ns allowed. The smallest slack, 9.9 ns, is at ff, 2.7 V, -40 C, where the poly and
MIM delay of SAMPLE is longest (11.8 ns).

vhv_ok_ok is 1 when VHV_OK stays low until the first high decision of the upward ramp (the first
450 ns of decisions are all high), rises within 25 ns of that decision, falls within 10 ns of ARM
falling, stays low after ARM returns while the decisions are high, and is set again by the
low-then-high decisions at the end of the run.

The comparator's current (idd) includes SAMPLE's inverters, the dummies and the flags at 40 MS/s.
It is above the 20 uA planned for the comparator at tt_3v3_27, mostly because the dummy gates are
switched in every sample.

Decisions near the threshold
----------------------------

A separate short deck (the comparator alone, SAMPLE from a bench source through 50 ohm, high for
15 ns of every 25 ns, VFB ramped from 1.18 to 1.22 V and back over 1.2 us each, about 0.8 mV a
sample, VFB through 2 kohm with 10 pF, VREF through 5 kohm) gives the largest input difference,
at the source, that was decided the wrong way. It runs with trtol=2, as the testbench does.

=========================== ===========================
slow ramp, trtol 2          largest wrong decision (mV)
=========================== ===========================
ss_2v7_m40                  1.3
tt_3v3_27                   0.3
ff_3v6_125                  0.3
ff, 2.7 V, -40 C            2.0
ss, 2.7 V, 125 C            1.2
tt, 2.7 V, -40 C            0.5
=========================== ===========================

The input at the gates lags the source by about 0.7 mV on this ramp, so 0.3 mV is a clean result.
The nominal offset is therefore under 1 mV at every run. The 2.0 mV at ff, 2.7 V, -40 C is left
over from the time step (below), since trtol=1 gives 0.4 mV there.

The same deck, taking the offset as the mean of the upward and downward thresholds at the sampling
instants, gave -0.8 to 7.5 mV over ten fixed-seed mismatch samples at tt_3v3_27, with a mean of
3.2 mV and a standard deviation of 2.8 mV, and a hysteresis of 0.1 to 0.9 mV (45 s of CPU for the
ten).

Wrong decisions and their cause
-------------------------------

With the default truncation control (trtol 7) and the testbench's 0.5 ns maximum step, decisions
within about 9 mV of the threshold followed a repeating pattern at 2.7 V and -40 C with tt or ff
devices (up to 9.5 mV wrong at ff, 2.7 V, -40 C on the slow ramp). The cause is numerical, not in
the circuit:

- The gate nodes at the sampling instants were clean, and the waveforms of right and wrong samples
  matched until the latch regenerated, where the simulator took steps of about 0.4 ns.
- The same schematic with a 0.05 ns maximum step decided every sample within 0.3 mV, at tt and ff,
  2.7 V, -40 C. With trtol=1 the largest wrong decision was 1.2 mV.
- Under the trapezoidal rule the growth factor of a regenerating mode, (1 + h/2tau)/(1 - h/2tau),
  turns negative once the step h exceeds twice the regeneration time constant tau, so the
  differential changes sign at each step and the result depends on where the steps fall. That
  placement repeats with the sampling phase, which gives the repeating pattern. The cold corners
  with tt or ff devices regenerate fastest.

The fix is tighter truncation control, not a circuit change. method=gear still left 8 mV wrong at
tt, 2.7 V, -40 C and took 50 % more timepoints. trtol=3 left 3.7 mV, while trtol=2 leaves the
figures above at about two thirds more timepoints than the default (see the clock driver's note). The
clock_comparator testbench therefore runs with trtol=2, and every deck that simulates this
comparator needs the same setting.

A loose charge tolerance undoes the fix, because the latch's small node charges then never limit
the step. The slow ramp at ff, 2.7 V, -40 C with a 1 ns maximum step, as in the whole-IP deck, gave:

=============================================== ============== ===========================
options                                         timepoints     largest wrong decision (mV)
=============================================== ============== ===========================
abstol=1e-10 chgtol=1e-13                       4026           20.0
abstol=1e-10 chgtol=1e-13 trtol=2 (0.5 ns step) 6997           15.5
abstol=1e-10 chgtol=1e-15                       7811           2.8
abstol=1e-10 trtol=2                            8689           0.5
trtol=2                                         8684           0.5
=============================================== ============== ===========================

With abstol=1e-10 and trtol=2 at tt, 2.7 V, -40 C the largest wrong decision was 1.2 mV. A deck
that simulates this comparator must keep chgtol at its default and set trtol=2.

Two circuit changes were tried before the cause was found, and neither helped on the coarse step:
output buffers with a higher threshold (NMOS 0.5 / 1), against memory through the set-reset
latch, and a double-tail latch whose outputs are held high by the x nodes. The first double-tail
sizing decided before the x nodes rose, because its hold devices (2 um) were weaker than the latch
NMOS, and inverted most decisions. Both were dropped.

Not run
-------

No layout exists. The mismatch run covers ten samples at tt_3v3_27 only, not ss_2v7_m40. Noise was
not estimated. Kickback was measured with VFB fed through 2 kohm and 10 pF, not from the divider
itself. The input time constant was not checked against the divider's
own lag in the whole IP, and the whole-IP testbench was not run with this cell.
