comparator
==========

The comparator decides once in every half period whether the divider tap VFB stands above the
reference VREF. It is a StrongARM latch with a PMOS input pair, clocked by SAMPLE from the clock
driver, followed by a set-reset latch that holds the decision DEC until the next sample. DEC high
means VFB above VREF, so VHV is high enough and the next pump pulse is skipped. Two ratioed latches
derive the ready flag VHV_OK from the decisions. All devices are 5 V devices on VDDIO. The cell has
51 MOS and one MIM capacitor, and no poly resistor.

Decision
--------

VFB and VREF reach the latch through two native NMOS source followers (see Input followers and
kickback), whose outputs gate_fb and gate_ref drive the input pair. While SAMPLE is low, four NMOS
switches hold both internal node pairs (x_fb, x_ref and out_fb, out_ref) at ground and the tail
switch is off. SAMPLE high turns the tail on, and the 24 / 2 um input pair charges the x nodes. The
side whose gate is lower carries more current, so its output rises first, and the cross-coupled
pairs regenerate. The VFB side winning means VFB below VREF.
Each output drives one inverter (reset_b from out_fb, set_b from out_ref), and the inverters are
the only load on the outputs, so the load is the same on both sides whatever the state of the
latches behind them.

The inverters drive a NAND set-reset latch, so out_ref high sets DEC and out_fb high clears it. The
NAND that drives DEC has ARM as a third input, so DEC is held high while ARM is low, also at
power-up. The pump therefore skips until the first decision after ARM rises, and the latch never
starts in an unknown state.

SAMPLE rises about 9 ns after each raw clock edge and falls at the next raw edge, so the latch
evaluates for 13 to 17 ns and is reset for 8 to 12 ns. The set-reset latch holds the decision
through the reset, which is when the clock driver captures it.

The pair's body is on VDDIO, and its gates stand at 0.79 to 0.94 V, the follower outputs for
inputs at 1.2 V. The tail switch is a 2 / 0.5 um PMOS, which limits the pair's current. With a
stiff tail the pair runs at a larger overdrive at these gate voltages than it did with its gates at
1.2 V, and the threshold mismatch of the regeneration devices then reaches the input with about four
times the weight (Design failures).

Input followers and kickback
----------------------------

Each input drives only the gate of a native NMOS follower (nfet_05v0_nvt, 16 / 2 um) whose drain is
on VDDIO. A 0.5 / 20 um NMOS with its gate on VDDIO sinks each follower's current. The pair's
charge, about 100 fC drawn at each sample and returned at reset, comes from VDDIO through the
follower, and no charge passes the VFB and VREF pins beyond the small change of the follower's gate
charge as its source moves. The divider tap, whose source resistance is about 1 Mohm, therefore sees
no mean current from the sampling (Design failures).

============= ============ ============ =========== ===========================
corner        follower     follower     gm (uS)     gain gm / (gm + gmb)
              output (V)   current (uA)
============= ============ ============ =========== ===========================
ss_2v7_m40    0.79         3.3          99          0.85
tt_3v3_27     0.85         4.0          91          0.85
ff_3v6_125    0.94         3.6          65          0.85
============= ============ ============ =========== ===========================

The figures are for an input at 1.2 V (operating point, one follower and its sink). The follower's
gain below 1 raises every offset of the latch by about 1.17 at the pins.

Two further measures keep the kickback small:

- A dummy PMOS of 0.9 times the pair's area sits on each gate, with source and drain on a node that
  is high while SAMPLE is low and falls slowly when SAMPLE rises. The dummy holds its channel while
  the pair is off and gives it up as the pair turns on, so the static charge cancels.
- VREF carries a 10 pF MIM inside the cell, against the 5 kohm reference source.

The kick of each sample lands on gate_fb and gate_ref, which carry only the pair, the dummies and
about 5 fF of wire. The followers restore them in a few nanoseconds, within the reset. What reaches
the pins through the follower's gate capacitance is 0.3 to 0.6 mV (kickback figures below). The
10 mV steps of the timing comparator at the start of a slot leave at least 3.9 mV across the gates
at the sampling instant 9 ns later (overdrive_min_mv below), against 4.25 mV once settled.

Ready flag
----------

