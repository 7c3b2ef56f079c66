#!/usr/bin/env python3
"""Peak stress of every MOS and MIM over a transient, as the kit rates its devices, and the forward bias of every n-well."""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent

MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]")
# n side of the diode (its second node) is an n-well or a deep n-well
WELL_DIODE = re.compile(r"sky130_fd_pr__(model__parasitic__|esd_rf_)?diode_p[dsw]2(nw|dn)\w*")
# third node is what lies under the resistor, an n-well unless it is the substrate
WELL_RESISTOR = re.compile(r"sky130_fd_pr__res_(x?high_po\w*|generic_pd|iso_pw)")
# the other resistors and diodes sit in no well
QUIET = re.compile(r"sky130_fd_pr__(res_\w+|\w*diode_\w+)")
GROUND = {"0", "gnd"}
FIGURES = ("vgs_max", "vds_max", "vgd_max", "vgb_max", "vbs_max", "mim_v_max")
# a node this far outside the supplies is a fault of the run, not a stress figure
NODE_V_HIGH = 20.0
NODE_V_LOW = -2.0


class StressError(Exception):
    pass


@dataclasses.dataclass
class Device:
    kind: str  # nmos, pmos, mim, or well (b) for the n side of a diode or a resistor's well
    path: str
    nodes: dict


def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_words(line):
    # nodes and the referenced name come before the first name=value pair
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        plain.append(word.lower())
    if len(plain) < 2:
        raise StressError(f"instance without nodes and a subcircuit: {line!r}")
    return words[0].lower(), plain[:-1], plain[-1]


def read_netlist(texts):
    """Subcircuits {name: (ports, instances)} and the top-level instances, from several files in order."""
    subckts, top, inside = {}, [], None
    for text in texts:
        for line in logical_lines(text):
            first = line.split()[0].lower()
            if first == ".subckt":
                words = line.split()
                if len(words) < 2:
                    raise StressError(f"subcircuit without a name: {line!r}")
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                inside = words[1].lower()
                # ngspice keeps the first definition of a subcircuit
                subckts.setdefault(inside, (ports, []))
                if subckts[inside][0] != ports:
                    raise StressError(f"subcircuit {inside} defined twice with other ports")
            elif first == ".ends":
                if inside is None:
                    raise StressError(".ends without .subckt")
                inside = None
            elif first.startswith(("x", "d")):
                (subckts[inside][1] if inside else top).append(instance_words(line))
            elif first.startswith("m"):
                raise StressError(f"a MOS outside the kit's subcircuits is not judged: {line!r}")
    if inside is not None:
        raise StressError(f"subcircuit {inside} has no .ends")
    return subckts, top


def flatten(subckts, instances, prefix="", mapping=None, seen=()):
    mapping = mapping or {}
    devices = []

    def net(node):
        if node in GROUND:
            return "0"
        return mapping.get(node, prefix + node)

    for name, nodes, ref in instances:
        path = prefix + name
        if match := MOS.fullmatch(ref):
            if len(nodes) != 4:
                raise StressError(f"{path}: a MOS needs four nodes, has {len(nodes)}")
            devices.append(Device(match[1] + "mos", path, dict(zip("dgsb", map(net, nodes)))))
        elif MIM.fullmatch(ref):
            if len(nodes) != 2:
                raise StressError(f"{path}: a MIM needs two nodes, has {len(nodes)}")
            devices.append(Device("mim", path, {"c0": net(nodes[0]), "c1": net(nodes[1])}))
        elif WELL_DIODE.fullmatch(ref):
            if len(nodes) != 2:
                raise StressError(f"{path}: a diode needs two nodes, has {len(nodes)}")
            devices.append(Device("well", path, {"b": net(nodes[1])}))
        elif WELL_RESISTOR.fullmatch(ref):
            if len(nodes) != 3:
                raise StressError(f"{path}: {ref} needs three nodes, has {len(nodes)}")
            if net(nodes[2]) != "0":
                devices.append(Device("well", path, {"b": net(nodes[2])}))
        elif QUIET.fullmatch(ref):
            continue
        elif ref in subckts:
            if ref in seen:
                raise StressError(f"{path}: subcircuit {ref} instantiates itself")
            ports, inner = subckts[ref]
            if len(ports) != len(nodes):
                raise StressError(f"{path}: {ref} has {len(ports)} ports, the instance gives {len(nodes)}")
            devices += flatten(subckts, inner, path + ".", dict(zip(ports, map(net, nodes))), (*seen, ref))
        else:
            raise StressError(f"{path}: {ref} is neither a known subcircuit nor a kit device")
    return devices


