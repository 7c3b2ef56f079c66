#!/usr/bin/env python3
"""Writes the generated tables of doc/datasheet.rst from the runs of make datasheet; each figure names its run."""

import argparse
import csv
import dataclasses
import json
import re
import sys
import tomllib
from pathlib import Path

from plots import CORNERS, PlotError, Run, printed_figures, read_values, sample_figures

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "hoylift.toml"
PENDING = ROOT / "signoff" / "pending"
CORE = ("phase_driver", "pump_branch")
STRESS_WORST = re.compile(r"# (\w+) ([-\d.]+) V (?:set by|at) (\S+)(?: \([^)]*\))? at ([-\d.]+) us")

# figures of the benches beside the rows, for the sections on regulation, stress and leakage
DETAILS = {
    "top": [("vhv_mean_open", "mean VHV, switch open", "V"), ("ripple_open", "ripple, switch open", "V"),
            ("ripple_closed", "ripple, switch closed", "V")],
    "stress": [("vgs_max", "largest abs Vgs", "V"), ("vds_max", "largest abs Vds", "V"),
               ("vgd_max", "largest abs Vgd", "V"), ("vgb_max", "largest abs gate to body", "V"),
               ("vbs_max", "largest abs body to source", "V"), ("mim_v_max", "largest MIM voltage", "V"),
               ("node_v_max", "highest device node", "V"), ("node_v_min", "lowest device node", "V"),
               ("well_fwd_max", "largest forward bias of an n-well to the substrate", "V"),
               ("t_restart_us", "restart, EN to VHV at 7.6 V", "us")],
    "leak": [("i_div_ua", "divider current from VHV, 125 C", "uA"), ("vsg_on", "switch source to gate, closed, 125 C", "V"),
             ("vsg_off", "switch source to gate, open, 125 C", "V")],
}


@dataclasses.dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    about: str
    corners: list
    samples: int
    stretch: bool
    temps: list
    own: bool

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            text = f"{self.low:g} to {self.high:g}{unit}"
        elif self.high is not None:
            text = f"at most {self.high:g}{unit}"
        else:
            text = f"at least {self.low:g}{unit}"
        if self.temps:
            text += ", at " + " and ".join(f"{temp:g} C" for temp in self.temps)
        return text


def load_rows(config=CONFIG):
    settings = tomllib.loads(config.read_text())
    if "include" not in settings:
        raise PlotError(f"{config} includes no limits")
    locked = tomllib.loads((ROOT / settings["include"]).read_text())
    rows = []
    for own, source in ((False, locked), (True, settings)):
        for spec in source.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"), spec.get("unit", ""),
                            spec.get("about", spec["name"]), spec.get("corners", list(CORNERS)), spec.get("samples", 0),
                            spec.get("stretch", False), spec.get("at", {}).get("temp", []), own))
    if not rows:
        raise PlotError(f"{config} has no rows")
    return rows


def load_pending(path=PENDING):
    reasons = {}
    for line in path.read_text().split("\n"):
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            reasons[key] = reason.strip()
    return reasons