Both flags are ratioed latches, written high by PMOS stacks from a shared head switch that conducts
only while ARM is high, and cleared by NMOS switches while ARM is low. The writes hang on set_b and
reset_b, which fall only when the StrongARM has regenerated, so each sample makes exactly one
write event, on one side.

========= ============================================================ ==========
flag      set by                                                       cleared by
========= ============================================================ ==========
seen      reset_b low (a low decision) while ARM is high               ARM low
VHV_OK    set_b low (a high decision) while seen is set and ARM is     ARM low
          high; held until ARM falls
========= ============================================================ ==========

A low decision and a high decision never occur in the same sample, so seen is settled a full
sample before the high decision that can set VHV_OK. VHV_OK therefore rises a few gate delays after
the first high decision that follows a low one, and never while every decision is high (VREF at
0 V, for example). Because the flags follow events rather than the level of DEC, the result does
not depend on gate delays or on the simulator's step. ARM low clears both flags at once through
an inverter (arm_n), and the state is defined at power-up because ARM is low then.

Ports
-----

====== ========= ===================================================================
port   direction function
====== ========= ===================================================================
VFB    input     divider tap, 1.2 V at VHV of 8.0 V
VREF   input     1.2 V reference from a 5 kohm source, decoupled inside the cell
SAMPLE input     strobe from the clock driver, evaluates while high
ARM    input     PUMP_EN and-not the re-arm pulse; low clears the flags and holds DEC high
DEC    output    decision, high when VFB is above VREF; held between samples
VHV_OK output    set by the first high decision after a low one while ARM is high
VDDIO  supply    I/O rail, 2.7 to 3.6 V
VSS    supply    ground
====== ========= ===================================================================

Devices
-------

Sizes are W / L in um.

=========================== ================================= ===========================================
device                      size                              reason
=========================== ================================= ===========================================
input followers             16 / 2 native NMOS                the area sets their share of the offset
follower sinks              0.5 / 20 NMOS, gate on VDDIO      3.3 to 4.0 uA over the corners
input pair                  24 / 2 PMOS                       offset, the area sets the mismatch
tail switch                 2 / 0.5 PMOS                      limits the pair's overdrive with its
                                                              gates near 0.8 V
kickback dummies            21.6 / 2 PMOS                     0.9 of the pair, the share that cancelled
                                                              the static charge in the earlier cell
dummy driver                8 / 0.5 PMOS, 0.7 / 1 NMOS        slow fall to follow the pair turning on
regeneration                4 / 0.5 PMOS, 2 / 0.5 NMOS        small, for speed
reset switches              1 / 0.5 NMOS                      clear x and out nodes within the reset
output buffers              2 / 0.5 PMOS, 1 / 0.5 NMOS        equal, state-independent loads
set-reset latch             NAND3 and NAND2, 4 / 0.5          also drives DEC and the clock driver
ARM inverter                1 / 0.5
flag writes                 4 / 0.5 PMOS, clear 2 / 0.5 NMOS  win against the keepers in series of three
seen keeper                 1 / 2 PMOS, 0.5 / 2 NMOS          weak, so the writes win
VHV_OK keeper               1 / 1 PMOS, 0.5 / 1 NMOS          drives the output, still below the writes
reference MIM               five 32 x 32                      about 10 pF
=========================== ================================= ===========================================

The schematic carries estimated wire loads of 3 to 20 fF on the internal nodes, on DEC and on
VHV_OK, and 5 fF on gate_fb and gate_ref.

Results
-------

All figures are from the schematic netlist (build/xschem/comparator.spice) in the comparator
testbench (benches/comparator.sp), run with `signoff sim signoff/hoylift.toml comparator --corner C
--samples 0 -j 1` at commit 08dbe64, one corner at a time, on one thread, and with `--at tmax=0.2n`
and `--at tmax=2n` for the other largest steps. The testbench uses abstol=1e-10 and trtol=2 and a
largest step of 0.5 ns unless stated.

The testbench holds two comparators on one SAMPLE source (50 ohm, 1 ns edges, high from 9 ns to
25 ns of every 25 ns slot) and one ARM source (50 ohm). VDDIO ramps from 0 V over 100 ns with ARM
low, and ARM rises at 200 ns. Each DEC carries 20 fF and a 2 / 0.5 and 1 / 0.5 inverter.

