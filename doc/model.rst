model
=====

The real-number model describes Hoylift as a train of pump events on two nodes, VHV and VOUT. It is
SystemVerilog for Icarus (iverilog -g2012) in model/, one module for each modelled block, around
the sequencer RTL (rtl/hoylift_sequencer.sv), which it instantiates unchanged. Every parameter of
the model is measured by the model bench (benches/model.py) from transistor runs of the blocks at
the corner in question, and the same bench judges the model against the transistor start-up of the
whole IP.

Modules
-------

=================== ============================ ==================================================
module              file                         contents
=================== ============================ ==================================================
hoylift_model       model/hoylift_model.sv       top level, parameter file, sequencer
hoylift_clock       model/hoylift_clock.sv       slots, clock skipping, phase pulses, SAMPLE
hoylift_pump        model/hoylift_pump.sv        one branch, charge per event (two instances)
hoylift_comparator  model/hoylift_comparator.sv  divider ratio, decision, seen and VHV_OK flags
hoylift_switch      model/hoylift_switch.sv      high-side and low-side conductances
hoylift_load        model/hoylift_load.sv        VHV and VOUT nodes with their loads
=================== ============================ ==================================================

Ports of hoylift_model:

====== ========= ======= ==================================================================
port   direction type    function
====== ========= ======= ==================================================================
clk    input     logic   CLK, as the sequencer sees it
rst_n  input     logic   RST_N
en     input     logic   EN
prog   input     logic   PROG
vref   input     real    VREF in volts, 1.2 nominal; 0.0 stands for an absent reference
ready  output    logic   READY
fault  output    logic   FAULT
vhv    output    real    VHV in volts
vout   output    real    VOUT in volts
====== ========= ======= ==================================================================

Two signals inside are meant for testbenches. comparator.decision is the raw decision of the latest
slot, and may be forced to plant isolated high decisions (the flags then follow the forced value).
vhv_ok at the top is the model's VHV_OK flag.

Equations
---------

**Slots.** Every edge of CLK opens a slot of 25 ns. At the start of the slot, PUMP_EN and the
decision are captured. The slot fires when PUMP_EN is high and the decision is low, and it fires the
phase after the last one fired, so PH1 and PH2 pulses always alternate and a skipped slot never
leads to two pulses of one phase. PUMP_EN low resets the sequence to PH1 and ends a pulse at once.
The pulse rises phase_delay_ns after the edge and falls at the next edge, and SAMPLE rises
sample_delay_ns after the edge.

**Pump.** At the rising edge of its phase, a branch adds its charge per event to VHV:

    VHV := VHV + Q_X(VHV) / (20 pF + C_extra)

Branch A moves charge on PH1 and branch B on PH2. Q_X is the branch's measured curve, linear
between the points of a 0.5 V grid and held at its end values outside it, taken at VHV as it
stands before the event.

**Divider and comparator.** At each rising SAMPLE edge the decision is

    high = ratio * VHV - VREF >= offset

and it appears decision_delay_ns later. While ARM is low the decision is held high and both flags
are clear. With ARM high, a low decision sets seen, and a high decision while seen is set sets
VHV_OK, which stays set until ARM falls. With VREF at 0.0 V every decision is high, so VHV_OK never
rises and the sequencer times out.

**Nodes.** Between events the two nodes follow

    (20 pF + C_extra) dVHV/dt = -I_sink(VHV) - VHV / R_load - G_on (VHV - VOUT)
    5 pF dVOUT/dt = G_on (VHV - VOUT) - G_gnd VOUT
    I_sink = 10 uA * min(1, max(0, VHV / 0.5 V))

G_on is 1 / switch_on_ohm from switch_delay_ns after SW_ON rises until SW_ON falls, and G_gnd is
1 / ground_ohm while SW_GND is high. The nodes are advanced in steps of 1 ns by backward Euler.
The switch terms are solved implicitly, because R_on times the series capacitance (about 1.6 ns)
is close to the step, so closing the switch conserves charge whatever the step.

Parameter file
--------------

The model reads its parameters at time 0 from the file named by +model_params=PATH. Each line holds
one name and its values, separated by blanks, and # starts a comment. The model stops with $fatal
on a missing file, an unknown or repeated name, a missing name, a value that is not a plain decimal
number, a curve whose VHV does not rise or whose charge is negative, and on a scalar outside its
range (each delay must end within its slot). tests/cases/model_params_tt.txt is the file of a
model bench run at tt_3v3_27, for testbenches that do not run the bench.

===================== ====== ========================================================================
name                  unit   block run that gives it
===================== ====== ========================================================================
pump_a_vhv            V      pump run: grid of the curve, 0 V upwards in 0.5 V steps
pump_a_charge_pc      pC     pump run: branch A's charge per event at each grid level
pump_b_vhv            V      pump run: grid of branch B's curve
pump_b_charge_pc      pC     pump run: branch B's charge per event
phase_delay_ns        ns     comparator run, CLK to P1 or P2 (median), plus pump run, command to phase
                             (median)
