Corner crossings
================

The three sign-off corners pair slow transistors with the low supply and -40 C, and fast transistors
with the high supply and 125 C. Their passives are set to the side that is worst for the rows each
corner exists for (signoff/hoylift.limits.toml). The ranges of the specification also allow the
opposite pairings, which no sign-off corner covers. Each block bench was run once at five such
crossings, outside CI, and compared with the same bench at the sign-off corners and with the rows
and block budgets that its figures bear on.

Every run below was made before the comparator's inputs became source followers, with its earlier
NMOS input switches and 1 pF MIMs, and was not repeated after that change.

The runs of the first six benches are of the schematics (build/xschem/CELL.spice, from `make build`
at commit 7696b3c), with one ngspice thread and seed 1, as in signoff/hoylift.toml. The pump branch
and clock driver runs are described in their own section.

Crossings
---------

VREF is 1.2 V at every crossing. Passives marked typical use the kit's typical resistor and MIM
models, as tt_3v3_27 does.

==== ===================== ======= ===== ====== ======== ========== =======================
name corner                process VDDIO VCCD   temp (C) res, cap   nearest sign-off corner
==== ===================== ======= ===== ====== ======== ========== =======================
X1   x1_ss_3v6_m40         ss      3.6 V 1.98 V -40      typical    ss_2v7_m40
X2   x2_ff_2v7_125         ff      2.7 V 1.62 V 125      typical    ff_3v6_125
X3   x3_tt_3v6_27          tt      3.6 V 1.62 V 27       typical    tt_3v3_27
X4   x4_ss_2v7_m40_rc_high ss      2.7 V 1.62 V -40      high, high ss_2v7_m40
X5   x5_ff_3v6_125_rc_low  ff      3.6 V 1.98 V 125      low, low   ff_3v6_125
==== ===================== ======= ===== ====== ======== ========== =======================

X1 is slow and cold at the high supply, X2 fast and hot at the low supply, and X3 has the rails
crossed (VDDIO high, VCCD low). X4 and X5 differ from ss_2v7_m40 and ff_3v6_125 only in their
passives, which are taken at the other extreme.

Configuration and commands
--------------------------

The crossings are defined in a configuration that is not part of the project,
/work/runs/cross/cross.toml. It is of kind models with kit sky130 and
models.no_liberty = "block benches only", holds the five corners of the table above, and lists the
same cells and schematic pattern in [library] and the same [[bench]] entries (benches/BENCH.sp) as
signoff/hoylift.toml. It carries no [[spec]] row, so no figure is judged by signoff in these runs.
`signoff validate /work/runs/cross/cross.toml` passes on it.

Each crossing figure was made by

::

    signoff sim /work/runs/cross/cross.toml BENCH --corner NAME --samples 0 -j 1

and each sign-off figure, from the project's own configuration, by

::

    signoff sim signoff/hoylift.toml BENCH --corner NAME --samples 0 -j 1

both from the project's root. BENCH is given above each table and NAME is the corner of the
column (the full corner name for X1 to X5). No run took more than 18 s. Every run ended without an
ngspice error and printed every figure of its bench. The limit column gives the row of the
specification or the block budget from the block's note, as stated for each bench. The benches
themselves are described in the block notes (doc/comparator.rst, doc/divider.rst, doc/ls_up.rst,
doc/hv_switch.rst, doc/phase_driver.rst).

Results
-------

comparator
~~~~~~~~~~

BENCH is comparator. The limits are the block budgets of doc/comparator.rst. No row of the
specification is taken from this bench.

=================== ========= ========== ========== ===== ====== ===== ===== ===== =====
figure              tt_3v3_27 ss_2v7_m40 ff_3v6_125 X1    X2     X3    X4    X5    limit
=================== ========= ========== ========== ===== ====== ===== ===== ===== =====
t_decision_ns       2.00      4.63       1.99       1.58  3.28   1.75  4.70  1.98  8
overdrive_min_mv    4.09      3.29       3.49       4.12  2.54   4.13  1.17  4.30
decisions_wrong_5mv 0         0          0          0     0      0     0     0     0
dec_hold_bad        0         0          0          0     0      0     0     0     0
trip_up_mv          -0.002    -0.038     0.005      0.005 0.001  0.022 0.024 0.100
trip_down_mv        0.011     -0.104     0.024      0.021 -0.021 0.029 0.009 0.070
ramp_wrong_max_mv   0.0       0.0        0.0        0.0   0.0    0.0   0.0   0.0   0
kickback_vfb_mv     1.00      1.00       1.95       1.40  0.72   1.62  0.86  2.22  2
kickback_vref_mv    1.05      1.10       1.82       1.43  0.78   1.64  0.76  2.47  2
vhv_ok_delay_ns     1.92      4.76       1.77       1.51  3.02   1.63  4.77  1.76
vhv_ok_clear_ns     0.55      0.67       0.53       0.52  0.64   0.52  0.67  0.53
vhv_ok_ok           1         1          1          1     1      1     1     1     1
idd_ua              38.1      21.0       50.7       42.6  28.1   45.8  21.0  50.7
=================== ========= ========== ========== ===== ====== ===== ===== ===== =====