def read_statuses(path):
    """{about: status} from the table.md that signoff sim writes."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().strip().split("\n")
    if not lines or not lines[0].startswith("| Row | Limit | Worst |"):
        raise PlotError(f"{path}: not signoff's table")
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise PlotError(f"{path}: garbled line {line!r}")
        statuses[cells[0].replace(r"\|", "|")] = cells[7]
    return statuses


def number(value, unit="V"):
    if not unit and value == int(value):
        return str(int(value))
    return f"{value:.3f}" if abs(value) >= 0.1 else f"{value:.3g}"


def cell_text(text):
    # a bare | opens a substitution in reStructuredText
    return text.replace("|", r"\|")


def spread(values, unit):
    low, high = number(min(values), unit), number(max(values), unit)
    return low if low == high else f"{low} to {high}"


class Runs:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.cache = {}

    def get(self, name, bench):
        """The run, or None when make datasheet made no such run."""
        if not (self.folder / name).is_dir():
            return None
        if name not in self.cache:
            self.cache[name] = Run(self.folder / name, bench)
        return self.cache[name]

    def netlist(self, run):
        extracted = sorted(path.parent.name for path in (run.folder / "cells").glob("*/flat.spice"))
        if extracted == sorted(CORE):
            return "core extracted"
        return f"{', '.join(extracted)} extracted" if extracted else "schematic"


def corner_of(where):
    corner = where.split()[0]
    if corner not in CORNERS:
        raise PlotError(f"{where!r} is at no sign-off corner")
    return corner


def corner_figures(run, row):
    found = {}
    for where, value in read_values(run.values, row.name):
        if "sample" not in where:
            found.setdefault(corner_of(where), []).append(value)
    shown = {corner: list(dict.fromkeys(number(value, row.unit) for value in values)) for corner, values in found.items()}
    return {corner: " / ".join(texts) for corner, texts in shown.items()}


def samples_column(runs, row, samples):
    """Figures over the mismatch samples that ran to their end."""
    run = runs.get("mismatch", "top")
    if run is None or row.bench != "top":
        return ""
    found, missing = sample_figures(run, row.figure)
    if not found:
        return f"no figure in {samples} samples"
    return f"{spread(list(found.values()), row.unit)} ({len(found)} of {samples})"


def status_of(row, run, pending):
    key = f"hoylift:spec:{row.name}"
    if key in pending:
        return f"open: {pending[key]}"
    if run is None:
        return "not run, and not in the pending list"
    status = read_statuses(run.folder / "spec" / "table.md").get(row.about)
    if status is None:
        raise PlotError(f"{run.folder / 'spec' / 'table.md'} has no status of {row.name}")
    if row.stretch:
        status = status.replace(" (stretch)", "") + " (stretch goal)"
    if set(row.corners) != set(CORNERS) and not status.startswith("met"):
        status = own_corner_status(row, run)
    return status.replace(" on the schematic", "")


def own_corner_status(row, run):
    # signoff sim judged the row at every corner of the run, so a miss may lie outside its own
    values = [value for where, value in read_values(run.values, row.name)
              if "sample" not in where and corner_of(where) in row.corners]
    if not values:
        raise PlotError(f"{row.name} is judged at {row.corners} alone, and its run has no figure there")
    inside = all((row.low is None or value >= row.low) and (row.high is None or value <= row.high) for value in values)
    return ("met" if inside else "missed") + (" (stretch goal)" if row.stretch else "")


def electrical_table(rows, runs, pending):
    run_ids = {}
    samples = 0
    mismatch = runs.get("mismatch", "top")
    if mismatch is not None:
        match = re.search(r"--samples (\d+)", mismatch.command)
        samples = int(match[1]) if match else 0
    lines = [".. list-table:: Electrical characteristics",
             "   :header-rows: 1",
             "   :widths: 24 12 8 8 8 14 16 14 8",
             "",
             "   * - row", "     - limit", *[f"     - {corner}" for corner in CORNERS],
             f"     - {samples} samples at ss_2v7_m40", "     - status", "     - netlist", "     - run"]
    for row in rows:
        run_id = "mismatch" if row.samples else row.bench
        run = runs.get(run_id, row.bench)
        figures = {}
        if run is not None and not row.samples:
            figures = {corner: value for corner, value in corner_figures(run, row).items() if corner in row.corners}
        if row.bench == "model":
            netlist = "model against transistors"
        elif run is None:
            netlist = ""
        else:
            netlist = runs.netlist(run)
        label = f"{row.about} ({row.name}{', own row' if row.own else ''})"
        cells = [label, row.limit, *[figures.get(corner, "") for corner in CORNERS],
                 samples_column(runs, row, samples) if samples else "", status_of(row, run, pending), netlist,
                 run_id if run is not None else "none"]
        if run is not None:
            run_ids[run_id] = run
        lines += [f"   * - {cell_text(cells[0])}", *[f"     - {cell_text(cell)}".rstrip() for cell in cells[1:]]]
    return lines, run_ids


def details_table(runs, bench):
    run = runs.get(bench, bench)
    if run is None:
        raise PlotError(f"{runs.folder / bench} is missing")
    figures = {}
    for corner in CORNERS:
        folder = run.corner(corner) if bench != "leak" else run.folder / "spec" / bench / f"{corner}_temp_125"
        log = folder / ("command.log" if bench == "stress" else "run.log")
        figures[corner] = printed_figures(log)
    lines = [f".. list-table:: Further figures of the {bench} run", "   :header-rows: 1", "",
             "   * - figure", *[f"     - {corner}" for corner in CORNERS], "     - unit"]
    for name, words, unit in DETAILS[bench]:
        values = [figures[corner].get(name) for corner in CORNERS]
        lines += [f"   * - {words} ({name})", *[f"     - {'' if value is None else number(value, unit)}".rstrip() for value in values], f"     - {unit}"]
    return lines


def stress_devices(runs):
    """The device or node behind each stress figure at each corner, from the stress logs."""
    run = runs.get("stress", "stress")
    lines = [".. list-table:: Devices that set the stress figures", "   :header-rows: 1", "",
             "   * - figure", *[f"     - {corner}" for corner in CORNERS]]
    worst = {}
    for corner in CORNERS:
        text = (run.corner(corner) / "command.log").read_text(errors="replace")
        for match in STRESS_WORST.finditer(text):
            worst.setdefault(match[1], {})[corner] = f"{match[3]} at {float(match[4]):.2f} us"
    if not worst:
        raise PlotError(f"{run.folder}: no device named in the stress logs")
    for name, places in worst.items():
        lines += [f"   * - {name}", *[f"     - {places.get(corner, '')}" for corner in CORNERS]]
    return lines


def layout_table(folder, root=ROOT):
    """Area and DRC and LVS results of each drawn cell, from its signoff run's report.json."""
    lines = [".. list-table:: Drawn cells", "   :header-rows: 1", "",
             "   * - cell", "     - area (um2)", "     - DRC", "     - LVS", "     - run"]
    commands = {}
    for cell in CORE:
        report = root / "build" / "signoff" / cell / "report.json"
        command = Path(folder) / f"layout_{cell}.command"
        commit = Path(folder) / f"layout_{cell}.commit"
        for path in (report, command, commit):
            if not path.is_file():
                raise PlotError(f"{path} is missing: make datasheet checks the drawn cells")
        checks = json.loads(report.read_text())["checks"]
        if "drc" not in checks or "lvs" not in checks:
            raise PlotError(f"{report} holds no DRC or no LVS result")
        area = checks["lvs"]["figures"][f"{cell}.area_um2"]["value"]
        words = {check: "; ".join(item["text"] for item in checks[check]["items"]) or checks[check]["status"] for check in ("drc", "lvs")}
        status = {check: checks[check]["status"] for check in ("drc", "lvs")}
        lines += [f"   * - {cell}", f"     - {area:,.0f}", f"     - {status['drc']}: {words['drc']}",
                  f"     - {status['lvs']}: {words['lvs']}", f"     - layout_{cell}"]
        commands[f"layout_{cell}"] = (command.read_text().strip(), commit.read_text().strip())
    return lines, commands


