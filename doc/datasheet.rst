Hoylift datasheet
=================

Hoylift is hard IP for a SKY130 microcontroller that generates the regulated 8.0 V program voltage
(VHV) of the OTP and flash program path from the 2.7 to 3.6 V I/O rail (VDDIO), over -40 to 125 C,
and connects it to the program line (VOUT) through a high-side switch. Two interleaved branches of
a nine-stage Dickson charge pump raise VHV. Each pump diode is a diode-connected pfet_g5v0d10v5 in
its own floating n-well, so its body follows its source and the upper stages keep their gain. The
pump is clocked at 20 MHz and regulated on chip by clock skipping. A SystemVerilog sequencer on the
1.8 V core rail (VCCD) enables the pump, waits for regulation, raises READY (or FAULT after a
timeout) and only then closes the switch. Every analog device is a 5 V device.

Every figure in this datasheet comes from a run of ``make datasheet``, named in the table of runs
under `Electrical characteristics`_. The generated tables are in doc/datasheet_figures.rst
(doc/datasheet_tables.py) and the plots are drawn by doc/plots.py.

Block diagram
-------------

::

   VCCD                  VDDIO                                                      VHV
   CLK ──┬─────────────► ls_up ─► clock_driver ─P1,P2─► phase_driver x2 ─PH1,PH2─► pump_branch A ──┐
         │                          ▲ DEC  │ SAMPLE                                pump_branch B ──┤
         ▼                          │      ▼                                                       ├─► VHV ─► hv_switch ─► VOUT
   EN ───► sequencer ─PUMP_EN─► ls_up ┘  comparator ◄─ VFB ────────────────────────── divider ◄───┤          ▲ GP  ▲ GN
   PROG ─►  │  ▲    ─ARM─────► ls_up ──────► │                       VBIAS ─► hv_shifter ────────┼──────────┘     │
   RST_N ─► │  │    ─SW_ON───► ls_up ─────────────────────────────────────────► │                                 │
   READY ◄──┤  └── ls_down ◄── VHV_OK                                                                             │
   FAULT ◄──┘      ─SW_GND──► ls_up ─────────────────────────────────────────────────────────────────────────────┘

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 82

   * - block
     - function
   * - clock_driver
     - non-overlapping two-phase commands from the shifted CLK, a SAMPLE pulse in every half
       period, and the comparator's decision retimed to gate the next phase pulse
   * - phase_driver
     - output stage of one phase, driving one phase line of both pump branches (drawn)
   * - pump_branch
     - input diode from VDDIO, nine stages and an output diode into VHV, MIM pump capacitors
       (drawn)
   * - divider
     - res_xhigh_po divider with a compensating MIM ladder, taps VFB (0.15 VHV) and VBIAS
   * - comparator
     - PMOS-input StrongARM comparator of VFB against VREF, with the VHV_OK flag
   * - hv_shifter
     - cascoded cross-coupled level shifter that drives the switch gate (GP) between VHV and VBIAS
       plus a threshold
   * - hv_switch
     - high-side pfet_g5v0d10v5 from VHV to VOUT and a low-side nfet_g5v0d10v5 that grounds VOUT
   * - ls_up, ls_down
     - level shifters between VCCD and VDDIO
   * - sequencer
     - the state machine below, on VCCD, in sky130_fd_sc_hd cells

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 68

   * - pin
     - direction
     - domain
     - function
   * - VDDIO
     - supply
     -
     - 2.7 to 3.6 V I/O rail, supplies the pump, clock driver, comparator and shifters
   * - VSS
     - supply
     -
     - ground and substrate
   * - VCCD
     - supply
     -
     - 1.62 to 1.98 V core rail of the sequencer and the level shifters' inputs
   * - CLK
     - in
     - VCCD
     - 20 MHz clock of the sequencer and, shifted up, of the pump
   * - RST_N
     - in
     - VCCD
     - asynchronous reset, active low
   * - EN
     - in
     - VCCD
     - pump enable. Low opens the switch, grounds VOUT and stops the pump
   * - PROG
     - in
     - VCCD
     - switch request. The switch follows PROG once READY is high
   * - READY
     - out
     - VCCD
     - VHV has reached regulation
   * - FAULT
     - out
     - VCCD
     - VHV did not reach regulation within 512 clock cycles of the pump enable
   * - VREF
     - in
     - analog
     - 1.2 V reference, settled before EN rises, from a source of a few kilohms
   * - VHV
     - out
     - analog
     - regulated 8.0 V, loaded by 20 pF and 10 uA
   * - VOUT
     - out
     - analog
     - program line, at VHV or ground, loaded by a further 5 pF

