#!/usr/bin/env python3
"""Real-number model against the transistor start-up, with its parameters from block runs."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from stress import StressError, Waves, crossing, inline_includes, read_raw  # noqa: E402

SLOT = 25e-9
STARTUP_LEVEL = 7.6
GRID_STEP = 0.5
MODEL_STOP_NS = 30000.0
MODEL_SOURCES = ["model/hoylift_pump.sv", "model/hoylift_clock.sv", "model/hoylift_comparator.sv",
                 "model/hoylift_switch.sv", "model/hoylift_load.sv", "model/hoylift_model.sv",
                 "rtl/hoylift_sequencer.sv", "benches/model_tb.sv"]
SCALARS = ("phase_delay_ns", "sample_delay_ns", "decision_delay_ns", "divider_ratio", "comparator_offset_mv",
           "vhv_load_mohm", "vhv_extra_cap_pf", "switch_on_ohm", "switch_delay_ns", "ground_ohm")


class ModelError(Exception):
    pass


# extraction

def level_time(time, wave, level, after=0.0, falling=False):
    """First crossing of level after 'after', interpolated; ModelError if there is none."""
    found = crossing(time, -wave if falling else wave, -level if falling else level, after)
    if found is None:
        raise ModelError(f"no {'falling' if falling else 'rising'} crossing of {level:g} after {after:g} s")
    return found


def edge_times(time, wave, level, falling=False):
    """Every crossing of level in one direction, interpolated."""
    sign = -1.0 if falling else 1.0
    above = sign * (wave - level) >= 0
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def integral(time, wave, start, stop):
    """Integral of wave from start to stop, trapezoidal, with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise ModelError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(points, time, wave)
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(points)))


def event_charges(time, current, vhv, first, period, end):
    """VHV at the start of every period from 'first' until 'end', and the charge that the current
    carries over that period."""
    starts = numpy.arange(first, end - period + 1e-15, period)
    if starts.size < 2:
        raise ModelError("fewer than two pump events in the run")
    levels = numpy.interp(starts, time, vhv)
    charges = numpy.array([integral(time, current, start, start + period) for start in starts])
    return levels, charges