- The main comparator has VREF through 5 kohm and VFB through 2 kohm with 10 pF. VFB is held 20 mV
  below VREF, ramped to 20 mV above over 1 us (about 1 mV a sample), held, and ramped back down.
  ARM then falls for 300 ns while VREF goes to 0 V, and rises again for 300 ns of high decisions
  only.
- The timing comparator has VREF through 5 kohm, and VFB through 50 ohm stepping between 5 mV below
  and 5 mV above VREF at every slot start, so that DEC changes in every sample.

The figures are:

- t_decision, the largest time from SAMPLE rising (half of VDDIO) to DEC at 90 % or 10 % of VDDIO
  over 40 samples of the timing comparator, and overdrive_min, the smallest input difference at
  its gates at the sampling instants. Every decision there was right and DEC held its value
  until 3 ns after the next raw edge (decisions_wrong_5mv and dec_hold_bad both 0 at every run).
- The trip points of the slow ramps, from the input difference at the pins at the sampling
  instants of the last low and first high decision. offset is their mean and ramp_wrong_max the
  largest input wrongly decided on either ramp.
- Kickback, the peak-to-peak swing of VFB and VREF over 150 ns windows in which both are held,
  with low and with high decisions (the larger is given).
- The ready flag: the delay from the sampling instant of the first high decision to VHV_OK at half
  of VDDIO, and from ARM falling to VHV_OK cleared. vhv_ok_ok is 1 when VHV_OK stays low until that
  decision, stays high until ARM falls, and stays low, with seen low and DEC high, through the
  300 ns of high decisions with VREF at 0 V.
- The states at power-up, at 190 ns with ARM still low.

======================== ========== ========= ======= ========= ======== ========= ========== =====
comparator testbench     t_decision overdrive trip up trip down kickback kickback  VHV_OK     idd
                         (ns)       min (mV)  (mV)    (mV)      VFB (mV) VREF (mV) delay (ns) (uA)
======================== ========== ========= ======= ========= ======== ========= ========== =====
ss_2v7_m40               3.80       4.16      0.05    -0.05     0.30     0.32      4.03       39
tt_3v3_27                2.79       4.14      0.06    -0.05     0.45     0.44      2.71       61
ff_3v6_125               2.80       3.94      0.06    -0.06     0.62     0.52      2.58       75
ss_2v7_m40, 0.2 ns step  3.80       4.16      0.05    -0.05     0.30     0.32      4.03       39
ss_2v7_m40, 2 ns step    3.80       4.17      0.05    -0.05     0.30     0.32      4.04       39
limit                    8                                      2        2
======================== ========== ========= ======= ========= ======== ========= ========== =====

At every run ramp_wrong_max was 0, vhv_ok_ok was 1, VHV_OK cleared within 0.7 ns of ARM falling,
and at power-up seen and VHV_OK were low and DEC high. The decisions, the trip points and the
ready flag are the same with a largest step of 0.2 ns, 0.5 ns and 2 ns at ss_2v7_m40. The trip
points lie 0.05 to 0.06 mV either side of zero, the lag of the followers on the 1 mV a sample ramp.

The comparator's current (idd) includes SAMPLE's inverter, the dummies, the flags and the two
followers at 40 MS/s. It is 23 uA more than the cell with NMOS input switches at tt_3v3_27, of
which the followers take 8 uA and the pair, with its gates lower, the rest.

Simulation cost of the same runs (`rusage all`, one thread, 3.5 us, 107 MOS in the two comparators
and their loads). CPU time was taken on a shared machine, so the time point counts are the firmer
figures.

=============================== ======= ========= ========= ==========
run                             CPU (s) accepted  total     iterations
                                        points    points
=============================== ======= ========= ========= ==========
ss_2v7_m40                      15.6    17320     21240     76818
tt_3v3_27                       16.0    17968     21931     77114
ff_3v6_125                      14.5    17252     20992     73879
ss_2v7_m40, 0.2 ns step         21.4    24985     28309     91742
ss_2v7_m40, 2 ns step           14.3    13652     17439     65609
=============================== ======= ========= ========= ==========

Mean input current
------------------

