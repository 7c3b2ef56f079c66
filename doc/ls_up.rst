ls_up
=====

The up-shifter takes a VCCD-level signal to VDDIO level. Two inverters on VCCD drive the
pull-downs of a cross-coupled latch on VDDIO, the first inverter's output on one side and the
second's on the other. Two inverters on VDDIO buffer the latch nodes to OUT and OUTB. All devices
are 5 V devices. Five copies carry CLK, PUMP_EN, SW_ON, SW_GND and ARM, and the CLK copy sets the
timing, because the clock driver needs its 20 MHz clock with a delay under 3 ns and an even duty
cycle.

The hardest case for the latch is VCCD at 1.62 V with VDDIO at 3.6 V, where the pull-downs see the
least gate drive and the loads the most. The pull-downs are six times as wide as the loads and
flip them at that crossing at every process corner. A falling input reaches OUT through one
inverter, a pull-down and the opposite load, while a rising one reaches it through a pull-down
alone. The second VCCD inverter and the skewed OUT inverter add the missing delay to the rising path,
so the two delays stay within 0.25 ns of each other.

Ports
-----

===== ========= ===================================
port  direction function
===== ========= ===================================
IN    input     VCCD-level input from a core buffer
OUT   output    VDDIO-level copy of IN
OUTB  output    VDDIO-level complement of IN
VCCD  supply    core rail, 1.62 to 1.98 V
VDDIO supply    I/O rail, 2.7 to 3.6 V
VSS   supply    ground
===== ========= ===================================

Devices
-------

======== ================ =============================================================================
device   size (um)        reason
======== ================ =============================================================================
M1, M2   2 / 0.5, 1 / 0.5 input inverter on VCCD
M11, M12 2 / 0.5, 1 / 0.5 second inverter, delays the rising path to match the falling one
M3, M4   1 / 0.5          latch loads, weak so the pull-downs flip them at VCCD 1.62 V with VDDIO 3.6 V
M5, M6   6 / 0.5          pull-downs, six times the loads
M7, M8   3 / 0.5, 4 / 0.5 OUT inverter, threshold skewed low to even the two delays
M9, M10  4 / 0.5, 2 / 0.5 OUTB inverter
======== ================ =============================================================================

PMOS bodies are on their own supply. The schematic carries estimated wire loads of 2 to 3 fF on
every internal net and output.

Results
-------

All figures are from the schematic. The ls_up testbench drives IN with a 20 MHz clock at VCCD level
through 50 ohm with 1 ns edges. It loads OUT with 50 fF and a 4 / 2 um inverter and OUTB with 20 fF
and a 4 um NMOS gate, both powered apart from VDDIO, and measures the third period. Delays run from
half of VCCD at IN to half of VDDIO at OUT. duty_err_pct is the departure of the OUT high time from
half the period. The currents are averages over two periods and include the charging of the loads.

=================================== =============== =============== ============ ========== =========
corner (ls_up bench)                t_delay_rise_ns t_delay_fall_ns duty_err_pct i_vddio_ua i_vccd_ua
=================================== =============== =============== ============ ========== =========
tt_3v3_27                           1.36            1.33            0.07         12.1       1.39
ss_2v7_m40                          1.96            1.90            0.11         9.5        1.19
ff_3v6_125                          1.12            1.12            0.003        13.8       1.61
tt, VCCD 1.62 V, VDDIO 3.6 V        1.67            1.54            0.26         13.9       1.29
ss, -40 C, VCCD 1.62 V, VDDIO 3.6 V 1.95            1.81            0.28         14.0       1.25
ss, 125 C, VCCD 1.62 V, VDDIO 3.6 V 1.92            1.71            0.41         14.0       1.29
ff, 125 C, VCCD 1.62 V, VDDIO 3.6 V 1.47            1.35            0.23         14.2       1.34
ff, -40 C, VCCD 1.62 V, VDDIO 2.7 V 1.45            1.43            0.02         9.6        1.24
ss, 125 C, VCCD 1.62 V, VDDIO 2.7 V 1.94            1.86            0.16         9.8        1.23
limit                               3               3
=================================== =============== =============== ============ ========== =========

Thirty mismatch samples at ss_2v7_m40 gave duty_err_pct from 0.0002 to 0.26.

The VDDIO current of one CLK copy at 20 MHz (9.5 to 14.2 uA) includes the charging of its bench
loads, about 6 uA, and fits the 20 uA that the supply budget gives to the level shifters and the CLK
path. The other copies switch rarely and draw only leakage.

Not run
-------

The input was driven from an ideal pulse source through 50 ohm rather than from a core buffer,
because the standard-cell netlists are not part of the signoff header. No layout exists.