def charge_curve(levels, charges, step=GRID_STEP):
    """The charge per event on a grid of VHV from 0 V, from events at rising VHV."""
    levels = numpy.asarray(levels, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    if levels.size < 2 or levels.size != charges.size:
        raise ModelError(f"{levels.size} levels and {charges.size} charges")
    if not numpy.all(numpy.isfinite(levels)) or not numpy.all(numpy.isfinite(charges)):
        raise ModelError("levels or charges that are not finite")
    if numpy.any(numpy.diff(levels) <= 0):
        raise ModelError("VHV does not rise from one event to the next")
    if numpy.any(charges < 0):
        raise ModelError("an event moves charge back out of VHV")
    grid = numpy.arange(0.0, levels[-1] + 1e-9, step)
    if grid.size < 2:
        raise ModelError(f"the events reach only {levels[-1]:.3f} V")
    return grid, numpy.interp(grid, levels, charges)


def trip_offset(times, differences, decisions):
    """Input difference at the trip, the mean of the last low decision before the first high one and
    that high one, with the instant of that first high decision."""
    decisions = numpy.asarray(decisions, dtype=bool)
    if decisions.size != len(differences) or decisions.size != len(times):
        raise ModelError("times, differences and decisions differ in length")
    highs = numpy.nonzero(decisions)[0]
    if highs.size == 0:
        raise ModelError("no high decision on the ramp")
    first = highs[0]
    if first == 0:
        raise ModelError("no low decision before the first high one")
    return 0.5 * (differences[first - 1] + differences[first]), times[first]


def largest(values, what):
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise ModelError(f"no {what} measured")
    return float(values.max())


def middle(values, what):
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise ModelError(f"no {what} measured")
    return float(numpy.median(values))


def delays(triggers, targets, within):
    """For each trigger, the delay to the first target after it, if that comes within 'within'."""
    triggers, targets = numpy.asarray(triggers), numpy.asarray(targets)
    found = []
    for trigger in triggers:
        later = targets[targets > trigger]
        if later.size and later[0] - trigger < within:
            found.append(later[0] - trigger)
    return numpy.array(found)


def capacitance(time, current, vhv, start, stop, resistance):
    """Capacitance on a ramp, the current less that of the resistance, over the VHV it gained."""
    charge = integral(time, current, start, stop) - integral(time, vhv, start, stop) / resistance
    rise = numpy.interp(stop, time, vhv) - numpy.interp(start, time, vhv)
    if rise <= 0:
        raise ModelError("VHV does not rise over the capacitance window")
    return charge / rise


def agreement_pct(model, transistors):
    if not transistors > 0 or not model > 0:
        raise ModelError(f"start-up times {model!r} and {transistors!r} must be positive")
    return 100.0 * abs(model - transistors) / transistors


def read_trace(path):
    """Time in seconds and VHV of the model's trace."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model trace {path}")
    lines = path.read_text().split("\n")
    if not lines or lines[0].split()[:2] != ["time_ns", "vhv"]:
        raise ModelError(f"{path}: no header line")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            rows.append((float(words[0]) * 1e-9, float(words[1])))
        except (ValueError, IndexError):
            raise ModelError(f"{path} line {number}: cannot read {line!r}") from None
    if len(rows) < 2:
        raise ModelError(f"{path}: fewer than two points")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)) or numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise ModelError(f"{path}: values that are not finite, or time that does not rise")
    return table[:, 0], table[:, 1]


def parameter_text(params, corner):
    lines = [f"# generated by benches/model.py at {corner}"]
    for branch in ("a", "b"):
        grid, charges = params[f"pump_{branch}"]
        lines.append(f"pump_{branch}_vhv " + " ".join(f"{value:.3f}" for value in grid))
        lines.append(f"pump_{branch}_charge_pc " + " ".join(f"{value * 1e12:.5f}" for value in charges))
    lines += [f"{name} {params[name]:.6g}" for name in SCALARS]
    return "\n".join(lines) + "\n"


# block runs

def signal(waves, name):
    for key in (name, name.lower(), f"v({name})"):
        if key in waves.index:
            return waves.table[:, waves.index[key]]
    raise ModelError(f"the raw file lacks {name}")


def pump_params(waves, vdd):
    time = waves.time
    vhv = signal(waves, "vhv")
    half = vdd / 2
    commands = edge_times(time, signal(waves, "cmd1"), half)
    if commands.size < 4:
        raise ModelError("fewer than four PH1 commands in the pump run")
    first, end = commands[0], time[-1]
    result = {}
    for branch, start in (("a", first), ("b", first + SLOT)):
        levels, charges = event_charges(time, signal(waves, f"i(vprobe_{branch})"), vhv, start - 1e-9, 2 * SLOT, end)
        result[f"pump_{branch}"] = charge_curve(levels, charges)
        result[f"pump_{branch}_events"] = levels.size
    driver = numpy.concatenate([
        delays(edge_times(time, signal(waves, f"cmd{phase}"), half), edge_times(time, signal(waves, f"ph{phase}"), half), SLOT)
        for phase in (1, 2)])
    result["driver_delay"] = middle(driver, "phase driver delay")
    result["vhv_end"] = float(vhv[-1])
    return result


def comparator_params(waves, vdd, vccd):
    time = waves.time
    half = vdd / 2
    clock_edges = numpy.sort(numpy.concatenate([edge_times(time, signal(waves, "clk"), vccd / 2),
                                                edge_times(time, signal(waves, "clk"), vccd / 2, falling=True)]))
    samples = edge_times(time, signal(waves, "sample"), half)
    if samples.size < 10:
        raise ModelError(f"{samples.size} samples in the comparator run")
    sample_delay = delays(clock_edges, samples, SLOT)
    commands = numpy.sort(numpy.concatenate([edge_times(time, signal(waves, f"p{phase}"), half) for phase in (1, 2)]))
    clock_delay = delays(clock_edges, commands, SLOT)

    # decisions on the slow ramp, each read just before the next sample
    vhv, vfb, vref, dec = (signal(waves, name) for name in ("vhv", "vfb", "vref", "dec"))
    slow = samples[(numpy.interp(samples, time, vhv) > 7.8) & (samples < time[-1] - SLOT)]
    if slow.size < 10:
        raise ModelError(f"{slow.size} samples on the slow ramp")
    differences = numpy.interp(slow, time, vfb) - numpy.interp(slow, time, vref)
    decisions = numpy.interp(slow + SLOT - 1e-9, time, dec) > half
    offset, instant = trip_offset(slow, differences, decisions)
    ratio = float(numpy.mean(numpy.interp(slow, time, vfb) / numpy.interp(slow, time, vhv)))
    rises = edge_times(time, dec, half)
    falls = edge_times(time, dec, half, falling=True)
    settles = delays(slow, numpy.sort(numpy.concatenate([rises, falls])), SLOT)
    return {
        "sample_delay": middle(sample_delay, "SAMPLE delay"),
        "clock_delay": middle(clock_delay, "phase command delay"),
        "decision_delay": largest(settles, "decision delay"),
        "divider_ratio": ratio,
        "comparator_offset": offset,
        "trip_vhv": float(numpy.interp(instant, time, vhv)),
    }


def switch_params(waves, vccd, t_hv=0.5e-6, slope=4e6, vtarget=8.0, t_on=4.5e-6, t_off=6.0e-6, cycle=50e-9):
    time = waves.time
    vhv, vout, gp = (signal(waves, name) for name in ("vhv", "vout", "gp"))
    source = -signal(waves, "i(vhv_src)")
    line = signal(waves, "i(vline)")
    held = (t_hv + vtarget / slope + 1e-6, t_on - 2 * cycle)
    resistance = integral(time, vhv, *held) / integral(time, source, *held)
    if not resistance > 0:
        raise ModelError("VHV draws no current at 8 V")
    ramp = (t_hv + 2.0 / slope, t_hv + 7.0 / slope)
    cap = capacitance(time, source, vhv, *ramp, resistance)
    command = level_time(time, signal(waves, "sw_on"), vccd / 2, t_on - 10e-9)
    closed = level_time(time, vhv - gp, 1.5, command)
    drop = vhv - vout
    at = level_time(time, drop, 0.3, closed, falling=True)
    on_ohm = 0.3 / float(numpy.interp(at, time, line))
    grounded = level_time(time, signal(waves, "sw_gnd"), vccd / 2, t_off + 10e-9)
    half_way = level_time(time, vout, vtarget / 2, grounded, falling=True)
    ground_ohm = -float(numpy.interp(half_way, time, vout)) / float(numpy.interp(half_way, time, line))
    if not on_ohm > 0 or not ground_ohm > 0:
        raise ModelError(f"switch resistances {on_ohm:g} and {ground_ohm:g} ohm")
    return {"load_ohm": resistance, "extra_cap": cap, "switch_delay": closed - command,
            "switch_on_ohm": on_ohm, "ground_ohm": ground_ohm}


def startup_time(time, vhv, enable, threshold):
    start = level_time(time, enable, threshold)
    return level_time(time, vhv, STARTUP_LEVEL, start) - start, start


# decks and runs

def top_stimulus(text):
    """The stimulus of the whole-IP bench up to its program command, with PROG held low, and its timing."""
    lines = text.split("\n")
    try:
        end = next(number for number, line in enumerate(lines) if line.strip().lower() == "* program command")
    except StopIteration:
        raise ModelError("benches/top.sp has no '* program command' section") from None
    body = [line for line in lines[1:end] if not line.lower().startswith(".include")]
    options = [line for line in lines if line.lower().startswith(".options")]
    timing = re.search(r"(?m)^\.param\s+t_ramp=(\S+)\s+t_rst=(\S+)\s+t_en=(\S+)\s*$", text)
    tmax = re.search(r"(?m)^\.param\s+tmax=(\S+)\s*$", text)
    if not options or not timing or not tmax:
        raise ModelError("benches/top.sp no longer has its options, timing or tmax lines as expected")
    values = {name: spice_number(value) for name, value in zip(("t_ramp", "t_rst", "t_en"), timing.groups())}
    return body + ["* PROG held low", "vprog prog_s 0 0", "rprog prog_s prog 50", options[0]], values, tmax[1]


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)\w*", word.lower())
    if not match:
        raise ModelError(f"cannot read the number {word!r}")
    return float(match[1]) * scale.get(match[2], 1.0)


def local_top(folder):
    """spice/hoylift.spice in the run folder, reaching the sequencer through a link there, since
    ngspice lowers the case of sim_args."""
    compiled = ROOT / "build" / "rtl" / "hoylift_sequencer.vvp"
    text = inline_includes(ROOT / "spice" / "hoylift.spice")
    named = '"$ROOT/build/rtl/hoylift_sequencer.vvp"'
    if not compiled.is_file() or named not in text:
        raise ModelError(f"{compiled} is missing, or spice/hoylift.spice no longer names it as {named}")
    (folder / "sequencer.vvp").unlink(missing_ok=True)
    (folder / "sequencer.vvp").symlink_to(compiled)
    (folder / "hoylift.spice").write_text(text.replace(named, '"./sequencer.vvp"'))


def startup_deck(folder, top_text, header, netlist):
    body, timing, tmax = top_stimulus(top_text)
    local_top(folder)
    control = [".tran 0.5n 14u 0 " + tmax, ".control", "set num_threads=1", "save v(vhv) v(en) v(vccd) v(xdut.pump_en)",
               f"stop when v(vhv) > {STARTUP_LEVEL + 0.1}", "run", "rusage time tranpoints", "write model_startup.raw",
               ".endc", ".end"]
    deck = [f"* model start-up at {os.environ.get('SIGNOFF_CORNER', '?')}", f'.include "{header}"', f'.include "{netlist}"',
            '.include "hoylift.spice"', *body, *control]
    return "\n".join(deck) + "\n", timing


def block_deck(name, header, netlist):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    title, _, body = text.partition("\n")
    includes = [f'.include "{header}"', f'.include "{netlist}"']
    if name == "model_pump":
        includes.append(f'.include "{ROOT / "spice" / "pump_branch_wells.spice"}"')
    return "\n".join([f"* {title}", *includes, body])


def run_ngspice(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error|interrupted due to error|simulation\(s\) aborted|timestep too small", text):
        raise ModelError(f"ngspice failed on {name} (exit {done.returncode}); see {log}")
    seconds = re.search(r"Total analysis time \(seconds\) = (\S+)", text)
    waves = Waves(*read_raw(raw))
    raw.unlink()
    return waves, float(seconds[1]) if seconds else float("nan")


def run_model(folder, params_path, timing, stop_ns, vref):
    binary = folder / "model.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {done.stderr.strip()}")
    trace = folder / "model_trace.txt"
    trace.unlink(missing_ok=True)
    arguments = [f"+model_params={params_path}", f"+rst_ns={timing['t_rst'] * 1e9:.6g}", f"+en_ns={timing['t_en'] * 1e9:.6g}",
                 f"+stop_ns={stop_ns:.6g}", f"+vref={vref:.6g}", f"+trace={trace}"]
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, cwd=folder)
    (folder / "model_vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"the model stopped: {(done.stdout + done.stderr).strip()[-400:]}")
    enabled = re.search(r"pump_en_ns = (\S+)", done.stdout)
    return (*read_trace(trace), float(enabled[1]) * 1e-9 if enabled else float("nan"))


def run_bench():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vccd = float(os.environ["SIGNOFF_VCCD"])
        vref = float(os.environ["SIGNOFF_VREF"])
    except KeyError as missing:
        raise ModelError(f"{missing} is not set: run this through signoff") from None
    (folder / ".spiceinit").write_text("set num_threads=1\nset filetype=binary\n")

    startup, timing = startup_deck(folder, (ROOT / "benches" / "top.sp").read_text(), header, netlist)
    decks = {"model_startup": startup}
    for name in ("model_pump", "model_comparator", "model_switch"):
        decks[name] = block_deck(name, header, netlist)

    # two simulations at a time: the start-up beside the block runs
    with ThreadPoolExecutor(max_workers=2) as pool:
        whole = pool.submit(run_ngspice, folder, "model_startup", decks["model_startup"])
        blocks = {}
        for name in ("model_pump", "model_comparator", "model_switch"):
            blocks[name] = run_ngspice(folder, name, decks[name])
        transistor, startup_seconds = whole.result()

    pump = pump_params(blocks["model_pump"][0], vdd)
    comparator = comparator_params(blocks["model_comparator"][0], vdd, vccd)
    switch = switch_params(blocks["model_switch"][0], vccd)
    params = {
        "pump_a": pump["pump_a"], "pump_b": pump["pump_b"],
        "phase_delay_ns": (comparator["clock_delay"] + pump["driver_delay"]) * 1e9,
        "sample_delay_ns": comparator["sample_delay"] * 1e9,
        "decision_delay_ns": comparator["decision_delay"] * 1e9,
        "divider_ratio": comparator["divider_ratio"],
        "comparator_offset_mv": comparator["comparator_offset"] * 1e3,
        "vhv_load_mohm": switch["load_ohm"] * 1e-6,
        "vhv_extra_cap_pf": switch["extra_cap"] * 1e12,
        "switch_on_ohm": switch["switch_on_ohm"],
        "switch_delay_ns": switch["switch_delay"] * 1e9,
        "ground_ohm": switch["ground_ohm"],
    }
    params_path = folder / "model_params.txt"
    params_path.write_text(parameter_text(params, corner))

    tran_time, tran_vhv = transistor.time, signal(transistor, "vhv")
    tran_us, en_at = startup_time(tran_time, tran_vhv, signal(transistor, "en"), vccd / 2)
    tran_enabled = level_time(tran_time, signal(transistor, "xdut.pump_en"), vccd / 2, en_at)
    model_time, model_vhv, model_enabled = run_model(folder, params_path, timing, MODEL_STOP_NS, vref)
    model_cross = level_time(model_time, model_vhv, STARTUP_LEVEL, en_at)
    model_us = model_cross - (timing["t_en"] + 0.5e-9)
    error = agreement_pct(model_us, tran_us)

    grid = numpy.arange(0.0, tran_time[-1], 10e-9)
    rows = ["time_us,vhv_tran,vhv_model"]
    rows += [f"{t * 1e6:.4f},{round(a, 5) + 0.0:.5f},{round(b, 5) + 0.0:.5f}" for t, a, b in
             zip(grid, numpy.interp(grid, tran_time, tran_vhv), numpy.interp(grid, model_time, model_vhv))]
    (folder / "startup.csv").write_text("\n".join(rows) + "\n")

    print(f"startup_model_us = {model_us * 1e6:.4f}")
    print(f"startup_tran_us = {tran_us * 1e6:.4f}")
    print(f"startup_err_pct = {error:.3f}")
    for name in SCALARS:
        print(f"{name} = {params[name]:.6g}")
    for branch in ("a", "b"):
        for level, charge in zip(*params[f"pump_{branch}"]):
            print(f"pump_{branch}_charge_pc_at_{level:.1f}v".replace(".", "p") + f" = {charge * 1e12:.5f}")
    print(f"# clock path {comparator['clock_delay'] * 1e9:.3f} ns and phase driver {pump['driver_delay'] * 1e9:.3f} ns make phase_delay_ns")
    print(f"# EN to PUMP_EN {(tran_enabled - en_at) * 1e9:.1f} ns in the transistors, "
          f"{(model_enabled - timing['t_en'] - 0.5e-9) * 1e9:.1f} ns in the model")
    print(f"# trip at VHV {comparator['trip_vhv']:.4f} V in the comparator run")
    print(f"# pump run ends at VHV {pump['vhv_end']:.3f} V after {pump['pump_a_events']} and {pump['pump_b_events']} events")
    seconds = [blocks[name][1] for name in ("model_pump", "model_comparator", "model_switch")]
    print("# ngspice analysis seconds: start-up {:.1f}, pump {:.1f}, comparator {:.1f}, switch {:.1f}".format(startup_seconds, *seconds))


def main(argv=None):
    argparse.ArgumentParser(description="the real-number model against the transistors").parse_args(argv)
    try:
        run_bench()
    except (ModelError, StressError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