The comparator_charge testbench (benches/comparator_charge.sp) feeds one input of each of two
comparators from 1.2 V through 100 kohm with 12.77 pF, the divider's C1, and alternates the other
input 5 mV above and below 1.2 V at each slot, so that the decisions alternate. The mean current
that the comparator draws from the fed input shows as the dc drop across the 100 kohm, averaged
over 6 to 10 us. It runs once with the whole-IP tolerances (reltol=2e-3, bypass=1, chgtol=3e-14,
gmin=1e-10, largest step 2 ns) and once with tight ones (reltol=1e-4, bypass=0, chgtol=1e-15,
abstol=1e-12, gmin=1e-12, largest step 0.5 ns). Run with `signoff sim signoff/hoylift.toml
comparator_charge --corner C --samples 0 -j 1` at commit 08dbe64, and with the comparator of
commit d92c250 (NMOS input switches into 1 pF) in the same deck.

============= ======================= ======================= ======================= =======================
corner        d92c250, whole-IP       d92c250, tight          this cell, whole-IP     this cell, tight
              VFB / VREF (nA)         VFB / VREF (nA)         VFB / VREF (nA)         VFB / VREF (nA)
============= ======================= ======================= ======================= =======================
ss_2v7_m40    5.07 / 5.34             0.05 / 0.07             -0.43 / -0.40           0.00 / 0.00
tt_3v3_27     20.80 / 20.24           0.07 / 0.00             -0.41 / -0.49           0.00 / -0.01
ff_3v6_125    55.94 / 54.42           0.23 / 0.06             -0.61 / -0.59           0.00 / -0.01
============= ======================= ======================= ======================= =======================

A positive current is drawn from the input. The run with tight tolerances takes about 120 s of CPU
and the one with the whole-IP tolerances about 22 s, at every corner.

Mismatch
--------

Thirty fixed-seed mismatch samples at ss_2v7_m40 (`signoff sim signoff/hoylift.toml comparator
--corner ss_2v7_m40 --samples 30 -j 2`, at the schematic of commit 105d4c4) gave offsets, each the
mean of the two trip points of the main comparator's slow ramps, from -4.50 to 10.00 mV, with a
mean of 1.15 mV and a standard deviation of 3.88 mV, under the 5 mV of the offset budget. The same
command with the cell of commit d92c250 gave -4.31 to 7.90 mV, a mean of 1.08 mV and a standard
deviation of 3.02 mV. The increase comes from the followers (0.87 mV each, from a scratch run of
40 follower instances), from the followers' gain of 0.85, and from the latch's mismatch at the
lower gate voltage. t_decision was at most 4.07 ns, vhv_ok_ok was 1 and the kickback at most
0.31 mV in every sample. Each of the two comparators draws its own mismatch, so the timing
comparator's figures belong to a different offset. In samples 3, 7, 9, 13, 18 and 20 its offset
exceeded the 5 mV steps, so that half of its 40 decisions went the wrong way (15 of 30 samples
with d92c250).

Design failures
---------------

Mean input current under the whole-IP tolerances
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The previous cell fed each gate through an always-on NMOS into 1 pF, so that the pair's charge of
about 100 fC a sample passed through VFB and VREF. In the whole-IP runs the comparator drew 15 to
30 nA from VFB on average, which the tap's 1 Mohm turned into a drop of about 25 mV as the divider
settled, and VHV climbed by 1.3 % over a long program pulse (doc/divider.rst). The current is not
in the models: the kit's 5 V devices carry no gate current (igcmod and igbmod are 0), and with
tight tolerances the mean current is below 0.25 nA at every corner (Mean input current). It is the
simulator's charge error under the whole-IP tolerances. bypass=1 reuses the charges of devices
whose terminals have moved less than the tolerance, and reltol=2e-3 leaves the same error in the
Newton solution, each about 0.5 % of the charge moved at each sample. In a scratch run of the
previous cell at tt_3v3_27 with alternating decisions, bypass=0 alone cut the mean VFB current
from 19 to 3.3 nA, and reltol=1e-4 with bypass=0 to 0.03 nA, while gmin of 1e-12 left it at 18 nA.
The error scales with
the charge that the devices on a pin move, so the pins now carry only the followers' gates, whose
terminals hardly move.

