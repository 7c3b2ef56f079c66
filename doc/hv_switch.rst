hv_switch
=========

The switch connects the program line (VOUT) to VHV through a high-side pfet_g5v0d10v5 and grounds
it through a low-side nfet_g5v0d10v5. The high-side body is on VHV and its gate (GP) comes from
hv_shifter, so its gate-source voltage is about half of VHV less a PMOS threshold. The low-side gate
(GN) is SW_GND at VDDIO level. The sequencer never drives both on together: SW_GND falls one cycle
before SW_ON rises, and SW_ON falls one cycle before SW_GND rises.

Closing the switch onto 5 pF shares the 20 pF of VHV with the line, so VHV dips to about 6.3 V
before the pump refills it. The high side is sized for its on-resistance at that dip, where its
gate drive is lowest. Its leakage and that of the low side set the static current drawn from VHV.

Ports
-----

==== ========= ====================================================
port direction function
==== ========= ====================================================
GP   input     high-side gate from hv_shifter
GN   input     SW_GND at VDDIO level (ls_up OUT), high grounds VOUT
VHV  supply    program voltage, up to 8.5 V
VOUT output    program line, loaded by 5 pF
VSS  supply    ground and substrate
==== ========= ====================================================

Devices
-------

====== ========= ===================================================
device size (um) reason
====== ========= ===================================================
M1     30 / 0.5  high side, body on VHV, under 1 kOhm at the VHV dip
M2     5 / 0.5   low side, holds the open line at ground
D1     120 um2   n-well diode of the VHV well
====== ========= ===================================================

The schematic carries estimated wire loads of 5 fF on VOUT and 3 fF on GP.

Results
-------

All figures are from the schematic, with the ideal stand-in divider described in the hv_shifter
note. The hv_switch testbench closes the switch at 6.05 us onto 5 pF, with VHV from 8.0 V through
20 kOhm, 20 pF and the 10 uA load. ron_dip_ohm is the drop of 0.3 V across the switch divided by the
current into the line at that instant, which falls in the dip. The crossing "ff, 2.7 V, -40 C" also
sets VCCD to 1.62 V.

======================== ========= ========== ========== ========= ================ =====
figure (hv_switch bench) tt_3v3_27 ss_2v7_m40 ff_3v6_125 ss, 125 C ff, 2.7 V, -40 C limit
======================== ========= ========== ========== ========= ================ =====
ron_dip_ohm              614       735        559        669       664              1000
vhv_at_ron (V)           6.36      6.37       6.35       6.37      6.34
vhv_dip (V)              6.31      6.33       6.31       6.33      6.31
t_switch_us              1.19      1.19       1.19       1.18      1.19
t_ground_ns              72.6      78.7       73.7       88.4      75.7
vsg_at_ground (mV)       0.55      0.66       0.47       0.60      0.57
======================== ========= ========== ========== ========= ================ =====

t_switch_us runs from the SW_ON command to VOUT above 7.6 V. In this testbench the dip recovers with
the 0.5 us time constant of the 20 kOhm source, and VHV settles at 7.78 V rather than at the
regulated 8.0 V, so the figure is a block estimate only. The regulated pump refills the dip event
by event, and the specification's limit of 3 us is judged by the top testbench. t_ground_ns runs
from SW_ON falling to VOUT below 0.4 V and includes the 50 ns wait before SW_GND rises.
vsg_at_ground is VHV − GP when GN crosses half of VDDIO, so the high side is off before the low
side turns on. A device-by-device check of the ss_2v7_m40 and ff_3v6_125 runs gave at most 2.8 V
gate to source on the high side, 3.6 V on the low side and 7.8 V drain to source on either.

The leak testbench holds VHV at 8.0 V from its own source, feeds the divider from a second 8.0 V
source, drives IN, INB and GN from VDDIO-level sources through 50 ohm, and averages each source
current over the last 4 us of a 20 us static state, switch open first and then closed. The rows are
judged at 125 C at every corner.

========================== ========= ========== ========== =====
figure (leak bench, 125 C) tt_3v3_27 ss_2v7_m40 ff_3v6_125 limit
========================== ========= ========== ========== =====
i_on_ua                    0.0125    0.0063     0.0268     0.5
i_off_ua                   0.0157    0.0135     0.0200     0.5
i_div_ua                   1.125     1.125      1.125
========================== ========= ========== ========== =====

A 6 ms run at ff_3v6_125 and 125 C gave 0.020 uA open and 0.025 uA closed, so the 20 us states are
settled. The stand-in divider draws 1.125 uA, which is not the divider's own figure.

Design issues met
-----------------

- Gate drive. The first high side was 20 / 0.5 um. Once the shifter's clamps had their bodies moved
  to VHV (see the hv_shifter note), GP settled higher and ron_dip_ohm reached 1182 ohm at
  ss_2v7_m40. The high side was widened to 30 / 0.5 um, which gives 735 ohm.

Not run
-------

The switch has not been run with the divider schematic, with the real pump, or with an RST_N pulse
while closed. Its stress is judged by the whole-IP stress testbench, which has not been run on this
cell here. No layout exists.
