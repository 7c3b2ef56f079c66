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
extracted yet), with the sequencer acting through ngspice's d_cosim and Icarus. Each names the run
that made it: `top` is `make sim CORNER=...` (benches/top.sp), `stress` is `make stress
CORNER=...`, `leak` is the leak bench, all under `signoff sim` at the named corner.

RESULTS_TABLE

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