Offset with the gates near 0.8 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cell with followers kept the 16 / 2 um pair and the 10 / 0.5 um tail switch. Its 30
mismatch samples at ss_2v7_m40 (scratch runs of the comparator testbench) had a standard deviation
of 5.83 mV against 3.02 mV before. With the gates at 0.8 V instead of 1.2 V the pair turns on at a
larger overdrive, so it integrates less of its differential on the x nodes before the regeneration
PMOS turn on, and their threshold mismatch carries about four times the weight at the input
(0.2 to 0.3 mV per mV, against 0.05 before, in scratch sensitivity runs). A 1 pF MIM on the gate
nodes did not change the offsets of the same draws, so the kickback is not the cause. A weaker tail
switch (1 / 0.5 um) gave 4.51 mV, and a 24 / 2 um pair with a 2 / 0.5 um tail 4.32 mV on the same
seeds. The last was taken, and signoff's own 30 samples give 3.88 mV (Mismatch). Larger
regeneration devices (8 / 1 and 4 / 1 um) gave a further 0.3 mV for 1.4 ns of decision time at
ss_2v7_m40 and were not taken.

Poly resistors at the inputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An earlier cell fed each gate through a 1 um res_xhigh_po unit into 1 pF. The kit's res_xhigh_po
model is slow to simulate and can settle into false operating points (a short unit in the clock
driver showed 590 kV in the whole-IP stress testbench). The resistors were replaced by always-on
NMOS of 2 / 0.5 um, which the followers have since replaced in turn.

Ready flag race
~~~~~~~~~~~~~~~

In the previous cell VHV_OK was set by the level of DEC while seen was set, and seen was set by
the level of the latch's complement, with a long-channel inverter delaying seen so that a falling
DEC would be low before seen arrived. With a 5 ns largest step the whole-IP run at tt_3v3_27 ended
with READY low, and with 0.5 ns it ended high. The flags are now set by the regenerated decision
events on opposite sides (reset_b, then a later set_b), which never overlap in time, so there is no
race to tune.

Undefined states at power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The set-reset latch holding DEC and the two flags had no defined state until the first decisions.
ARM now holds DEC high and clears seen and VHV_OK, both at power-up and whenever it is low.

Flag writes on the latch outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first form of the new flags wrote them through NMOS stacks gated straight by out_fb and
out_ref. While seen was clear, the out_fb write device had its drain at VDDIO and its source at
ground, so it formed a channel and loaded out_fb, while the out_ref device sat on a floating node
and loaded out_ref less. out_ref then won every sample of the timing comparator at tt_3v3_27,
including those 4.8 mV on the low side, and the slow ramp's trip point moved to -1.0 mV. The writes
now hang on the buffers' outputs (set_b, reset_b) through PMOS stacks, so only the two equal
inverters load the outputs, and the trip point is within 0.1 mV at every corner.

Coarse time step near the threshold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the default truncation control (trtol 7), decisions within about 9 mV of the threshold in the
previous cell followed a repeating pattern at 2.7 V and -40 C with tt or ff devices. Under the
trapezoidal rule the growth factor of a regenerating mode, (1 + h/2tau)/(1 - h/2tau), turns
negative once the step h exceeds twice the regeneration time constant tau, so the differential
changes sign at each step and the result follows the time grid. trtol=2 with chgtol at its default
removed the effect (largest wrong decision 0.5 mV on a slow ramp at ff, 2.7 V, -40 C, with a 1 ns
largest step), while a loose chgtol (1e-13) brought it back. Every deck that simulates this
comparator must set trtol=2 and keep chgtol at its default, as the whole-IP decks do.

Not run
-------

No layout exists. The corners tt, 2.7 V, -40 C and ff, 2.7 V, -40 C, where the latch regenerates
fastest, were not run with this cell, and mismatch was run at ss_2v7_m40 only. Noise was not
estimated; the followers add their own. The clock_comparator and clock_margin testbenches were run
with this cell at the three corners (commit 7b307ee): every flag was met and margin_fails was 0,
and overdrive_min_mv there is 7.6 to 9.1 mV, since that stimulus is timed against the input lag of
the previous cell. The whole-IP figures with this cell are in doc/divider.rst.
