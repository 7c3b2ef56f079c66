ls_down
=======

The down-shifter takes VHV_OK from the comparator's VDDIO-level output to the VCCD domain of the
sequencer. It is two inverters of 5 V devices on VCCD. The input inverter's gates take the full
VDDIO swing, which the 5 V gate oxide tolerates, and an input above VCCD holds its PMOS off. The
second inverter restores the polarity and drives one core buffer input. No latch is needed, because
the input never sits between the rails for long and the output feeds a synchroniser.

Ports
-----

==== ========= ======================================
port direction function
==== ========= ======================================
IN   input     VDDIO-level input, 0 to 3.6 V (VHV_OK)
OUT  output    VCCD-level copy of IN
VCCD supply    core rail, 1.62 to 1.98 V
VSS  supply    ground
==== ========= ======================================

Devices
-------

====== ================ ========================================================
device size (um)        reason
====== ================ ========================================================
M1, M2 1 / 0.5          input inverter, smallest load on the comparator's output
M3, M4 2 / 0.5, 1 / 0.5 output inverter, drives one core buffer input
====== ================ ========================================================

PMOS bodies are on VCCD. The schematic carries estimated wire loads of 1 fF on the middle node and
2 fF on OUT.

Results
-------

All figures are from the schematic and from a short testbench that is not in the project (benches/
holds no ls_down testbench). It drives IN from a VDDIO-level pulse source through 50 ohm with 1 ns
edges and loads OUT with 3 fF and a 1.8 V inverter of core-buffer size (nfet_01v8 0.65 / 0.15 um,
pfet_01v8_hvt 1 / 0.15 um). Delays run from half of VDDIO at IN to half of VCCD at OUT.

=================================== =============== =============== ============ ==================
corner                              t_delay_rise_ns t_delay_fall_ns out_high (V) i_vccd_na (static)
=================================== =============== =============== ============ ==================
tt_3v3_27                           0.21            0.83            1.80         0.008
ss_2v7_m40                          0.46            1.16            1.62         0.005
ff_3v6_125                          0.11            0.69            1.98         0.82
ff, -40 C, VDDIO 2.7 V, VCCD 1.98 V 0.21            0.63            1.98         0.006
ss, 125 C, VDDIO 3.6 V, VCCD 1.62 V 0.28            1.08            1.62         0.14
=================================== =============== =============== ============ ==================

OUT settles within 20 uV of its rail in both states in every case.

Not run
-------

The cell has no testbench in the project and has not been run inside the whole IP here. No layout
exists.
