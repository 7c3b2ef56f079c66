hv_shifter
==========

The shifter moves SW_ON from the VDDIO domain to the gate of the high-side switch (GP) in the VHV
domain. It is a cascoded cross-coupled latch of 5 V devices. Two NMOS pull-downs, driven by IN and
INB, reach the latch through NMOS cascodes and PMOS clamps whose gates sit on VBIAS (about half of
VHV, from the divider's bias string). The cross-coupled PMOS pair at the top holds the state. When
IN is high, the left pull-down drags GP down until its clamp turns off at about VBIAS plus a PMOS
threshold, and the right side of the latch (GPB) rises to VHV. When IN is low, the right pull-down
drags GPB down the same way and the left PMOS returns GP to VHV, which turns the switch off. GP
therefore swings between VHV and about VBIAS plus a PMOS threshold, and the gate of the switch never
sees more than about half of VHV. Every gate on VBIAS is a MOS gate, so the shifter draws no static
current from that high-impedance node.

Two MIM start-up capacitors decide the state while VHV rises from 0 V, before the clamps can
conduct. C1 ties GP to VHV and C2 ties GPB to VBIAS, so GP follows VHV and GPB follows half of it.
The PMOS on the GP side is then turned on as soon as VHV exceeds about twice its threshold, which
holds the switch off through the whole ramp. Note that INB is high at VDDIO during the ramp, so the
right pull-down also helps once VBIAS exceeds an NMOS threshold.

The clamps share the VHV n-well with the latch. With the clamp bodies on their own sources, each
clamp well leaks to the substrate and pulls the low latch node down in a long static state, with
nothing to stop it. With the bodies on VHV every junction on GP and GPB leaks toward VHV, and the low
node settles just above VBIAS.

Ports
-----

======= ========= =========================================================
port    direction function
======= ========= =========================================================
IN      input     SW_ON at VDDIO level (ls_up OUT)
INB     input     complement of SW_ON at VDDIO level (ls_up OUTB)
GP      output    switch gate, VHV when open, about VBIAS + Vtp when closed
VHV     supply    program voltage, up to 8.5 V
VBIAS   bias      about 0.5 VHV from the divider's bias string
VSS     supply    ground and substrate
======= ========= =========================================================

Devices
-------

======== ============== ====================================================================
device   size (um)      reason
======== ============== ====================================================================
M1, M2   1.5 / 0.5      latch, weak enough for the pull-down path to win at VDDIO 2.7 V and
                        -40 C, strong enough to open the switch in 12 ns
M3, M4   8 / 0.5        clamps, wide so GP settles near VBIAS + Vtp quickly
M5, M6   4 / 0.5        cascodes, keep the pull-downs below VBIAS
M7, M8   4 / 0.5        pull-downs
C1       12 x 12 MIM    0.29 pF, about ten times the parasitic capacitance of GP to ground
C2       10 x 10 MIM    0.2 pF, holds GPB near VBIAS at power-up
D1       80 um2         n-well diode of the VHV well
======== ============== ====================================================================

The schematic carries estimated wire loads of 1 to 4 fF on every internal net. Note that the
n-well diode (sky130_fd_pr__model__parasitic__diode_pd2nw) takes its area in um2 and its perimeter
in um in the models used here.

Results
-------

All figures are from the schematic. Each run used an ideal stand-in for the divider (a 64 MOhm bias
string with 2 pF on each half, a compensated 8 MOhm feedback string), since the divider schematic
was not yet available. The figures must be remade with it.

The hv_switch testbench ramps VHV from 0 to 8 V at up to 4 V/us through 20 kOhm with 20 pF and
10 uA, drives IN and INB from an ls_up, and closes the switch onto 5 pF.

======================== ========= ========== ========== ========= ================ =====
figure (hv_switch bench) tt_3v3_27 ss_2v7_m40 ff_3v6_125 ss, 125 C ff, 2.7 V, -40 C limit
======================== ========= ========== ========== ========= ================ =====
sw_vsg_early_max (V)     0.072     0.094      0.054      0.076     0.070            0.5
t_flip_ns                8.4       10.6       7.0        8.6       8.4
t_close_ns (VSG 1.5 V)   2.0       2.5        1.8        2.7       2.1
gp_vsg_max (V)           2.59      2.42       2.82       2.75      2.50             5.5
casc_vds_on_max (V)      5.41      5.34       5.56       5.32      5.30             10.5
clamp_vds_on_max (V)     5.56      5.68       5.34       5.39      5.54             10.5
t_open_ns (VSG 0.5 V)    12.1      12.5       12.4       13.8      11.1
casc_vds_off_max (V)     5.31      5.14       5.35       5.19      5.11             10.5
clamp_vds_off_max (V)    5.66      5.83       5.47       5.50      5.66             10.5
mim_v_max (V)            3.71      3.73       3.68       3.73      3.68             5.0
======================== ========= ========== ========== ========= ================ =====

The crossing "ff, 2.7 V, -40 C" also sets VCCD to 1.62 V. t_flip_ns runs from the SW_ON command to
the crossing of the two latch nodes. gp_vsg_max is taken while the switch is closed, and mim_v_max
is the larger of VHV − GP and GPB − VBIAS over the whole run.

Thirty mismatch samples of the same testbench at ss_2v7_m40 gave sw_vsg_early_max from 0.092 to
0.100 V and t_flip_ns from 10.2 to 11.6 ns. Copies of the testbench with the VHV source ramped at
20 V/us and at 160 V/us through 2 kOhm gave sw_vsg_early_max of at most 0.126 V (ss_2v7_m40).

A device-by-device check of the ss_2v7_m40 and ff_3v6_125 runs, each gate taken to the source of
the instant, gave at most 4.3 V gate to source and 5.8 V drain to source in the shifter at VHV of
7.8 V.

The leak testbench holds VHV at 8.0 V, so GP settles lower than in the hv_switch testbench. There,
VHV − GP was 2.95 to 3.03 V after 20 us in the closed state at 125 C. A 6 ms run at ff_3v6_125 and
125 C showed GP settling at 4.69 V (VHV − GP 3.31 V, VBIAS 4.00 V) within 2 ms. In every static
state VHV − GP stays below VHV − VBIAS plus a few tenths of a volt, which is under 4.5 V at VHV 8.5
V. The static current is listed in the hv_switch note.

Design issues met
-----------------

- Clamps in their own wells. The first schematic tied each clamp body to its source. In the 6 ms
  run above, GP then fell below VBIAS (VHV − GP 4.10 V after 6 ms and still rising), because the
  clamp well's diode to the substrate pulled GP down and nothing held it up. The clamp bodies were
  moved to VHV. The body effect raised the clamp threshold and cut the switch drive, so the clamps
  were widened from 4 to 8 um and the switch from 20 to 30 um.
- Well diode areas. The diode was first given its area in m2, which the models read as almost no
  diode (8e-21 F). Areas and perimeters are now given in um2 and um.
- Start-up margin. With C1 at 0.2 pF and the clamp wells on GP, sw_vsg_early_max reached 0.24 V at
  ss_2v7_m40, because the latch PMOS conducts only above VHV of about 2.2 V at that corner. C1 was
  raised to 0.29 pF, and the move of the clamp wells brought the figure to 0.094 V.
- Slow latch. With M1 and M2 at 1 / 1 um, GPB took about 150 ns to reach VHV at ss_2v7_m40 and the
  switch took 31 ns to open, against the 50 ns between SW_ON falling and SW_GND rising. At
  1.5 / 0.5 um the flip takes 11 ns and the opening 12.5 ns.

Not run
-------

The shifter has not been run with the divider schematic or at VHV above 8.0 V. The whole-IP stress
testbench, which judges every device's Vgs and Vds, has not been run on this cell here. No layout
exists.
