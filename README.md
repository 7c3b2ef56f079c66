# Hoylift

Hoylift is hard IP for a SKY130 microcontroller that generates the regulated 8.0 V program voltage
(VHV) of the OTP and flash program path from the 2.7 to 3.6 V I/O rail (VDDIO), over -40 to 125 C,
and connects it to the program line (VOUT) through a high-side switch. Two interleaved nine-stage
Dickson charge pumps of diode-connected pfet_g5v0d10v5 devices, each diode in its own floating
n-well, are clocked at 20 MHz and regulated on chip by clock skipping. A PMOS-input StrongARM
comparator compares a tap of a res_xhigh_po divider with the 1.2 V reference in every half period,
and a high decision suppresses the next phase pulse. A SystemVerilog sequencer on the 1.8 V core rail
(VCCD) enables the pump, waits for regulation, raises READY (or FAULT after a timeout), and only then
closes the switch. Every analog device is a 5 V device.

```
 VCCD                     VDDIO                                                VHV
 CLK ──┬───────────────► ls_up ─► clock_driver ─PH1,PH2─► pump_branch A ──┐
       │                            ▲ DEC   │ SAMPLE      pump_branch B ──┤
       ▼                            │       ▼                             ├──► VHV ─► hv_switch ─► VOUT
 EN ───► sequencer ─PUMP_EN─► ls_up ┘   comparator ◄─ VFB ─── divider ◄───┤            ▲ GP  ▲ GN
 PROG ─►  │  ▲    ─ARM─────► ls_up ───────► │         VBIAS ─► hv_shifter ─┼────────────┘     │
 RST_N ─► │  │    ─SW_ON───► ls_up ────────────────────────────► │                             │
 READY ◄──┤  └── ls_down ◄── VHV_OK                                                           │
 FAULT ◄──┘       ─SW_GND──► ls_up ───────────────────────────────────────────────────────────┘
```

## Results

All figures come from the schematic (xschem netlists with estimated wire loads; nothing is drawn or
extracted yet), with the sequencer acting through ngspice's d_cosim and Icarus. The last column
names the bench: top (benches/top.sp, `make sim CORNER=...`), stress (benches/stress.py and
benches/stress.sp, `make stress CORNER=...`) and leak (benches/leak.sp). The paragraph under the
table says which run of each made the figures.

| row (limit) | tt_3v3_27 | ss_2v7_m40 | ff_3v6_125 | run |
|---|---|---|---|---|
| function: READY, no FAULT, VOUT above 7.6 V (1) | 1 | no figure, nominal run does not end | 1 | top |
| mean VHV, switch closed (7.76 to 8.24 V) | 7.976 | 7.993, 7.978 (samples 1, 3) | 7.978 | top |
| ripple, larger of switch open and closed (0.25 V) | 0.096 | 0.080, 0.066 (samples 1, 3) | 0.132 | top |
| start-up, EN to VHV at 7.6 V (10 us) | 2.25 | 4.21, 4.16 (samples 1, 3) | 1.55 | top |
| highest VHV (8.5 V) | 8.011 | 8.021, 8.007 (samples 1, 3) | 8.035 | top |
| VHV minus switch gate before the command (0.5 V) | 0.077 | 0.094, 0.095 (samples 1, 3) | 0.064 | top |
| switch command to VOUT at 7.6 V (3 us) | 0.48 | 0.88, 0.91 (samples 1, 3) | 0.33 | top |
| supply current at typical (0.7 mA, stretch 0.35 mA) | 0.290 | | | top |
| largest abs Vgs (5.5 V) | 590261, a model fault at the last point (see below) | stops at 1.53 us | 4.52 (comparator xm31) | stress |
| largest abs Vds (10.5 V) | 8.08 (switch xm1) | stops at 1.53 us | 8.12 (switch xm1) | stress |
| largest MIM voltage (5.0 V, own figure) | 590258, the same fault | stops at 1.53 us | 4.998 (pump stage 4) | stress |
| restart after 20 us off, EN to 7.6 V (10 us, own row) | 4.63 | stops at 1.53 us | 1.46 | stress |
| shifter and switch from VHV, closed, 125 C (0.5 uA) | 0.013 | 0.007 | 0.027 | leak |
| shifter and switch from VHV, open, 125 C (0.5 uA) | 0.016 | 0.014 | 0.020 | leak |

The top figures at tt_3v3_27 and ff_3v6_125 and mismatch samples 1 and 3 at ss_2v7_m40 come from
the runs of a `signoff run` in a clean clone, which was stopped before its end; `signoff sim ... top
--corner ss_2v7_m40 --samples 4` gave the same figures for samples 1 and 3. The stress figures
come from `signoff sim ... stress` at each corner. At tt_3v3_27 the last time point of the run puts
590 kV on the clock driver's RC delay node (a 2.2 um res_xhigh_po into a MIM), a fault of the poly
resistor model that the stress measurement reports as it finds it. The leak figures come from
`signoff sim ... leak` at each corner, at 125 C. Not yet run: the full 30 mismatch samples, and a whole `signoff run`
to its end.

Rows not yet met, and every part of the specification not built yet, are listed with their reasons
in signoff/pending, which CI prints.

## Set up and run

The machine needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice with XSPICE and d_cosim,
xschem, Icarus Verilog, Yosys, Python 3 and the `signoff` command. `signoff` is the project's
sign-off tool: its last line is the verdict, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN`
means that everything that failed is on the pending list).

```
make build sim CORNER=tt_3v3_27   # netlists the schematics, compiles the sequencer, runs the whole IP
make test                         # what CI runs: installs, builds, unit tests, signoff run on signoff/*.toml
```

`make mc` runs the 30 fixed-seed mismatch samples at ss_2v7_m40 and `make stress CORNER=...` the
stress sequence. Each whole-IP run takes several minutes of one core.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic a cell |
| spice/ | hoylift.spice, the top level |
| rtl/ | the sequencer |
| benches/ | ngspice decks, the stress measurement and its command |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes of each cell, the design review, design failures |
| tests/ | tests of the project's own measurements, with their inputs in tests/cases/ |