sample_delay_ns       ns     comparator run: CLK to SAMPLE, median over both edges
decision_delay_ns     ns     comparator run: SAMPLE to DEC at half VDDIO, largest on the slow ramp
divider_ratio                comparator run: VFB / VHV at the sampling instants of the slow ramp
comparator_offset_mv  mV     comparator run: VFB - VREF at the trip, mean of the last low and the
                             first high decision
vhv_load_mohm         MOhm   switch run: 8.0 V over the current of divider, shifter and switch
vhv_extra_cap_pf      pF     switch run: capacitance of divider, shifter and switch on the 4 V/us ramp
                             from 2 to 7 V, with the static current taken off
switch_on_ohm         Ohm    switch run: 0.3 V across the switch over its current, closing onto 5 pF
switch_delay_ns       ns     switch run: SW_ON to 1.5 V of source-gate voltage on the switch
ground_ohm            Ohm    switch run: VOUT over the low-side current at VOUT of 4.0 V
===================== ====== ========================================================================

Model bench
-----------

The bench is a command bench, run with `make model CORNER=C` (signoff sim signoff/hoylift.toml
model --corner C --samples 0 -j 1). It writes four decks into the run folder, each including
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and runs them two at a time, one ngspice thread each:

============ =================== ===================================================================
run          deck                contents
============ =================== ===================================================================
pump         benches/model_pump  both branches with their phase drivers, phase commands from 50 ohm
             .sp                 sources with 1 ns edges and 2 ns dead time, VHV from 0 V into
                                 20 pF, the 10 uA sink, divider, shifter and open switch, until VHV
                                 passes 8.6 V; the charge per event is the integral of each branch's
                                 output current over a period from its command
comparator   benches/model_      CLK, PUMP_EN and ARM through ls_up, clock driver, divider and
             comparator.sp       comparator, VHV from a source at 5 V/us to 7.85 V and then at
                                 0.25 V/us through the threshold to 8.15 V, VREF through 5 kohm
switch       benches/model_      divider, shifter and switch with their ls_up, VHV from a source at
             switch.sp           4 V/us to 8.0 V, switch closed onto 5 pF at 4.5 us and opened at 6 us
start-up     benches/top.sp up   the whole IP as in the whole-IP bench, PROG held low, stopped once VHV
             to its program      passes 7.7 V
             command
============ =================== ===================================================================

It then writes model_params.txt, compiles the model with benches/model_tb.sv, and runs it with the
reset and EN timing of benches/top.sp (RST_N at 0.4 us, EN at 0.5 us). Start-up time is measured in
both from EN rising to VHV at 7.6 V. The bench prints startup_model_us, startup_tran_us,
startup_err_pct and every parameter (the curves as pump_a_charge_pc_at_4p0v and the like), and
writes startup.csv (time_us, vhv_tran, vhv_model on a 10 ns grid) into the run folder. A failed
simulation, a missing measurement or a stopped model ends the bench with a non-zero exit.

Pump curve from a ramp
~~~~~~~~~~~~~~~~~~~~~~

The charge per event is taken from a start-up of the pump, not from held VHV levels. An event moves
the charge that the stage capacitors pass on, and during start-up the inner stages lag behind the
level they would reach with VHV held, so a held level overstates the charge. At tt_3v3_27, four held
levels (the same branches and drivers, 3.5 us of pumping, figures over the last microsecond, run
once outside the bench) gave 3.55, 3.21, 2.85 and 2.53 pC per event at 2, 4, 6 and 7.6 V, against
2.87, 2.43, 2.14 and 1.92 pC on the ramp, 24 to 33 % more. The held charge was still rising at
7.6 V after 3.5 us (16 % between the second and the fourth microsecond), so held levels would also
cost several microseconds of pumping each. For the same reason the pump run carries the IP's own
loads on VHV: the ramp must be as slow as the start-up it describes (see Design failures).

Results
-------

Each column is one `make model CORNER=C` run on the drawn pump_branch and phase_driver
(extracted) with the other cells from their schematics, made while the bridge into the sequencer
still had two thresholds (below). tt_3v3_27 is the row of the specification (model_agreement, at
most 15 %); the other two were run once, outside CI. With the bridge on one threshold, the model
run of `make datasheet` at tt_3v3_27 gave startup_tran_us 2.208, startup_model_us 2.256 and
startup_err_pct 2.19, with the same parameters.

