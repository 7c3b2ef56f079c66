sequencer
=========

The sequencer (rtl/hoylift_sequencer.sv) is a synchronous state machine on the 1.8 V core rail,
clocked by the 20 MHz CLK and built from sky130_fd_sc_hd cells. It enables the pump, waits for the
comparator's VHV_OK, raises READY, and closes the high-side switch while PROG is high. If VHV_OK
does not arrive in time it removes PUMP_EN and raises FAULT. Every output is a register output, so
the level shifters that follow see no glitch.

Ports
-----

======= ========= ==========================================================================
port    direction function
======= ========= ==========================================================================
clk     input     20 MHz clock (50 ns)
rst_n   input     asynchronous reset, low active
en      input     pump enable; low opens the switch, grounds VOUT and stops the pump
prog    input     switch request, acted on while READY is high
vhv_ok  input     comparator flag, VHV has reached regulation since ARM last rose
pump_en output    lets the clock driver pass phase pulses
sw_on   output    closes the high-side switch
sw_gnd  output    turns on the low-side device that grounds VOUT
arm     output    high lets the comparator set VHV_OK; low clears it
ready   output    VHV in regulation, taken from the synchronised VHV_OK
fault   output    the pump timed out before regulation
======= ========= ==========================================================================

States
------

========= ======= ===== ====== ================= ===== ==========================================
state     pump_en sw_on sw_gnd ready             fault leaves to
========= ======= ===== ====== ================= ===== ==========================================
RESET     0       0     0      0                 0     OFF one cycle after the release
OFF       0       0     1      0                 0     PUMP on EN
PUMP      1       0     1      0                 0     IDLE on VHV_OK, TIMEOUT after 512 cycles
IDLE      1       0     1      fresh VHV_OK      0     BREAK_ON on PROG with READY high
BREAK_ON  1       0     0      0                 0     ON after one cycle
ON        1       1     0      fresh VHV_OK      0     BREAK_OFF when PROG or EN falls
BREAK_OFF 1       0     0      fresh VHV_OK      0     IDLE after one cycle, OFF if EN is low
TIMEOUT   0       0     1      0                 1     OFF on EN low
========= ======= ===== ====== ================= ===== ==========================================

EN low in PUMP, IDLE or BREAK_ON leads straight to OFF, since SW_ON is already low there. The two
break states keep both switch devices off for one cycle at each transition, so SW_ON and SW_GND
are never high together. RST_N low clears PUMP_EN and SW_ON at once and leaves SW_GND low, so VOUT
floats during the reset.

The timeout counter runs only in PUMP. FAULT rises exactly 512 cycles (25.6 us) after PUMP_EN, at
the same edge at which PUMP_EN falls, and is held until EN falls.

Synchronisers
-------------

EN, PROG and VHV_OK each pass two flip-flops before the state logic sees them, and the release of
RST_N passes two more. An input change is therefore acted on at the third rising edge after it
(100 to 150 ns), and SW_GND rises at the third rising edge after RST_N is released. A PROG pulse
that falls between two rising edges is never seen, and a PROG pulse that spans one rising edge
with READY high gives a complete closing with one cycle in ON.

RST_N is applied and released asynchronously. Until the release has passed its two flip-flops,
the state, the counter and the outputs keep inputs equal to their reset values, so only the
synchronisers themselves can change at the first edges after the release. A release close to a clock edge therefore does no
harm, and the recovery and removal checks of the flow are met in any case (Flow).

ARM handshake
-------------

The comparator holds VHV_OK once set, until ARM falls, so a single high decision of 25 ns cannot be
missed by the 50 ns synchroniser. At each closing the sequencer must see a fresh VHV_OK, because
charge sharing into VOUT pulls VHV about 1.5 V below regulation. ARM falls in BREAK_ON and clears
VHV_OK. The cleared level needs two cycles to reach the state logic, so ARM stays low and READY is
withheld until a low VHV_OK has been seen through the synchroniser. ARM then rises, and READY
returns with the first VHV_OK that follows. IDLE leaves for BREAK_ON only with READY high, so a
second closing never starts on a VHV that has not recovered.

Note that the sequencer trusts VHV_OK as it comes. The comparator sets VHV_OK on the first high
decision that follows a low one, so a single false high decision during the ramp raises READY with
VHV far below regulation (case isolated_high_ramp below, READY at VHV 2.75 V).

Testbench
---------

tb/hoylift_tb.sv drives the real-number model (model/hoylift_model.sv), which contains this RTL
unchanged, in Icarus with the parameters of tests/cases/model_params_tt.txt. tb/seq_bench.py builds
and runs it, and exits non-zero when it cannot build or run it, when it stops before its end or
prints no figures, or when it made no checks. Inputs change at the falling edge of CLK.

On every rising edge, 1 ns after it, the testbench checks that the state and every output are
known, that PUMP_EN, SW_ON, SW_GND and FAULT are those of the state table, that SW_ON and SW_GND
are not high together, that READY is high only in IDLE, ON or BREAK_OFF with VHV_OK high at the two
edges before, that each change of state is a transition of the table (RESET only by RST_N), and
that BREAK_ON and BREAK_OFF last one cycle. The directed cases are listed below.

======================== ==================================================================================
case                     what is checked
======================== ==================================================================================
power_on                 RST_N low from time 0: every output known and low before the first clock edge;
                         OFF and SW_GND high at the third edge after the release
