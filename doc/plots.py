#!/usr/bin/env python3
"""Writes the generated PNGs of the datasheet; the data of each comes from the run that it names."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

CORNERS = ("tt_3v3_27", "ss_2v7_m40", "ff_3v6_125")
COLOURS = {"tt_3v3_27": "tab:blue", "ss_2v7_m40": "tab:green", "ff_3v6_125": "tab:red"}
WAVE_COLUMNS = ("time", "vhv", "vout", "en", "prog", "ready")
WINDOW_COLUMNS = ("time", "vhv", "vout")
STARTUP_COLUMNS = ("time_us", "vhv_tran", "vhv_model")
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
MICRO = 1e-6
FIGURE_LINE = re.compile(r"(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
RUN_FAILED = re.compile(r"(?im)^\s*error\b|timestep too small|simulation\(s\) aborted")


class PlotError(Exception):
    pass


# inputs

def check_numbers(path, names, rows, least):
    if len(rows) < least:
        raise PlotError(f"{path}: {len(rows)} rows of data, at least {least} needed")
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise PlotError(f"{path}: line {number} has {len(row)} fields where {len(names)} belong")
        if not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}: line {number} holds a value that is not finite")
    time = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise PlotError(f"{path}: {names[0]} does not rise from row to row")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def parse_number(path, word):
    try:
        return float(word)
    except ValueError:
        raise PlotError(f"{path}: {word!r} is not a number") from None


def read_wave_table(path, names):
    """Columns {name: list} of a table that the top bench wrote with wrdata; header names exactly as given."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if not lines or tuple(lines[0]) != tuple(names):
        raise PlotError(f"{path}: header {lines[0] if lines else 'missing'}, expected {list(names)}")
    rows = [[parse_number(path, word) for word in line] for line in lines[1:]]
    return check_numbers(path, names, rows, 10)


def read_startup_csv(path):
    """The model bench's startup.csv, columns time_us, vhv_tran and vhv_model."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = [line for line in csv.reader(stream) if line]
    if not lines or tuple(word.strip() for word in lines[0]) != STARTUP_COLUMNS:
        raise PlotError(f"{path}: header {lines[0] if lines else 'missing'}, expected {list(STARTUP_COLUMNS)}")
    rows = [[parse_number(path, word) for word in line] for line in lines[1:]]
    return check_numbers(path, STARTUP_COLUMNS, rows, 10)


def read_values(path, row, needed=True):
    """[(where, value)] of one row in the values.csv that signoff sim writes."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = [line for line in csv.reader(stream) if line]
    if not lines or tuple(lines[0]) != VALUES_COLUMNS:
        raise PlotError(f"{path}: header {lines[0] if lines else 'missing'}, expected {list(VALUES_COLUMNS)}")
    found = []
    for line in lines[1:]:
        if len(line) != len(VALUES_COLUMNS):
            raise PlotError(f"{path}: garbled line {line}")
        if line[0] == row:
            found.append((line[1], parse_number(path, line[2])))
    if not found and needed:
        raise PlotError(f"{path} has no figure of the row {row}")
    return found


def printed_figures(log):
    """{name: value} of the lines "name = number" in a bench's log; a name printed twice must agree."""
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    found = {}
    for line in log.read_text(errors="replace").split("\n"):
        match = FIGURE_LINE.fullmatch(line.strip())
        if match:
            value = float(match[2])
            if match[1] in found and abs(found[match[1]] - value) > 1e-6 * max(1.0, abs(value)):
                raise PlotError(f"{log}: {match[1]} printed as {found[match[1]]} and {value}")
            found[match[1]] = value
    return found


def sample_number(where):
    match = re.fullmatch(r"\S+ sample (\d+)", where)
    if not match:
        raise PlotError(f"no sample in {where!r}")
    return int(match[1])