def read_raw(path):
    """Names (lower case) and an array [point, variable] of an ngspice raw file, binary or ASCII, real."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no raw file {path}")
    data = path.read_bytes()
    header = {}
    names, position = [], 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise StressError(f"{path}: the header never ends")
        line = data[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            if count < 1:
                raise StressError(f"{path}: no variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise StressError(f"{path}: garbled variable line {words}")
                names.append(words[1].lower())
            continue
        if key in ("binary", "values"):
            break
        header[key] = value.strip()
    if "complex" in header.get("flags", "").lower():
        raise StressError(f"{path}: complex data is not a transient")
    points = int(header.get("no. points", "-1"))
    if points < 2:
        raise StressError(f"{path}: {points} points")
    if key == "binary":
        if len(data) - position != points * len(names) * 8:
            raise StressError(f"{path}: {len(data) - position} bytes of data where {points * len(names) * 8} belong")
        values = numpy.frombuffer(data, dtype="<f8", count=points * len(names), offset=position)
        table = values.reshape(points, len(names))
    else:
        numbers = data[position:].decode("latin-1").split()
        if len(numbers) != points * (len(names) + 1):
            raise StressError(f"{path}: {len(numbers)} numbers where {points * (len(names) + 1)} belong")
        table = numpy.array([float(word) for index, word in enumerate(numbers) if index % (len(names) + 1)]).reshape(points, len(names))
    if not numpy.all(numpy.isfinite(table)):
        raise StressError(f"{path}: values that are not finite")
    return names, table


class Waves:
    def __init__(self, names, table):
        self.index = {}
        for number, name in enumerate(names):
            self.index[re.sub(r"^v\((.*)\)$", r"\1", name)] = number
        self.table = table
        if "time" not in self.index:
            raise StressError("the raw file has no time")
        self.time = table[:, self.index["time"]]

    def __call__(self, node):
        if node == "0":
            return numpy.zeros_like(self.time)
        if node not in self.index:
            raise StressError(f"the raw file lacks the node {node}")
        return self.table[:, self.index[node]]


def judge(devices, waves):
    """{figure: (value, device path, time)} over every device, each the largest magnitude."""
    if not any(device.kind != "well" for device in devices):
        raise StressError("no MOS or MIM to judge")
    worst = {name: (-1.0, "", 0.0) for name in FIGURES}

    def keep(name, wave, path):
        at = int(numpy.argmax(wave))
        if wave[at] > worst[name][0]:
            worst[name] = (float(wave[at]), path, float(waves.time[at]))

    for device in devices:
        if device.kind == "well":
            continue
        if device.kind == "mim":
            keep("mim_v_max", numpy.abs(waves(device.nodes["c0"]) - waves(device.nodes["c1"])), device.path)
            continue
        drain, gate, source, body = (waves(device.nodes[pin]) for pin in "dgsb")
        # the source of the instant: the lower diffusion of an NMOS, the higher of a PMOS
        pick = numpy.minimum if device.kind == "nmos" else numpy.maximum
        other = numpy.maximum if device.kind == "nmos" else numpy.minimum
        low_or_high, far = pick(drain, source), other(drain, source)
        keep("vgs_max", numpy.abs(gate - low_or_high), device.path)
        keep("vds_max", numpy.abs(drain - source), device.path)
        keep("vgd_max", numpy.abs(gate - far), device.path)
        keep("vgb_max", numpy.abs(gate - body), device.path)
        keep("vbs_max", numpy.abs(body - low_or_high), device.path)
    if worst["mim_v_max"][0] < 0:
        worst["mim_v_max"] = (0.0, "no MIM", 0.0)
    return worst


def well_nodes(devices):
    """{node: first device on it} of every n-well: PMOS bodies, n sides of well diodes, resistor wells."""
    wells = {}
    for device in devices:
        # a well tied to the substrate cannot be forward biased against it
        if device.kind in ("pmos", "well") and device.nodes["b"] != "0":
            wells.setdefault(device.nodes["b"], device.path)
    return wells


def well_forward(devices, waves):
    """(largest V(substrate) - V(well), node, device, time) over every n-well and the whole run."""
    wells = well_nodes(devices)
    if not wells:
        raise StressError("no n-well to judge")
    worst = (-numpy.inf, "", "", 0.0)
    for node, path in wells.items():
        bias = waves("0") - waves(node)
        at = int(numpy.argmax(bias))
        if bias[at] > worst[0]:
            worst = (float(bias[at]), node, path, float(waves.time[at]))
    return worst


def report_wells(devices, forward, out=None):
    out = out or sys.stdout
    value, node, path, time = forward
    print(f"well_fwd_max = {value:.4f}", file=out)
    print(f"# well_fwd_max {value:.3f} V at {node} (the well of {path}) at {time * 1e6:.3f} us, "
          f"over {len(well_nodes(devices))} n-well nodes", file=out)


def node_extremes(waves, nodes):
    """{node_v_max, node_v_min: (value, node, time)} over the given nodes."""
    if not nodes:
        raise StressError("no nodes to search for extremes")
    extremes = {"node_v_max": (-numpy.inf, "", 0.0), "node_v_min": (numpy.inf, "", 0.0)}
    for node in nodes:
        wave = waves(node)
        high, low = int(numpy.argmax(wave)), int(numpy.argmin(wave))
        if wave[high] > extremes["node_v_max"][0]:
            extremes["node_v_max"] = (float(wave[high]), node, float(waves.time[high]))
        if wave[low] < extremes["node_v_min"][0]:
            extremes["node_v_min"] = (float(wave[low]), node, float(waves.time[low]))
    return extremes


def check_extremes(extremes):
    value, node, time = extremes["node_v_max"]
    if value > NODE_V_HIGH:
        raise StressError(f"{node} reaches {value:.4g} V at {time * 1e6:.3f} us, above {NODE_V_HIGH:g} V")
    value, node, time = extremes["node_v_min"]
    if value < NODE_V_LOW:
        raise StressError(f"{node} reaches {value:.4g} V at {time * 1e6:.3f} us, below {NODE_V_LOW:g} V")


def report_extremes(extremes, out=None):
    out = out or sys.stdout
    for name, (value, node, time) in extremes.items():
        print(f"{name} = {value:.4f}", file=out)
    for name, (value, node, time) in extremes.items():
        print(f"# {name} {value:.3f} V at {node} at {time * 1e6:.3f} us", file=out)


def crossing(time, wave, level, after=0.0):
    """First time after 'after' at which wave rises through level, interpolated; None if it never does."""
    start = numpy.searchsorted(time, after)
    below = wave[start:] < level
    rises = numpy.nonzero(below[:-1] & ~below[1:])[0]
    if rises.size == 0:
        return None
    index = start + rises[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def restart_time(waves, enable, vhv, threshold, level=7.6):
    """From the second rising edge of enable to the next rise of vhv through level, in seconds."""
    first = crossing(waves.time, waves(enable), threshold)
    if first is None:
        raise StressError(f"{enable} never rises")
    falls = numpy.nonzero((waves(enable)[:-1] >= threshold) & (waves(enable)[1:] < threshold))[0]
    falls = falls[waves.time[falls] > first]
    if falls.size == 0:
        raise StressError(f"{enable} never falls after its first rise")
    second = crossing(waves.time, waves(enable), threshold, waves.time[falls[0]])
    if second is None:
        raise StressError(f"{enable} never rises again")
    done = crossing(waves.time, waves(vhv), level, second)
    return None if done is None else done - second


def report(worst, out=None):
    out = out or sys.stdout
    for name in FIGURES:
        value, path, time = worst[name]
        print(f"{name} = {value:.4f}", file=out)
    for name in FIGURES:
        value, path, time = worst[name]
        print(f"# {name} {value:.3f} V set by {path} at {time * 1e6:.3f} us", file=out)


def analyse(netlists, deck, raw):
    body = Path(deck).read_text().split("\n", 1)[-1]
    subckts, top = read_netlist([*(Path(file).read_text() for file in netlists), body])
    devices = flatten(subckts, top)
    return devices, judge(devices, Waves(*read_raw(raw)))


def inline_includes(path):
    """The text of a netlist with each of its .include lines replaced by the file it names."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise StressError(f"{path}: cannot read the include line {line!r}")
            included = Path(path).parent / words[1].strip('"')
            if not included.is_file():
                raise StressError(f"{path}: the included file {included} is missing")
            lines.append(inline_includes(included))
        else:
            lines.append(line)
    return "\n".join(lines)