def open_items(pending):
    lines = [".. list-table:: Open items of signoff/pending that are not rows", "   :header-rows: 1", "   :widths: 20 80", "",
             "   * - item", "     - reason"]
    for key, reason in pending.items():
        if ":" not in key:
            lines += [f"   * - {key}", f"     - {cell_text(reason)}"]
    return lines


def runs_table(run_ids):
    lines = [".. list-table:: Runs behind the figures", "   :header-rows: 1", "   :widths: 10 70 20", "",
             "   * - run", "     - command", "     - commit"]
    for run_id, (command, commit) in run_ids.items():
        lines += [f"   * - {run_id}", f"     - ``{command}``", f"     - {commit}"]
    return lines


def write(folder, out):
    runs = Runs(folder)
    pending = load_pending()
    electrical, used = electrical_table(load_rows(), runs, pending)
    for bench in ("stress", "leak"):
        used.setdefault(bench, runs.get(bench, bench))
    layout, layout_runs = layout_table(folder)
    run_ids = {run_id: (run.command, run.commit) for run_id, run in used.items() if run is not None} | layout_runs
    sections = {
        "runs": runs_table(run_ids),
        "electrical": electrical,
        "regulation": details_table(runs, "top"),
        "stress": details_table(runs, "stress") + [""] + stress_devices(runs),
        "leakage": details_table(runs, "leak"),
        "layout": layout,
        "open": open_items(pending),
    }
    text = [f".. generated by doc/datasheet_tables.py from the runs of make datasheet in {folder}; not edited by hand"]
    for name, lines in sections.items():
        text += [f".. start of {name}", "\n".join(lines), f".. end of {name}"]
    Path(out).write_text("\n\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's tables from the datasheet runs")
    parser.add_argument("runs", help="folder of the datasheet runs (build/datasheet)")
    parser.add_argument("out", help="the generated reStructuredText file")
    args = parser.parse_args(argv)
    try:
        write(args.runs, args.out)
    except (PlotError, OSError, KeyError, tomllib.TOMLDecodeError, csv.Error) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
