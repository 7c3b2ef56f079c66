# Hoylift

Hoylift is hard IP for a SKY130 microcontroller that generates the regulated 8.0 V program voltage
(VHV) of the OTP and flash program path from the 2.7 to 3.6 V I/O rail (VDDIO), over -40 to 125 C,
and connects it to the program line (VOUT) through a high-side switch. Two interleaved nine-stage
Dickson charge pumps of diode-connected pfet_g5v0d10v5 devices, each diode in its own floating
n-well, are clocked at 20 MHz and regulated on chip by clock skipping. A PMOS-input StrongARM
comparator compares a tap of a res_xhigh_po divider with the 1.2 V reference in every half period,
and a high decision suppresses the next phase pulse. A static clock driver turns CLK and the
decisions into alternating phase commands, and two identical phase drivers drive the pump. A
SystemVerilog sequencer on the 1.8 V core rail
(VCCD) enables the pump, waits for regulation, raises READY (or FAULT after a timeout), and only then
closes the switch. Every analog device is a 5 V device.

```
 VCCD                     VDDIO                                                           VHV
 CLK ──┬───────────────► ls_up ─► clock_driver ─P1,P2─► phase_driver x2 ─PH1,PH2─► pump_branch A ──┐
       │                            ▲ DEC   │ SAMPLE                               pump_branch B ──┤
       ▼                            │       ▼                                                      ├─► VHV ─► hv_switch ─► VOUT
 EN ───► sequencer ─PUMP_EN─► ls_up ┘   comparator ◄─ VFB ─────────────────────────── divider ◄───┤          ▲ GP  ▲ GN
 PROG ─►  │  ▲    ─ARM─────► ls_up ───────► │                        VBIAS ─► hv_shifter ────────┼──────────┘     │
 RST_N ─► │  │    ─SW_ON───► ls_up ──────────────────────────────────────────► │                                 │
 READY ◄──┤  └── ls_down ◄── VHV_OK                                                                              │
 FAULT ◄──┘       ─SW_GND──► ls_up ──────────────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure below comes from the runs of `make datasheet DATASHEET_JOBS=6` at commits 2aef267 and
30df916, which hold the same circuit (build/datasheet/, one `signoff sim signoff/hoylift.toml BENCH
...` a bench, commands in doc/datasheet_figures.rst). The whole-IP figures come from the whole IP
with the core (both pump branches and both phase drivers) extracted from its layout and every other
cell as its schematic (xschem netlists with estimated wire loads), with the sequencer acting through
ngspice's d_cosim and Icarus. regulation_long holds the divider and comparator as schematics and the
pump as its measured charge per event. doc/datasheet.rst has the full tables and plots.

| row (limit) | tt_3v3_27 | ss_2v7_m40 | ff_3v6_125 | bench |
|---|---|---|---|---|
| function: READY, no FAULT, VOUT above 7.6 V (1) | 1 | 1 | 1 | top |
| mean VHV, switch closed (7.76 to 8.24 V) | 8.062 | 8.002 | 8.101 | top |
| mean VHV after PROG falls (7.76 to 8.24 V, own row) | 8.062 | 7.996 | 8.123 | top |
| ripple, larger of switch open and closed (0.25 V; stretch 0.10 V) | 0.091 | 0.076 | 0.141 | top |
| start-up, EN to VHV at 7.6 V (10 us) | 2.21 | 4.03 | 1.66 | top |
| highest VHV (8.5 V) | 8.114 | 8.050 | 8.201 | top |
| VHV minus switch gate before the command (0.5 V) | 0.075 | 0.093 | 0.059 | top |
| switch command to VOUT at 7.6 V (3 us) | 0.61 | 1.03 | 0.49 | top |
| supply current at typical (0.7 mA, stretch 0.35 mA) | 0.363 | | | top |
| mismatch, mean VHV of 30 samples (7.68 to 8.32 V) | | 7.934 to 8.061 (every sample) | | top |
| mean VHV after five tap time constants (7.76 to 8.24 V, own row) | 8.066 | 8.002 | 8.063 | regulation_long |
| drift of the mean VHV over them (50 mV, own row) | 5.3 | 0.1 | 0.6 | regulation_long |
| largest abs Vgs (5.5 V) | 4.40 | 4.27 | 4.45 | stress |
| largest abs Vds (10.5 V) | 8.11 | 8.02 | 8.18 | stress |
| largest MIM voltage (5.0 V, own row) | 4.23 | 4.12 | 4.28 | stress |
| largest forward bias of an n-well to the substrate (0.3 V, own row) | 0.009 | 0.074 | 0.004 | stress |
| restart after a shut-down, EN to 7.6 V (10 us, own row) | 2.23 | 4.46 | 1.63 | stress |
| largest MIM DC voltage at 125 C (4.5 V, own row) | 3.28 | 3.38 | 3.22 | pump_dc |
| shifter and switch from VHV, closed, 125 C (0.5 uA) | 0.013 | 0.007 | 0.027 | leak |
| shifter and switch from VHV, open, 125 C (0.5 uA) | 0.016 | 0.014 | 0.020 | leak |
| model start-up against the transistors (15 %) | 2.02 % (model 2.256 us, transistors 2.212 us) | | | model |
| failed checks of the sequencer's testbench (0) | 0 of 25984 | | | seq |
| outputs unknown after a reset (0) | 0 of 182 | | | seq |
| routing and DRC violations of the sequencer's flow (0) | 0 | | | flow |
| worst slack, slow and fast Liberty with 5 % derate (0 ns) | 0.826 (ss), 0.095 (ff) | | | flow |

The mismatch samples come from `signoff sim signoff/hoylift.toml top --corner ss_2v7_m40 --samples 30 -j 6`.
Over a 40 us program pulse the whole IP holds its mean VHV in 2 us windows at 8.056 to 8.065 V at
tt_3v3_27 and 8.110 to 8.128 V at ff_3v6_125 (top_long, doc/simulation.rst). pump_dc ran with `--at temp=125` at each corner, and leak at 125 C. The
whole-IP decks run with reltol 2e-3 and bypass, under which the comparator's decisions carry an
uncertainty of up to about 20 mV at the tap (doc/simulation.rst, signoff/pending
decision_tolerance). The stretch goal of ripple is missed at ff_3v6_125, and that of supply
current, judged at tt_3v3_27, is missed (0.363 mA). The model and seq rows run at tt_3v3_27 only,
as the specification names them; the seq and flow benches have no analog corner. The sequencer takes
144 sky130_fd_sc_hd cells (1672.9 um2) in the flow. The drawn cells are 58,244 um2 (pump_branch, one
of two) and 884 um2 (phase_driver, one of two), as signoff reports them. Rows not yet met, and
every part of the specification not built yet, are listed with their reasons in signoff/pending,
which CI prints.

![pump_branch layout](doc/pump_branch.png)

## Set up and run

The machine needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice with XSPICE and d_cosim,
xschem, Icarus Verilog, Yosys, OpenROAD with OpenSTA and its stock flow under `$FLOW_HOME`, Magic,
Netgen, KLayout with its Python module (`$PYTHON_EXE`), Python 3 with the packages of
requirements.txt (matplotlib only for `make datasheet`) and the `signoff` command. `signoff` is the project's sign-off tool: its last line is the
verdict, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that everything that failed is
on the pending list).

```
make build sim CORNER=tt_3v3_27   # netlists the schematics, compiles the sequencer, draws the core, runs the whole IP
make core CORNER=tt_3v3_27        # draws the core, signs off each drawn cell, runs the whole IP on it
make model CORNER=tt_3v3_27       # the real-number model against the transistor start-up
make logic                        # the sequencer's testbench with its reset test, and its OpenROAD flow
make datasheet DATASHEET_JOBS=6   # fresh runs of every bench the datasheet needs, then its tables and plots
make test                         # what CI runs: installs, builds, unit tests, signoff run on signoff/*.toml
```

`make sim` and `make stress CORNER=...` run the nominal circuit once, and `make mc` runs the 30
fixed-seed mismatch samples at ss_2v7_m40. `make layouts` draws the two leaf cells of the core
(layout/CELL.tcl, Magic) into build/layout/, and `make pictures` makes the layout pictures in doc/
from them. `signoff run signoff/pump_branch.toml` and `signoff run signoff/phase_driver.toml` judge
each drawn cell alone (DRC, LVS, extraction and its own block bench). The whole-IP benches simulate
both cells as extracted. `signoff sim signoff/hoylift.toml top_long --corner C --samples 0 -j 1`
runs the whole IP through a 40 us program pulse, about 20 minutes of CPU, and is not part of CI.
Run times are in doc/simulation.rst.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic a cell |
| layout/ | Magic scripts of the drawn cells and the picture script |
| spice/ | hoylift.spice, the top level |
| rtl/ | the sequencer |
| tb/ | the sequencer's testbench around the model, and its runner |
| model/ | the real-number model of pump, comparator, clock skipping and switch |
| flow/ | the sequencer's OpenROAD configuration, constraints and flow script |
| benches/ | ngspice decks, the stress measurement, the model bench and their commands |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet, design notes of each cell, the design review, design failures, plots and their generators |
| tests/ | tests of the project's own measurements, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