class Run:
    """A datasheet run: signoff's out folder, and beside it the command and commit that made it."""

    def __init__(self, folder, bench):
        self.folder = Path(folder)
        self.bench = bench
        self.command, self.commit = (self.note(suffix) for suffix in (".command", ".commit"))

    def note(self, suffix):
        path = self.folder.with_name(self.folder.name + suffix)
        if not path.is_file() or not path.read_text().strip():
            raise PlotError(f"{path} is missing: is {self.folder} a datasheet run?")
        return path.read_text().strip()

    def corner(self, corner):
        folder = self.folder / "spec" / self.bench / corner
        if not folder.is_dir():
            raise PlotError(f"{folder} is missing: {self.bench} did not run at {corner}")
        return folder

    @property
    def values(self):
        return self.folder / "spec" / "values.csv"

    def caption(self):
        return f"{self.folder} ({self.commit}): {self.command}"


# measurements

def rising_crossing(time, wave, level):
    """First time at which wave rises through level, interpolated."""
    for index in range(1, len(wave)):
        if wave[index - 1] < level <= wave[index]:
            share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise PlotError(f"the signal never rises through {level:g}")


def shifted_us(waves, edge_name):
    """Time in us from the first rise of a logic signal through half its highest value."""
    edge = waves[edge_name]
    start = rising_crossing(waves["time"], edge, 0.5 * max(edge))
    return [(time - start) / MICRO for time in waves["time"]]


# plots

def new_figure():
    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def label(axes, xlabel, ylabel, title, xlim=None, ylim=None):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    if xlim:
        axes.set_xlim(*xlim)
    if ylim:
        axes.set_ylim(*ylim)


def limit(axes, level, text=None, vertical=False, style="--"):
    line = axes.axvline if vertical else axes.axhline
    line(level, color="tab:purple" if text or style != ":" else "0.3", linestyle=style, linewidth=0.8, label=text)