The comparator decides correctly at every crossing. Every decision of the timing comparator was
right and held, the slow ramps tripped within 0.1 mV of VREF, the ready flag behaved (vhv_ok_ok 1),
and at power-up seen and VHV_OK were low and DEC high. The decision time is longest at X4
(4.70 ns), close to ss_2v7_m40 (4.63 ns).

The kickback misses its 2 mV budget at X5, with 2.22 mV on VFB and 2.47 mV on VREF, against 1.95 mV
and 1.82 mV at ff_3v6_125. The cell contains no poly resistor, so the difference from ff_3v6_125
comes from the low MIM corner alone, which makes the input isolation capacitors and the 10 pF on
VREF smaller.

At X4 the 5 mV input steps of the timing comparator reach the latch gates as only 1.17 mV at the
sampling instant, against 3.29 mV at ss_2v7_m40. Here the high MIM corner slows the input
isolation. All 40 decisions were still right, but this is the least overdrive of any run, and
smaller than the offset sigma of 3.7 mV that five mismatch samples gave at ss_2v7_m40
(doc/comparator.rst). The divider tap moves far slower than a 10 mV step in regulation.

divider_ramp
~~~~~~~~~~~~

BENCH is divider_ramp. The limits are the block budgets of doc/divider.rst. No row of the
specification is taken from this bench.

=================== ========= ========== ========== ======= ======= ======= ======= ======= =====
figure              tt_3v3_27 ss_2v7_m40 ff_3v6_125 X1      X2      X3      X4      X5      limit
=================== ========= ========== ========== ======= ======= ======= ======= ======= =====
ratio_dc            0.15009   0.15009    0.15008    0.15009 0.15008 0.15009 0.15009 0.15008
ratio_err_pct_ramp  0.014     0.062      0.023      0.012   0.018   0.015   0.018   0.066   0.3
ratio_err_pct_after 0.029     0.055      0.026      0.029   0.028   0.030   0.025   0.055   0.3
tap_err_pct_ramp    0.051     0.005      0.043      0.051   0.046   0.050   0.047   0.010   0.2
tap_err_pct_after   0.029     0.003      0.031      0.028   0.029   0.028   0.032   0.002   0.2
tap_err_pct_settle  0.057     0.008      0.051      0.056   0.056   0.056   0.055   0.004   0.2
i_div_ua            1.50      1.77       1.31       1.50    1.51    1.50    1.31    1.77
vbias_kick_mv       67.4      66.3       68.6       67.4    67.4    67.4    68.6    66.3
ratio_kick_pct      0.0025    0.0022     0.0028     0.0025  0.0025  0.0025  0.0028  0.0022
op_node_max_v       8.00      8.00       8.00       8.00    8.00    8.00    8.00    8.00
=================== ========= ========== ========== ======= ======= ======= ======= ======= =====

The divider meets its budgets at every crossing, with the largest ratio error 0.066 % (X5) and the
largest tap error 0.056 % (X1). Its figures follow the passive corner far more than the transistors
or the supplies. X1 to X3 are within 0.005 % of tt_3v3_27, X4 is close to ff_3v6_125 (res and cap
high in both) and X5 to ss_2v7_m40 (both low). The operating point shows no false high-voltage
solution at any crossing.

ls_up
~~~~~

BENCH is ls_up. The limits are the block budgets of doc/ls_up.rst. No row of the specification is
taken from this bench.

=============== ========= ========== ========== ===== ===== ===== ===== ===== =====
figure          tt_3v3_27 ss_2v7_m40 ff_3v6_125 X1    X2    X3    X4    X5    limit
=============== ========= ========== ========== ===== ===== ===== ===== ===== =====
t_delay_rise_ns 1.36      1.96       1.12       1.23  1.49  1.67  1.96  1.12  3
t_delay_fall_ns 1.33      1.90       1.12       1.23  1.46  1.54  1.90  1.12  3
duty_err_pct    0.069     0.106      0.003      0.002 0.068 0.265 0.106 0.003
i_vddio_ua      12.1      9.5        13.8       13.0  9.9   13.9  9.5   13.8
i_vccd_ua       1.39      1.19       1.61       1.49  1.28  1.29  1.19  1.61
=============== ========= ========== ========== ===== ===== ===== ===== ===== =====

