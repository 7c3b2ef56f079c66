#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "hoylift_sequencer"
PLATFORM = "sky130hd"
# the flow repairs at the first view of each corner; the second covers the other end of -40 to 125 C
CORNERS = {"ss": ("ss_100C_1v60", "ss_n40C_1v60"), "ff": ("ff_n40C_1v95", "ff_100C_1v95")}
STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "cells", "area_um2")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class FlowError(Exception):
    pass


def read_figures(text, names):
    found = {name: value for name, value in FIGURE.findall(text)}
    figures = {}
    for name in names:
        if name not in found:
            raise FlowError(f"no {name} in the report")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise FlowError(f"{name} is not a number: {found[name]}") from None
    return figures


def worst_slack(figures):
    return min(figures["setup_slack_ns"], figures["hold_slack_ns"])


def corner_slack(views):
    return min(worst_slack(figures) for figures in views)


def count_drc_report(text):
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def route_violations(metrics_path, drc_path):
    """DRC errors and antenna nets after detailed routing, the DRC count checked against its report."""
    try:
        metrics = json.loads(Path(metrics_path).read_text())
        drc = metrics["detailedroute__route__drc_errors"]
        antenna = metrics["detailedroute__antenna__violating__nets"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no violation count in {metrics_path}: {error}") from None
    for name, value in (("DRC", drc), ("antenna", antenna)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{name} count in {metrics_path} is {value!r}")

    try:
        listed = count_drc_report(Path(drc_path).read_text())
    except OSError as error:
        raise FlowError(f"no DRC report: {error}") from None
    if listed != drc:
        raise FlowError(f"{metrics_path} counts {drc} DRC errors, {drc_path} lists {listed}")
    return drc, antenna


def die_area(metrics_path):
    try:
        area = json.loads(Path(metrics_path).read_text())["finish__design__die__area"]
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no die area in {metrics_path}: {error}") from None
    if not isinstance(area, (int, float)) or isinstance(area, bool) or area <= 0:
        raise FlowError(f"die area in {metrics_path} is {area!r}")
    return float(area)


def run(command, log, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    liberty_dir = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

    # the stock make rules do not follow a changed config.mk, so every run starts clean
    work = Path.cwd() / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={work}", "NUM_CORES=1", "finish"], work / "flow.log")

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    drc, antenna = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")

    die = die_area(logs / "6_report.json")

    timing = {}
    for library in (library for views in CORNERS.values() for library in views):
        env = dict(os.environ,
                   STA_LIBERTY=str(liberty_dir / f"sky130_fd_sc_hd__{library}.lib"),
                   STA_NETLIST=str(results / "6_final.v"),
                   STA_SPEF=str(results / "6_final.spef"),
                   STA_SDC=str(ROOT / "flow" / "hoylift_sequencer.sdc"))
        log = work / f"sta_{library}.log"
        run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")], log, env)
        timing[library] = read_figures(log.read_text(), STA_FIGURES)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"route_violations = {drc + antenna}")
    for library, figures in timing.items():
        print(f"setup_{library}_ns = {figures['setup_slack_ns']:.3f}")
        print(f"hold_{library}_ns = {figures['hold_slack_ns']:.3f}")
    for corner, views in CORNERS.items():
        print(f"slack_{corner}_ns = {corner_slack(timing[library] for library in views):.3f}")
    first = timing[CORNERS["ss"][0]]
    print(f"cells = {int(first['cells'])}")
    print(f"area_um2 = {first['area_um2']:.1f}")
    print(f"die_area_um2 = {die:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        sys.exit(1)