def save(figure, axes, run, path, legend="center right"):
    axes.legend(loc=legend, fontsize=8)
    figure.text(0.01, 0.01, "run: " + run.caption(), fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Description": f"generated by doc/plots.py from {run.caption()}"})
    pyplot.close(figure)
    return path


def plot_startup(run, path):
    figure, axes = new_figure()
    for corner in CORNERS:
        waves = read_wave_table(run.corner(corner) / "top_waves.txt", WAVE_COLUMNS)
        axes.plot(shifted_us(waves, "en"), waves["vhv"], color=COLOURS[corner], linewidth=1, label=corner)
    limit(axes, 7.6, style=":")
    limit(axes, 8.5, "highest VHV, 8.5 V")
    limit(axes, 10, "start-up to 7.6 V, 10 us", vertical=True, style="-.")
    label(axes, "time from EN (us)", "VHV (V)", "VHV from EN through one program pulse, core extracted", (-0.5, 11), (-0.2, 9))
    return save(figure, axes, run, path)


def plot_ripple(run, path):
    figure, axes = new_figure()
    for corner in CORNERS:
        window = read_wave_table(run.corner(corner) / "top_window.txt", WINDOW_COLUMNS)
        start = window["time"][0]
        axes.plot([(time - start) / MICRO for time in window["time"]], window["vhv"], color=COLOURS[corner], linewidth=0.8, label=corner)
    limit(axes, 7.76, "mean VHV, 7.76 to 8.24 V")
    limit(axes, 8.24)
    label(axes, "time in the regulation window with the switch closed (us)", "VHV (V)", "VHV ripple with the switch closed", ylim=(7.7, 8.3))
    return save(figure, axes, run, path, "lower right")


def plot_switch(run, path):
    figure, axes = new_figure()
    for corner in CORNERS:
        waves = read_wave_table(run.corner(corner) / "top_waves.txt", WAVE_COLUMNS)
        time = shifted_us(waves, "prog")
        axes.plot(time, waves["vhv"], color=COLOURS[corner], linewidth=1, label=f"VHV {corner}")
        axes.plot(time, waves["vout"], color=COLOURS[corner], linewidth=1, linestyle="--", label=f"VOUT {corner}")
    limit(axes, 7.6, style=":")
    limit(axes, 3, "VOUT at 7.6 V, 3 us", vertical=True, style="-.")
    label(axes, "time from PROG at the pin (us)", "V", "Switch closing into 5 pF", (-0.3, 3.3), (-0.2, 9))
    return save(figure, axes, run, path)


def expected_samples(run):
    match = re.search(r"--samples (\d+)", run.command)
    if not match or int(match[1]) < 2:
        raise PlotError(f"{run.folder}: its command names no mismatch samples: {run.command}")
    return int(match[1])


def sample_figures(run, name):
    """({sample: figure}, [samples without one]) from the logs of the samples of a mismatch run. A sample
    whose simulation failed, or that never printed the figure, has none."""
    count = expected_samples(run)
    found, missing = {}, []
    for sample in range(1, count + 1):
        folders = list((run.folder / "spec" / run.bench).glob(f"*_sample_{sample}"))
        if len(folders) != 1:
            raise PlotError(f"{run.folder}: {len(folders)} folders of sample {sample}")
        log = folders[0] / "run.log"
        figure = printed_figures(log).get(name)
        if figure is None or RUN_FAILED.search(log.read_text(errors="replace")):
            missing.append(sample)
        else:
            found[sample] = figure

    # where signoff judged the samples itself, its values must be these
    judged = [(sample_number(where), value) for where, value in read_values(run.values, "mismatch", needed=False) if "sample" in where]
    agree = {sample for sample, _ in judged} == set(found) and all(
        abs(found[sample] - value) <= 1e-5 * abs(value) for sample, value in judged)
    if name == "vhv_mean" and judged and not agree:
        raise PlotError(f"{run.values}: the mismatch figures differ from those of the sample logs")
    return found, missing


def mismatch_samples(run):
    """({sample: vhv_mean}, [samples without a figure]) of a mismatch run."""
    return sample_figures(run, "vhv_mean")


def plot_mismatch(run, path):
    values, missing = mismatch_samples(run)
    figure, axes = new_figure()
    axes.plot(list(values), list(values.values()), "o", color=COLOURS["ss_2v7_m40"], markersize=5, label="mean VHV of a sample")
    limit(axes, 7.68, "7.68 to 8.32 V")
    limit(axes, 8.32)
    limit(axes, 8.0, style=":")
    for number in missing:
        axes.axvline(number, color="0.6", linewidth=4, alpha=0.3)
    gaps = f"no figure: samples {', '.join(map(str, missing))}" if missing else "every sample has a figure"
    axes.plot([], [], color="0.6", linewidth=4, alpha=0.3, label=gaps)
    label(axes, "sample at ss_2v7_m40", "mean VHV, switch closed (V)", "Mismatch at ss_2v7_m40", (0, expected_samples(run) + 1), (7.6, 8.4))
    return save(figure, axes, run, path, "lower right")


def plot_model(run, path, corner="tt_3v3_27"):
    startup = read_startup_csv(run.corner(corner) / "startup.csv")
    figure, axes = new_figure()
    axes.plot(startup["time_us"], startup["vhv_tran"], color=COLOURS[corner], linewidth=1, label="transistors")
    axes.plot(startup["time_us"], startup["vhv_model"], color="black", linewidth=1, linestyle="--", label="model")
    limit(axes, 7.6, style=":")
    label(axes, "time (us)", "VHV (V)", f"Start-up of the model against the transistors, {corner}")
    return save(figure, axes, run, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the datasheet runs")
    parser.add_argument("runs", help="folder of the datasheet runs (build/datasheet)")
    parser.add_argument("doc", help="folder for the PNGs")
    parser.add_argument("--model", action="store_true", help="also the model plot, from the model run")
    args = parser.parse_args(argv)
    runs, doc = Path(args.runs), Path(args.doc)
    try:
        top = Run(runs / "top", "top")
        made = [plot_startup(top, doc / "startup.png"), plot_ripple(top, doc / "ripple.png"), plot_switch(top, doc / "switch.png"),
                plot_mismatch(Run(runs / "mismatch", "top"), doc / "mismatch.png")]
        if args.model:
            made.append(plot_model(Run(runs / "model", "model"), doc / "model.png"))
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path in made:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