The up-shifter works at every crossing, with delays of 1.12 to 1.96 ns. The crossed rails of X3
give the largest duty error (0.265 %) and the largest gap between rising and falling delay
(0.13 ns), as doc/ls_up.rst found for that case. The cell contains no kit resistor or MIM, so X4
and X5 repeat ss_2v7_m40 and ff_3v6_125 exactly.

hv_switch
~~~~~~~~~

BENCH is hv_switch. ron_dip_ohm is held to the 1 kohm budget of doc/hv_switch.rst. The other limits
are rows of the specification that other benches judge, and the figures here are block estimates
of them: shifter_startup (top.sw_vsg_early_max, 0.5 V), switch_rise (top.t_switch_us, 3 us),
stress_vgs and stress_vds (stress.vgs_max, 5.5 V, and stress.vds_max, 10.5 V, on every MOS) and
mim_voltage (stress.mim_v_max, 5.0 V).

================= ========= ========== ========== ===== ===== ===== ===== ===== =====
figure            tt_3v3_27 ss_2v7_m40 ff_3v6_125 X1    X2    X3    X4    X5    limit
================= ========= ========== ========== ===== ===== ===== ===== ===== =====
sw_vsg_early_max  0.073     0.096      0.054      0.086 0.060 0.073 0.078 0.065 0.5
t_flip_ns         8.7       11.3       7.2        11.9  6.9   9.1   14.7  5.9
t_close_ns        2.02      2.56       1.86       1.91  2.25  2.32  2.77  1.69
t_switch_us       1.27      1.28       1.27       1.28  1.27  1.27  1.29  1.27  3
vhv_dip           6.44      6.42       6.46       6.44  6.43  6.44  6.46  6.41
ron_dip_ohm       641       685        588        665   551   673   733   557   1000
gp_vsg_max        2.61      2.42       2.85       2.41  2.86  2.61  2.40  2.87  5.5
casc_vds_on_max   5.33      5.26       5.48       5.56  5.24  5.38  5.28  5.45  10.5
clamp_vds_on_max  5.64      5.77       5.43       5.82  5.34  5.66  5.75  5.42  10.5
casc_vds_off_max  5.35      5.14       5.39       5.38  5.17  5.11  5.17  5.35  10.5
clamp_vds_off_max 5.67      5.82       5.49       5.87  5.42  5.77  5.87  5.46  10.5
mim_v_max         3.73      3.74       3.72       3.73  3.73  3.73  3.72  3.73  5.0
t_open_ns         12.6      13.1       13.0       13.8  12.1  12.9  15.8  10.8
t_ground_ns       72.6      78.7       73.7       69.3  83.8  71.3  78.7  73.7
================= ========= ========== ========== ===== ===== ===== ===== ===== =====

The shifter and switch work at every crossing. The switch stays open through start-up, closes and
opens, and every figure is within its limit. The shifter is slowest at X4 (t_flip_ns 14.7 against
11.3 at ss_2v7_m40), which also has the highest on-resistance at the dip (733 ohm against 685 ohm).

leak
~~~~

BENCH is leak. The rows are switch_static_on (leak.i_on_ua) and switch_static_off (leak.i_off_ua),
at most 0.5 uA at 125 C at every corner. signoff/hoylift.toml runs this bench at 125 C for those
rows, so the sign-off columns are at 125 C. X2 and X5 are at 125 C already. X1, X3 and X4 were run
at 125 C by the crossing command with `--at temp=125` added.

======== ========= ========== ========== ====== ====== ====== ====== ====== =====
figure   tt_3v3_27 ss_2v7_m40 ff_3v6_125 X1     X2     X3     X4     X5     limit
======== ========= ========== ========== ====== ====== ====== ====== ====== =====
i_on_ua  0.0127    0.0066     0.0267     0.0067 0.0266 0.0127 0.0068 0.0265 0.5
i_off_ua 0.0157    0.0136     0.0200     0.0136 0.0200 0.0157 0.0136 0.0200 0.5
i_div_ua 1.505     1.770      1.309      1.505  1.505  1.505  1.309  1.770
vsg_on   3.04      3.00       3.08       2.98   3.10   3.04   2.96   3.12
vout_on  8.00      8.00       8.00       8.00   8.00   8.00   8.00   8.00
======== ========= ========== ========== ====== ====== ====== ====== ====== =====

At its own temperature (the crossing command without `--at`), each of X1, X3 and X4 gave:

======== ====== ====== ======
figure   X1     X3     X4
======== ====== ====== ======
i_on_ua  0.0016 0.0018 0.0018
i_off_ua 0.0127 0.0138 0.0126
vsg_on   2.62   2.83   2.60
======== ====== ====== ======

Both rows are met at every crossing, by a factor of at least 18 (0.0267 uA closed at ff_3v6_125 and
0.0266 uA at X2). The leakage is set by process and temperature, and at 125 C the supply moves it
by at most 0.0002 uA. The divider current (i_div_ua) follows the resistor corner alone.

phase_driver
~~~~~~~~~~~~

BENCH is phase_driver. The row is phase_rise of signoff/phase_driver.toml (phase_driver.t_rise_ns,
at most 3 ns), which that configuration judges on the extracted cell. These runs are of the
schematic, as signoff/hoylift.toml simulates it. The falling edge is held to the edge limits of
1 to 3 ns of doc/phase_driver.rst. The load is two pump_branch schematics as built at the same
commit.

============ ========= ========== ========== ==== ==== ==== ==== ==== ======
figure       tt_3v3_27 ss_2v7_m40 ff_3v6_125 X1   X2   X3   X4   X5   limit
============ ========= ========== ========== ==== ==== ==== ==== ==== ======
t_rise_ns    1.81      1.33       2.31       1.54 2.17 1.76 1.59 1.88 3
t_fall_ns    0.92      0.83       1.12       0.74 2.12 0.90 0.83 1.10 1 to 3
idd_ua       614       319        857        671  452  725  377  730
idd_cross_ua 94        25         157        86   79   111  26   157
low_lift_pct 11.0      8.0        14.8       9.6  14.4 11.4 8.7  13.7
============ ========= ========== ========== ==== ==== ==== ==== ==== ======

The phase driver works at every crossing, with all 20 edges found in each run, and its rising edge
meets phase_rise with at least 0.8 ns to spare (2.17 ns at X2, below the 2.31 ns of ff_3v6_125).
The falling edge changes most. At X2 it takes 2.12 ns, nearly twice the 1.12 ns of ff_3v6_125.
At X1 it takes 0.74 ns, the fastest of all runs. The falling edge is below the 1 ns limit at X1,
X3 (0.90 ns) and X4 (0.83 ns), as it already is at tt_3v3_27 (0.92 ns) and ss_2v7_m40 (0.83 ns).
At X2 the low phase is lifted by 14.4 % of VDDIO, as at ff_3v6_125 (14.8 %).

Misses
------

- comparator at X5: kickback_vfb_mv 2.22 and kickback_vref_mv 2.47, over the 2 mV kickback budget
  of doc/comparator.rst (ff_3v6_125 gives 1.95 and 1.82). This is a block budget, not a row of the
  specification.
- phase_driver at X1, X3 and X4: t_fall_ns 0.74, 0.90 and 0.83, under the 1 ns lower edge limit
  of doc/phase_driver.rst. The same limit is missed at tt_3v3_27 (0.92) and ss_2v7_m40 (0.83), so
  the crossings deepen a known miss, most at X1. It is not a row of the specification.

No block stopped working at any crossing, and no figure of these runs missed a row of
signoff/hoylift.toml, signoff/hoylift.limits.toml or signoff/phase_driver.toml.

Pump branch and clock driver
----------------------------

The pump_branch and clock_comparator benches were run at the five crossings once both cells had
their final form (commit 92bbe8e), with the core (pump_branch, phase_driver) extracted from its
layout, by the same command with the two benches added to the crossing configuration.

==== ========================= ========================= ================= =================
name pump_branch i_out_8v_ua   largest pump MIM (V)      clock pulses_ok   dead time (ns)
==== ========================= ========================= ================= =================
X1   53.2                      3.73                      1                 1.06 to 1.30
X2   33.0                      3.71                      1                 2.56 to 3.00
X3   57.2                      3.74                      1                 1.44 to 1.55
X4   27.8                      3.65                      1                 1.92 to 2.44
X5   54.9                      3.75                      1                 1.57 to 1.79
==== ========================= ========================= ================= =================

Every branch delivers more than the 12 uA of branch_current (signoff/pump_branch.toml), the lowest
at X4 (slow transistors with high passives), and no pump MIM exceeds 3.75 V. The skip loop fires
alternating pulses at every crossing, with a decision slack of at least 7.3 ns (X2) and at least
6.7 mV of overdrive at the comparator. The dead time stays within 1 to 3 ns, with 2.998 ns at X2
closest to the top of that range.

Not run
-------

- No crossing was run with mismatch samples, or with the whole-IP top and stress benches.