Operation
---------

Start-up
~~~~~~~~

RST_N is released after both supplies are up, and the sequencer leaves RESET two clock cycles
later. When EN is raised, the sequencer synchronises it and asserts PUMP_EN. Branch A delivers
charge to VHV on PH1 and branch B on PH2, so VHV receives one pump event every 25 ns while the
comparator decides low. The divider's compensated ladder keeps VFB at 0.15 VHV during the ramp, so
the loop sees no lag and the start-up overshoot is at most one pump event.

Regulation
~~~~~~~~~~

The comparator samples VFB once in every half period, after that half period's pump event has
landed on VHV, and a high decision suppresses the next phase pulse. Fired pulses always alternate
between PH1 and PH2, because a second pulse of one phase moves no charge. VHV therefore rises by at
most one event above the threshold before the pulses stop, and droops by the load between events.
The first high decision that follows a low one sets VHV_OK, which reaches the sequencer through
ls_down and a two-stage synchroniser, and the sequencer raises READY.

Switch
~~~~~~

While READY is high, a rising PROG makes the sequencer release SW_GND, wait one cycle (BREAK_ON),
and assert SW_ON. The cascoded shifter pulls the switch gate from VHV down to about VBIAS plus a
PMOS threshold, so the gate never falls more than 5.5 V below VHV. Closing onto the 5 pF of VOUT
shares charge with the 20 pF on VHV and drops VHV by about 1.5 V, which the pump restores. ARM
falls at the closing and clears VHV_OK, and READY stays low until a fresh VHV_OK has come through
the synchroniser. PROG low reverses the order: SW_ON low, one cycle, SW_GND high. The pump keeps
regulating between program pulses.

Shut-down, reset and timeout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

EN low opens the switch, waits one cycle, grounds VOUT and removes PUMP_EN. If VHV_OK has not been
seen 512 cycles (25.6 us) after PUMP_EN, the sequencer removes PUMP_EN, raises FAULT, keeps the
switch open and waits for EN low. RST_N low clears PUMP_EN and SW_ON at once and leaves SW_GND low,
so VOUT floats during reset. SW_GND rises only after the reset release has passed its synchroniser,
so the two switch devices are never on together. The floating wells keep their charge for
milliseconds after a shut-down, so a restart soon after it meets wells biased above their
diffusions. The restart time is given under `Start-up and restart`_.

Sequencer states
~~~~~~~~~~~~~~~~

Outputs are registered and follow the state that the sequencer enters. ARM is also held low from
BREAK_ON until the cleared VHV_OK has been seen low at the synchroniser, and READY needs the
synchronised VHV_OK in the same way.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 8 8 8 8 38

   * - state
     - PUMP_EN
     - SW_ON
     - SW_GND
     - ARM
     - READY
     - FAULT
     - leaves to
   * - RESET
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - OFF once the release of RST_N has passed its two-stage synchroniser
   * - OFF
     - 0
     - 0
     - 1
     - 0
     - 0
     - 0
     - PUMP when EN is high
   * - PUMP
     - 1
     - 0
     - 1
     - 1
     - 0
     - 0
     - IDLE on VHV_OK, TIMEOUT after 512 cycles, OFF when EN falls
   * - IDLE
     - 1
     - 0
     - 1
     - 1
     - VHV_OK
     - 0
     - BREAK_ON on PROG with READY high, OFF when EN falls
   * - BREAK_ON
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - ON after one cycle, OFF if EN is low
   * - ON
     - 1
     - 1
     - 0
     - 1
     - VHV_OK
     - 0
     - BREAK_OFF when PROG or EN falls
   * - BREAK_OFF
     - 1
     - 0
     - 0
     - 1
     - VHV_OK
     - 0
     - IDLE after one cycle, OFF if EN is low
   * - TIMEOUT
     - 0
     - 0
     - 1
     - 0
     - 0
     - 1
     - OFF when EN falls