start_up                 PUMP_EN at the third edge after EN; READY within 10 us of EN with VHV above 7.76 V
regulation_open          3 us in IDLE: VHV within 7.76 to 8.24 V, READY held, VOUT grounded
prog_long                BREAK_ON at the third edge after PROG with READY and ARM low; ON one cycle later;
                         VOUT at 7.6 V within 3 us; READY again in ON; 4 us of regulation with VOUT above
                         7.6 V; BREAK_OFF at the third edge after PROG falls, IDLE one cycle later, VOUT
                         grounded
prog_short               a 10 ns PROG pulse between edges is ignored; a one-cycle pulse gives BREAK_ON, ON,
                         BREAK_OFF and IDLE on four successive edges
prog_waits_for_ready     PROG held while READY is low waits in IDLE; BREAK_ON follows a fresh VHV_OK
en_low_idle, en_low_pump IDLE to OFF and PUMP to OFF at the third edge after EN falls
en_low_break_on          PROG one cycle ahead of EN: BREAK_ON then OFF, SW_ON never high
en_low_on                EN low in ON: BREAK_OFF, then OFF
en_low_break_off         PROG low one cycle ahead of EN: BREAK_OFF, then OFF
en_low_off               OFF holds with EN low
timeout                  VHV_OK forced low: FAULT exactly 512 cycles after PUMP_EN, with PUMP_EN low, READY
                         low and SW_GND high; TIMEOUT held for 40 cycles with EN high
en_low_timeout           TIMEOUT to OFF at the third edge after EN falls, FAULT cleared
vref_absent              VREF at 0 V: no pump event, no READY, FAULT after 512 cycles
isolated_high_first      the first decision after ARM rises forced high: no VHV_OK, READY only in
                         regulation
isolated_high_ramp       one high decision forced after low ones: VHV_OK set and held, READY within three
                         edges
reset_off ... reset_*    RST_N a quarter cycle into OFF, PUMP, IDLE, BREAK_ON, ON, BREAK_OFF and TIMEOUT:
                         every output known and low at once and for three cycles; at the release SW_GND low,
                         then OFF with SW_GND high at the third edge
coverage                 each of the 13 transitions of the table was taken, and RST_N was applied in each of
                         the eight states
======================== ==================================================================================

An unknown output during a reset is counted in reset_unknown_outputs and also fails its check.

Flow
----

flow/config.mk takes the RTL through the stock OpenROAD flow of $FLOW_HOME on sky130hd (Yosys with
the slang front end, 30 % core utilisation, one thread), with build outputs under build/flow.
The flow repairs timing at two Liberty corners, ss_100C_1v60 and ff_n40C_1v95, with a hold margin
of 0.1 ns. The constraints (flow/hoylift_sequencer.sdc) set the 50 ns clock with 0.25 ns
uncertainty. Every input is asynchronous to CLK and enters a synchroniser, and is given 0 to 10 ns
of input delay so that the flow buffers it for hold. Outputs are given 0 to 10 ns.

flow/sequencer_flow.py runs the flow from a clean folder, reads the detailed router's DRC and
antenna counts (and checks the DRC count against the router's report), then times the routed
netlist with its extracted SPEF in OpenSTA (flow/sta.tcl) with a 5 % derate, early and late. Each
corner is timed with two Liberty views at the ends of the temperature range, ss_100C_1v60 and
ss_n40C_1v60 for the slow corner, ff_n40C_1v95 and ff_100C_1v95 for the fast one. The slack of a
corner is the worst setup or hold slack of its two views, recovery and removal of the reset
included. Any failed step, or a report that is missing or cannot be read, stops it with a non-zero
exit.

Results
-------

Figures from `make logic`, that is
`signoff sim signoff/hoylift.toml seq flow --corner tt_3v3_27 --samples 0 -j 1`, on this
machine. A run of `python3 flow/sequencer_flow.py` alone gave the same flow figures.

====================== =============
figure                 value
====================== =============
checks                 25984
failures               0
reset_checks           182
reset_unknown_outputs  0
start_up_us (model)    2.53
route_violations       0
cells                  144
cell area              1672.9 um2
die area               4716.3 um2
slack_ss_ns            0.826
slack_ff_ns            0.095
====================== =============

=============== ================ ===============
Liberty view    setup slack (ns) hold slack (ns)
=============== ================ ===============
ss_100C_1v60    36.228           0.826
ss_n40C_1v60    36.057           0.832
ff_n40C_1v95    38.399           0.095
ff_100C_1v95    38.410           0.104
=============== ================ ===============

The cell count leaves out tap and fill cells. Of the 144 cells, 32 are flip-flops and 27 are delay
cells that the flow added for hold on the input paths, since the inputs carry no minimum delay.
The start-up time is the model's, with the parameters of the model bench at tt_3v3_27, not a
transistor figure. The testbench takes about 1.3 s of CPU and the flow about 100 s (the script's
cpu_s, 82 to 106 s over seven runs).

The planted fault tests/faults/ready_before_sync.patch takes READY from VHV_OK ahead of its
synchroniser. On a scratch copy with the patch applied (`make rtl`, then the seq bench) the
testbench reported 6 failures (READY high with VHV_OK not yet through the synchroniser, in
prog_long, prog_waits_for_ready and en_low_idle), and the row logic_bench was missed.

Design failures
---------------

None of the RTL was changed here. The testbench and the flow found no fault in it.

Not run
-------

The testbench runs the model with the tt_3v3_27 parameter file only. No gate-level simulation of
the routed netlist was run, and the flow's GDS was not checked by signoff's DRC or LVS.