def deck_lines(text):
    """The stimulus deck less its title, includes and .end; its control block stays."""
    return [line for line in text.split("\n")[1:] if not line.split() or line.split()[0].lower() not in (".include", ".end")]


def deck_nodes(devices):
    return sorted({node for device in devices for node in device.nodes.values() if node != "0"})


def run_bench():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vccd = float(os.environ["SIGNOFF_VCCD"])
    except KeyError as missing:
        raise StressError(f"{missing} is not set: run this through signoff") from None
    top = ROOT / "spice" / "hoylift.spice"
    stimulus = ROOT / "benches" / "stress.sp"
    # ngspice lowers the case of sim_args, so the sequencer is linked in under a plain name
    model = ROOT / "build" / "rtl" / "hoylift_sequencer.vvp"
    if not model.is_file():
        raise StressError(f"{model} is missing: build the RTL first")
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(model)
    top_text = inline_includes(top).replace('"$ROOT/build/rtl/hoylift_sequencer.vvp"', '"./sequencer.vvp"')
    if "./sequencer.vvp" not in top_text:
        raise StressError(f"{top} no longer names the sequencer as expected")
    (folder / "hoylift.spice").write_text(top_text)
    lines = deck_lines(stimulus.read_text())
    if not any(re.match(r"(?i)\s*write\s+stress\.raw\b", line) for line in lines):
        raise StressError(f"{stimulus} does not write stress.raw")
    subckts, instances = read_netlist([netlist.read_text(), top_text, "\n".join(lines)])
    devices = flatten(subckts, instances)
    saves = deck_nodes(devices) + ["vhv", "en"]
    deck = [f"* stress at {os.environ.get('SIGNOFF_CORNER', '?')}", f'.include "{header}"', f'.include "{netlist}"',
            '.include "hoylift.spice"', *lines, *(f".save v({node})" for node in dict.fromkeys(saves)), ".end", ""]
    (folder / "stress_run.sp").write_text("\n".join(deck))
    (folder / ".spiceinit").write_text("set num_threads=1\nset filetype=binary\n")
    raw = folder / "stress.raw"
    raw.unlink(missing_ok=True)
    # the deck's own control block stops the run after the restart and writes the raw file
    with open(folder / "stress_ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "stress_run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "stress_ngspice.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error|interrupted due to error|simulation\(s\) aborted|timestep too small", text):
        raise StressError(f"ngspice failed (exit {done.returncode}); see {folder / 'stress_ngspice.log'}")
    waves = Waves(*read_raw(raw))
    worst = judge(devices, waves)
    report(worst)
    extremes = node_extremes(waves, deck_nodes(devices))
    report_extremes(extremes)
    report_wells(devices, well_forward(devices, waves))
    restart = restart_time(waves, "en", "vhv", vccd / 2)
    if restart is None:
        raise StressError("VHV never reached 7.6 V after the restart")
    print(f"t_restart_us = {restart * 1e6:.4f}")
    judged = [device for device in devices if device.kind != "well"]
    print(f"# {len(judged)} devices judged, {sum(d.kind == 'mim' for d in judged)} of them MIM")
    seconds = re.search(r"Total analysis time \(seconds\) = (\S+)", text)
    points = re.search(r"Transient timepoints = (\d+)", text)
    if seconds and points:
        print(f"# ngspice: {seconds[1]} s of analysis, {points[1]} time points")
    print(f"# run ends at {waves.time[-1] * 1e6:.3f} us")
    raw.unlink()
    check_extremes(extremes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="peak device stress of a transient")
    commands = parser.add_subparsers(dest="command")
    offline = commands.add_parser("analyse")
    offline.add_argument("--netlist", nargs="*", default=[])
    offline.add_argument("--deck", required=True)
    offline.add_argument("--raw", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "analyse":
            devices, worst = analyse(args.netlist, args.deck, args.raw)
            report(worst)
            waves = Waves(*read_raw(args.raw))
            extremes = node_extremes(waves, deck_nodes(devices))
            report_extremes(extremes)
            report_wells(devices, well_forward(devices, waves))
            check_extremes(extremes)
        else:
            run_bench()
    except (StressError, OSError, ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