Electrical characteristics
--------------------------

The figures are simulated in ngspice with the kit's models at the three sign-off corners below,
with 20 pF and 10 uA on VHV and a further 5 pF on VOUT. The 10 uA load is a sink that fades to zero
below 0.5 V. CLK, EN, PROG and RST_N are driven through 50 ohm with 1 ns edges, VREF through
5 kohm and VDDIO through 1 ohm, and both supplies ramp from zero over 0.3 us.

.. list-table:: Sign-off corners
   :header-rows: 1

   * - corner
     - process
     - VDDIO (V)
     - VCCD (V)
     - temperature (C)
     - res_xhigh_po
     - MIM
   * - tt_3v3_27
     - tt
     - 3.3
     - 1.8
     - 27
     - typical
     - typical
   * - ss_2v7_m40
     - ss
     - 2.7
     - 1.62
     - -40
     - low
     - low
   * - ff_3v6_125
     - ff
     - 3.6
     - 1.98
     - 125
     - high
     - high

The runs below made every figure of this datasheet. The commit is the one that each run started
from. Where it is marked dirty, only documents, tests and the pending list had been edited since
that commit.

.. include:: datasheet_figures.rst
   :start-after: .. start of runs
   :end-before: .. end of runs

Each row of the specification, and each row that the project adds (own row), is listed with its
limit and its figures. A blank corner is one at which the row is not judged. The status is the
one that signoff sim printed for the run, except that a row in signoff/pending is printed as open
with the reason given there, whatever its figures. A stretch goal gates nothing. In the netlist
column, "core extracted" means that both pump branches and both phase drivers are simulated from
their layouts (Magic extraction, capacitance only, with the kit's n-well diodes added to every
floating well), and every other cell from its xschem schematic with estimated wire loads. The
sequencer runs in Icarus through ngspice's d_cosim. Only the row model_agreement involves the
model, which it compares with a transistor start-up of its own run. The rows of the sequencer's
testbench and flow come from Icarus and OpenROAD, once, whatever the analog corner.

.. include:: datasheet_figures.rst
   :start-after: .. start of electrical
   :end-before: .. end of electrical

The whole-IP decks run with reltol 2e-3 and bypass. At tt_3v3_27 this moved vhv_mean by +56 mV and
ripple_pp from 0.093 to 0.131 V against the default tolerances in an earlier run, and under these
tolerances the comparator's decisions carry an error of up to about 20 mV at the tap, about 0.13 V
at VHV (doc/simulation.rst). The figures of mean VHV and ripple carry that much uncertainty of the
simulation.

Start-up and restart
--------------------

.. figure:: startup.png

   VHV from EN through one program pulse at the three corners (run top). The dips are the closing of
   the switch onto VOUT.

The start-up time is measured from EN at half of VCCD to VHV at 7.6 V, from 0 V. The restart
time is measured by the stress run after a shut-down of 2 us, with VHV and VOUT discharged through
2 kohm bench loads while the wells keep their charge. Both are held to 10 us.

Regulation
----------

.. figure:: ripple.png

   VHV in the 0.6 us window with the switch closed that gives vhv_mean and ripple_closed (run top,
   interpolated onto a 0.5 ns grid).

The mean and ripple are taken in two windows of 0.6 us, 0.3 us after READY rises with the switch
open and 0.4 us after VOUT passes 7.6 V with the switch closed. ripple_pp is the larger of the two.
A third window of 0.4 us, 0.3 us after PROG falls, gives vhv_mean_after.

The level must also hold over a program pulse of microseconds to milliseconds, long after these
windows. The comparator's inputs are source followers, so the divider tap, whose source resistance
is about 1 Mohm, carries no mean current from the sampling. The regulation_long run regulates the
divider and comparator as transistors against the pump's measured charge per event for 5.2 of the
tap's slowest time constants (70 to 118 us) and gives the mean VHV of its last 4 us and its drift
from the first window (rows vhv_mean_long and vhv_drift_long). The whole IP through a 40 us
program pulse (top_long, outside CI) is recorded in doc/simulation.rst.