=========================== ========== ========== ==========
figure                      tt_3v3_27  ss_2v7_m40 ff_3v6_125
=========================== ========== ========== ==========
startup_tran_us             2.158      4.036      1.608
startup_model_us            2.256      4.131      1.656
startup_err_pct             4.56       2.35       3.01
pump_a_charge_pc at 0 V     3.48       2.00       6.74
pump_a_charge_pc at 4 V     2.43       1.45       3.26
pump_a_charge_pc at 8 V     1.86       0.95       2.56
pump_b_charge_pc at 4 V     2.44       1.46       3.27
pump_b_charge_pc at 8 V     1.88       0.95       2.58
phase_delay_ns              5.68       6.54       6.03
sample_delay_ns             10.18      11.28      12.37
decision_delay_ns           1.71       4.65       1.55
divider_ratio               0.15188    0.15168    0.15189
comparator_offset_mv        -0.74      -3.54      -0.02
trip at VHV (V)             7.896      7.890      7.897
vhv_load_mohm               5.25       4.48       5.99
vhv_extra_cap_pf            5.16       4.66       5.66
switch_on_ohm               383        377        380
switch_delay_ns             1.94       2.56       1.77
ground_ohm                  2357       3068       2343
ngspice time, s (4 runs)    94         116        61
=========================== ========== ========== ==========

The first event of branch B meets stages already charged by branch A's first event, so B's charge
at 0 V is higher (4.35 pC at tt_3v3_27, against 3.48 pC). From 0.5 V on the two curves agree
within 1 %. The whole
bench took 105 CPU seconds at tt_3v3_27 (user and system time of `make model`, machine shared with
other runs), most of it the whole-IP start-up (48 to 59 s at tt_3v3_27).

At every corner the model is the slower of the two. In the runs of the table, part of the
difference at tt_3v3_27 and ss_2v7_m40 was the sequencer's latency: from EN to PUMP_EN the
whole-IP run took 51.5 ns and the model 100 ns, the two cycles that the RTL needs. The bridge in
front of the sequencer had in_low and in_high apart, so it passed each clock edge through an
unknown state, and Icarus saw a positive edge at 0 to X and again at X to 1. A counter behind the
same bridge counted two edges for every rising edge of a 1 ns clock, and one edge with in_low equal
to in_high. At ff_3v6_125 the whole-IP run took 101.4 ns, so whether an edge was counted twice
depended on the time steps. The bridge now has one threshold (spice/hoylift.spice), and the
agreement at tt_3v3_27 went from 4.56 % to 2.19 %. With the lower bias stacks in floating wells
(doc/pump_branch.rst) the model run of `make datasheet` at tt_3v3_27 gave 2.234 us against 2.207 us,
1.25 %.

What the model leaves out
-------------------------

- The charge curves hold for a start-up from 0 V with the switch open. After the switch closes,
  and after a restart with charged wells, the stage capacitors stand elsewhere, so the charge of
  an event at a given VHV differs. The model therefore gives the dip and recovery of VOUT only
  roughly.
- The charge of an event lands at once, while in the IP it lands over a few nanoseconds.
- Regulation ripple, overshoot and supply current are not compared with the transistors.
- The divider is a fixed ratio. Its lag during fast ramps, its voltage coefficient and the
  comparator's kickback are left out, and the comparator's offset is its systematic value at the
  corner, without mismatch or noise.
- The switch is a resistance after a fixed delay, without the shifter's slewing of the gate, and
  opens at once.
- VDDIO and VCCD are ideal, and the level shifters and ls_down add no delay of their own beyond
  what phase_delay_ns and sample_delay_ns contain.
- The floating wells and their charge after a shut-down are not modelled.

Planted fault
-------------

tests/faults/phase_driver_core_rail.patch feeds xph2 in spice/hoylift.spice from VCCD instead of
VDDIO, so PH2 swings to 1.8 V. The pump run drives its own phase drivers from VDDIO, so only the
whole-IP start-up slows down. Applied to a copy of the project, the model bench at tt_3v3_27 gave
startup_tran_us 3.761, startup_model_us 2.256 and startup_err_pct 40.0, and the row failed. The
start-up of 3.8 us stays within the 10 us of startup_time at that corner.

Design failures
---------------

Pump run faster than the start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pump run had only the specification's 20 pF and 10 uA on VHV. The model then started up
10.4 % slower than the transistors at tt_3v3_27 (2.382 us against 2.158 us), although it carried
the 5.2 pF of divider, shifter and switch. Without those, VHV rose faster in the pump run than in
the IP, the stages lagged further, and each event moved less charge at a given VHV. With divider,
shifter and open switch on VHV in the pump run, the error fell to 4.6 %.

Not run
-------

The planted fault was run with the model bench in a copy of the project, not through
`signoff run --only faults`. Mismatch samples were not run. The model was not compared with the
transistors in regulation, on switch closing or on restart.