.. include:: datasheet_figures.rst
   :start-after: .. start of regulation
   :end-before: .. end of regulation

Mismatch
--------

.. figure:: mismatch.png

   Mean VHV with the switch closed of each fixed-seed mismatch sample at ss_2v7_m40 (run mismatch).
   Grey bars mark the samples that give no figure.

Every sample ran to its end. The figures of the samples are read from the log of each sample, and
the other figures of the top bench over the same samples are in the samples column of the
electrical table.

Switch
------

.. figure:: switch.png

   VHV and VOUT from PROG at the pin at the three corners (run top).

The switch time runs from PROG at half of VCCD at the pin to VOUT at 7.6 V. It includes the two
synchroniser cycles, BREAK_ON and the recovery of VHV from the charge sharing. The static current
that the shifter and switch draw from VHV is measured by the leak run with VHV from an 8.0 V bench
source at 125 C, apart from the divider's own current.

.. include:: datasheet_figures.rst
   :start-after: .. start of leakage
   :end-before: .. end of leakage

Device stress
-------------

Stress is judged as the kit rates its devices. The gate voltage (vgs_max) is taken from the gate to
the source of that instant, which is the higher diffusion of a PMOS and the lower of an NMOS, and the
drain voltage (vds_max) across the diffusions. Both are magnitudes.
The stress run takes every MOS and MIM of the netlist in use through the supply ramp, start-up,
regulation, PROG on and off, an RST_N pulse with the switch on, shut-down and a restart, and also
prints the gate to the other diffusion, the gate and source to the well, every MIM's voltage, the
highest and lowest device node, and the largest forward bias of any n-well to the substrate
(row well_forward). The MIM model holds to 5.0 V across its plates, and
pump_dc holds each pump MIM at DC at 125 C to 4.5 V (rows mim_voltage and mim_dc_hot).

.. include:: datasheet_figures.rst
   :start-after: .. start of stress
   :end-before: .. end of stress

Layout
------

The core is drawn: both pump branches (two instances of pump_branch, branch B mirroring branch A)
and the two phase drivers (two instances of phase_driver). Every other cell is a schematic and has
no layout yet, so the area of the whole IP is not known. The areas below are the cells' outlines as
signoff measures them.

.. include:: datasheet_figures.rst
   :start-after: .. start of layout
   :end-before: .. end of layout

.. figure:: pump_branch.png

   pump_branch layout (make pictures).

.. figure:: phase_driver.png

   phase_driver layout (make pictures).

Model
-----

.. figure:: model.png

   VHV of the transistors and of the real-number model from EN at tt_3v3_27 (run model).

A real-number SystemVerilog model of the pump, the divider and comparator, the clock skipping and
the switch (model/, doc/model.rst) runs in Icarus around the same sequencer RTL as the transistors.
Each branch adds its measured charge per event to VHV at its phase edge, the comparator decides once
a slot with its measured trip point and delay, and the switch is its measured on-resistance into
the 5 pF of VOUT. The model bench takes every parameter from block runs at the corner it is given
(both pump branches ramping from 0 V with the IP's own loads on VHV, the divider with the
comparator, the shifter with the switch), then runs the whole IP on transistors from the same
stimulus and compares the two start-up times (row model_agreement in the electrical table). The
model is not compared with the transistors in regulation, at the switch or at a restart.

Sequencer verification and flow
-------------------------------

The sequencer's testbench (tb/hoylift_tb.sv, doc/sequencer.rst) drives the model through every
state and transition of the state table, with EN dropped and RST_N applied in every state, short
and long PROG pulses, the 512-cycle timeout, isolated high decisions and VREF at 0 V. It checks the
outputs against the state table on every clock edge, and after each reset every output must be a
known 0 or 1 (rows logic_bench and logic_reset). The flow bench takes the sequencer through the
kit's stock OpenROAD flow on sky130_fd_sc_hd at 20 MHz and times the routed netlist with OpenSTA at
the slow and fast Liberty corners with a 5 % derate (rows flow_routed, flow_slack_slow and
flow_slack_fast).

Open items
----------

The rows that are not met yet are printed as open in the electrical table. The other open items of
signoff/pending are these.

.. include:: datasheet_figures.rst
   :start-after: .. start of open
   :end-before: .. end of open
