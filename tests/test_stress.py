import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import stress  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write_raw(path, names, rows, binary=True):
    rows = numpy.asarray(rows, dtype=float)
    head = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names) + 1}",
        f"No. Points: {rows.shape[0]}",
        "Variables:",
        "\t0\ttime\ttime",
        *(f"\t{number + 1}\tv({name})\tvoltage" for number, name in enumerate(names)),
    ]
    if binary:
        path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + rows.astype("<f8").tobytes())
    else:
        body = []
        for index, row in enumerate(rows):
            body.append(f"{index}\t{row[0]:.12e}")
            body += [f"\t{value:.12e}" for value in row[1:]]
        path.write_text("\n".join(head) + "\nValues:\n" + "\n".join(body) + "\n")


def waves_of(tmp_path, columns, binary=True):
    names = list(columns)
    time = numpy.linspace(0, 1e-6, len(next(iter(columns.values()))))
    rows = numpy.column_stack([time, *(numpy.asarray(columns[name], dtype=float) for name in names)])
    write_raw(tmp_path / "w.raw", names, rows, binary)
    return stress.Waves(*stress.read_raw(tmp_path / "w.raw"))


def device(kind, path, **nodes):
    return stress.Device(kind, path, nodes)


def test_pmos_source_is_the_higher_diffusion(tmp_path):
    # drain and source trade places halfway; the gate sits 5 V below whichever is higher
    waves = waves_of(tmp_path, {"d": [0, 0, 8, 8], "s": [8, 8, 0, 0], "g": [3, 3, 3, 3], "b": [8, 8, 8, 8]})
    worst = stress.judge([device("pmos", "xp", d="d", g="g", s="s", b="b")], waves)
    assert worst["vgs_max"][0] == pytest.approx(5.0, abs=1e-9)
    assert worst["vds_max"][0] == pytest.approx(8.0, abs=1e-9)
    assert worst["vgd_max"][0] == pytest.approx(3.0, abs=1e-9)
    assert worst["vbs_max"][0] == pytest.approx(0.0, abs=1e-9)
    assert worst["vgb_max"][0] == pytest.approx(5.0, abs=1e-9)


def test_nmos_source_is_the_lower_diffusion(tmp_path):
    # as drawn the source is at 6 V, but the drain at 1 V is the source of the instant
    waves = waves_of(tmp_path, {"d": [1, 1], "s": [6, 6], "g": [4.5, 4.5], "b": [0, 0]})
    worst = stress.judge([device("nmos", "xn", d="d", g="g", s="s", b="b")], waves)
    assert worst["vgs_max"][0] == pytest.approx(3.5, abs=1e-9)
    assert worst["vgd_max"][0] == pytest.approx(1.5, abs=1e-9)
    assert worst["vbs_max"][0] == pytest.approx(1.0, abs=1e-9)


def test_ground_node_reads_zero(tmp_path):
    waves = waves_of(tmp_path, {"g": [0, 2.5, 0]})
    worst = stress.judge([device("nmos", "xn", d="0", g="g", s="0", b="0")], waves)
    assert worst["vgs_max"] == (pytest.approx(2.5), "xn", pytest.approx(0.5e-6))


@pytest.mark.parametrize("order", [("xc_small", "xc_big"), ("xc_big", "xc_small")])
def test_worst_mim_in_either_order(tmp_path, order):
    waves = waves_of(tmp_path, {"a": [0, 3.0, 0], "b": [0, 0, 4.5], "z": [0, 0, 0]})
    nodes = {"xc_small": "a", "xc_big": "b"}
    devices = [device("mim", name, c0=nodes[name], c1="z") for name in order]
    value, path, _ = stress.judge(devices, waves)["mim_v_max"]
    assert (value, path) == (pytest.approx(4.5), "xc_big")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_vgs_in_either_order(tmp_path, order):
    waves = waves_of(tmp_path, {"g1": [0, 2.0], "g2": [0, 5.2], "h": [3.3, 3.3]})
    devices = [device("pmos", "xlow", d="0", g="g1", s="h", b="h"), device("pmos", "xhigh", d="0", g="g2", s="0", b="0")]
    devices = [devices[index] for index in order]
    value, path, _ = stress.judge(devices, waves)["vgs_max"]
    assert (value, path) == (pytest.approx(5.2), "xhigh")


def test_ascii_and_binary_raw_agree(tmp_path):
    rows = [[0, 1.0, 2.0], [1e-9, 1.5, -2.0], [2e-9, 0.25, 7.0]]
    write_raw(tmp_path / "b.raw", ["x", "y"], rows, binary=True)
    write_raw(tmp_path / "a.raw", ["x", "y"], rows, binary=False)
    names_b, table_b = stress.read_raw(tmp_path / "b.raw")
    names_a, table_a = stress.read_raw(tmp_path / "a.raw")
    assert names_a == names_b == ["time", "v(x)", "v(y)"]
    assert numpy.allclose(table_a, rows) and numpy.allclose(table_b, rows)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "none.raw")


def test_cut_raw_fails(tmp_path):
    write_raw(tmp_path / "w.raw", ["x"], [[0, 1], [1e-9, 2], [2e-9, 3]])
    data = (tmp_path / "w.raw").read_bytes()
    (tmp_path / "w.raw").write_bytes(data[:-12])
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "w.raw")


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "w.raw").write_text("Title: x\nNo. Variables: two\n")
    with pytest.raises((stress.StressError, ValueError)):
        stress.read_raw(tmp_path / "w.raw")


def test_missing_node_fails(tmp_path):
    waves = waves_of(tmp_path, {"g": [0, 1]})
    with pytest.raises(stress.StressError):
        stress.judge([device("nmos", "xn", d="lost", g="g", s="0", b="0")], waves)


def test_no_devices_fails(tmp_path):
    waves = waves_of(tmp_path, {"g": [0, 1]})
    with pytest.raises(stress.StressError):
        stress.judge([], waves)


def test_flatten_names_nodes_as_ngspice_does():
    netlist = """
.subckt leaf a b vss
xm1 a b n1 vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad='w*0.29'
xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
xr1 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=10
.ends
.subckt mid p q vss
xl1 p inner vss leaf
xl2 inner q vss leaf
.ends
"""
    subckts, top = stress.read_netlist([netlist, "xdut in out 0 mid\n"])
    devices = stress.flatten(subckts, top)
    found = {(d.kind, d.path): d.nodes for d in devices}
    assert found[("nmos", "xdut.xl1.xm1")] == {"d": "in", "g": "xdut.inner", "s": "xdut.xl1.n1", "b": "0"}
    assert found[("mim", "xdut.xl2.xc1")] == {"c0": "xdut.xl2.n1", "c1": "0"}
    assert len(devices) == 4


def test_unknown_subcircuit_fails():
    subckts, top = stress.read_netlist(["xdut a b mystery\n"])
    with pytest.raises(stress.StressError):
        stress.flatten(subckts, top)


def test_port_count_mismatch_fails():
    subckts, top = stress.read_netlist([".subckt leaf a b\n.ends\n", "xdut a leaf\n"])
    with pytest.raises(stress.StressError):
        stress.flatten(subckts, top)


def test_crossing_of_a_known_ramp():
    time = numpy.linspace(0, 10e-6, 1001)
    wave = time * 1e6  # 1 V/us
    assert stress.crossing(time, wave, 7.6) == pytest.approx(7.6e-6, rel=1e-6)
    assert stress.crossing(time, wave, 7.6, after=8e-6) is None
    assert stress.crossing(time, -wave, -7.6) is None


def test_restart_time_from_the_second_enable(tmp_path):
    time = numpy.linspace(0, 40e-6, 4001)
    enable = numpy.where((time > 1e-6) & (time < 10e-6) | (time > 20e-6), 1.8, 0.0)
    vhv = numpy.clip((time - 1e-6) * 2e6, 0, 8) * (time < 10e-6) + numpy.clip((time - 20e-6) * 1e6, 0, 8) * (time >= 20e-6)
    rows = numpy.column_stack([time, enable, vhv])
    write_raw(tmp_path / "w.raw", ["en", "vhv"], rows)
    waves = stress.Waves(*stress.read_raw(tmp_path / "w.raw"))
    assert stress.restart_time(waves, "en", "vhv", 0.9) == pytest.approx(7.6e-6, abs=0.02e-6)


def test_known_stress_through_ngspice(tmp_path):
    # a PMOS whose gate steps 4.2 V below its higher diffusion, and a MIM charged to 3.3 V
    deck = (CASES / "stress_devices.sp").read_text().replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset filetype=binary\n")
    done = subprocess.run(["ngspice", "-b", "-r", "run.raw", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    devices, worst = stress.analyse([], tmp_path / "deck.sp", tmp_path / "run.raw")
    assert len(devices) == 2
    assert worst["vgs_max"][:2] == (pytest.approx(4.2, abs=0.01), "xp1")
    assert worst["vds_max"][0] == pytest.approx(6.0, abs=0.01)
    assert worst["mim_v_max"][:2] == (pytest.approx(3.3, abs=0.01), "xc1")


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_node_extremes_in_either_order(tmp_path, order):
    waves = waves_of(tmp_path, {"a": [0, 8.1, 3.3], "b": [0, -0.4, 1.0], "c": [3.3, 3.3, 9.2]})
    extremes = stress.node_extremes(waves, list(order))
    assert extremes["node_v_max"] == (pytest.approx(9.2), "c", pytest.approx(1e-6))
    assert extremes["node_v_min"] == (pytest.approx(-0.4), "b", pytest.approx(0.5e-6))


def test_node_extremes_within_the_supplies_pass(tmp_path):
    waves = waves_of(tmp_path, {"a": [0, 19.5], "b": [-1.9, 0]})
    stress.check_extremes(stress.node_extremes(waves, ["a", "b"]))


@pytest.mark.parametrize("column, level", [("a", 20.5), ("b", -2.5)])
def test_node_far_outside_fails(tmp_path, column, level):
    columns = {"a": [0, 8.0], "b": [0, 0]}
    columns[column] = [0, level]
    waves = waves_of(tmp_path, columns)
    with pytest.raises(stress.StressError, match=column):
        stress.check_extremes(stress.node_extremes(waves, ["a", "b"]))


def test_node_extremes_of_a_missing_node_fail(tmp_path):
    waves = waves_of(tmp_path, {"a": [0, 1]})
    with pytest.raises(stress.StressError):
        stress.node_extremes(waves, ["a", "lost"])
    with pytest.raises(stress.StressError):
        stress.node_extremes(waves, [])


def analyse_case(tmp_path, gate, binary=True):
    netlist = "xn1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1\nxd1 0 d sky130_fd_pr__model__parasitic__diode_pd2nw area=1 perim=4\n"
    (tmp_path / "deck.sp").write_text(f"case\n{netlist}.end\n")
    rows = numpy.column_stack([numpy.linspace(0, 1e-6, len(gate)), numpy.full(len(gate), 3.3), gate])
    write_raw(tmp_path / "w.raw", ["d", "g"], rows, binary)
    return ["analyse", "--netlist", "--deck", str(tmp_path / "deck.sp"), "--raw", str(tmp_path / "w.raw")]


def test_analyse_prints_node_extremes(tmp_path, capsys):
    assert stress.main(analyse_case(tmp_path, [0, 4.4, -0.3])) == 0
    out = capsys.readouterr().out
    assert "node_v_max = 4.4000" in out and "node_v_min = -0.3000" in out
    assert "# node_v_max 4.400 V at g" in out


def test_analyse_fails_on_a_node_far_outside(tmp_path, capsys):
    assert stress.main(analyse_case(tmp_path, [0, 590261.0, 0])) == 1
    assert "g reaches" in capsys.readouterr().err


def test_analyse_fails_on_a_garbled_raw(tmp_path):
    args = analyse_case(tmp_path, [0, 1.0, 0], binary=False)
    (tmp_path / "w.raw").write_text((tmp_path / "w.raw").read_text().replace("Values:", "Values:\n0 x y"))
    assert stress.main(args) == 1


def test_stimulus_keeps_its_control_block():
    lines = stress.deck_lines((ROOT / "benches" / "stress.sp").read_text())
    words = [line.split()[0].lower() for line in lines if line.split()]
    assert ".control" in words and ".endc" in words and ".end" not in words and ".include" not in words
    assert any(line.strip() == "write stress.raw" for line in lines)


def test_includes_are_inlined(tmp_path):
    (tmp_path / "loads.spice").write_text(".subckt loads a b\nc1 a b 1f\n.ends loads")
    (tmp_path / "top.spice").write_text("* top\n.include loads.spice\nx1 n1 0 loads")
    text = stress.inline_includes(tmp_path / "top.spice")
    assert ".subckt loads a b" in text and ".include" not in text
    subckts, instances = stress.read_netlist([text])
    assert "loads" in subckts


def test_missing_include_fails(tmp_path):
    (tmp_path / "top.spice").write_text("* top\n.include gone.spice\n")
    with pytest.raises(stress.StressError):
        stress.inline_includes(tmp_path / "top.spice")


WELL_CASE = {
    "ph1": [0, 2.7, -1.2, 2.7],
    "ph2": [0, 0, 2.7, 0],
    "vddio": [0, 2.7, 2.7, 2.7],
    "vhv": [0, 8.0, 8.0, 8.0],
    "vfb": [0, -1.5, 1.2, 1.2],
    "gp": [0, 8.0, 8.0, 8.0],
    "vout": [0, 0, -0.2, 7.9],
    "xstage.well1": [0, 3.0, -0.07, 3.5],
    "xstage.n1": [0, 2.0, -0.94, 3.0],
    "xstage.lw2": [0, 2.5, 2.5, 2.5],
}


def case_devices():
    text = (CASES / "stress_wells.sp").read_text().split("\n", 1)[1]
    return stress.flatten(*stress.read_netlist([text]))


def diodes(*wells):
    lines = [f"xd{well} 0 {well} sky130_fd_pr__model__parasitic__diode_pd2nw area=1 perim=4" for well in wells]
    return stress.flatten(*stress.read_netlist(["\n".join(lines)]))


def test_wells_found_from_the_netlist():
    # the phases and the divider tap go below ground too, but carry no n-well
    wells = stress.well_nodes(case_devices())
    assert set(wells) == {"xstage.well1", "xstage.n1", "xstage.lw2", "vhv", "vout"}
    assert (wells["vhv"], wells["vout"]) == ("xdiv.xr3", "xswitch.dout")


def test_known_well_forward(tmp_path):
    value, node, path, time = stress.well_forward(case_devices(), waves_of(tmp_path, WELL_CASE))
    assert value == pytest.approx(0.94, abs=1e-9)
    assert (node, path) == ("xstage.n1", "xstage.xstage.xd2")
    assert time == pytest.approx(2e-6 / 3)


def test_analyse_prints_well_forward(tmp_path, capsys):
    names = list(WELL_CASE)
    rows = numpy.column_stack([numpy.linspace(0, 1e-6, 4), *(WELL_CASE[name] for name in names)])
    write_raw(tmp_path / "w.raw", names, rows)
    args = ["analyse", "--netlist", "--deck", str(CASES / "stress_wells.sp"), "--raw", str(tmp_path / "w.raw")]
    assert stress.main(args) == 0
    out = capsys.readouterr().out
    assert "well_fwd_max = 0.9400" in out
    assert "# well_fwd_max 0.940 V at xstage.n1 (the well of xstage.xstage.xd2) at 0.667 us, over 5 n-well nodes" in out


@pytest.mark.parametrize("order", [("wa", "wb"), ("wb", "wa")])
def test_worst_well_in_either_order(tmp_path, order):
    waves = waves_of(tmp_path, {"wa": [0, -0.2, 1.0], "wb": [0, 1.0, -0.6]})
    value, node, _, time = stress.well_forward(diodes(*order), waves)
    assert (value, node, time) == (pytest.approx(0.6), "wb", pytest.approx(1e-6))


def test_well_above_the_substrate_is_no_forward_bias(tmp_path):
    waves = waves_of(tmp_path, {"wa": [0, 5.0, 5.0], "wb": [0, -0.1, 0.3]})
    assert stress.well_forward(diodes("wa", "wb"), waves)[:2] == (pytest.approx(0.1), "wb")
    waves = waves_of(tmp_path, {"wa": [0.5, 5.0, 5.0], "wb": [0.8, 0.5, 0.6]})
    assert stress.well_forward(diodes("wa", "wb"), waves)[0] == pytest.approx(-0.5)


@pytest.mark.parametrize("scale", [1, 2])
def test_well_forward_scales_with_the_well(tmp_path, scale):
    waves = waves_of(tmp_path, {"wa": [0, -0.35 * scale, 0.2]})
    assert stress.well_forward(diodes("wa"), waves)[0] == pytest.approx(0.35 * scale, abs=1e-9)


def test_missing_well_node_fails(tmp_path):
    netlist = "xr1 a b wr sky130_fd_pr__res_xhigh_po_0p69 l=10\nxd1 0 wa sky130_fd_pr__model__parasitic__diode_pd2nw area=1"
    devices = stress.flatten(*stress.read_netlist([netlist]))
    waves = waves_of(tmp_path, {"a": [0, 1], "b": [0, 1], "wa": [0, -0.1]})
    with pytest.raises(stress.StressError, match="wr"):
        stress.well_forward(devices, waves)


def test_no_well_fails(tmp_path):
    devices = stress.flatten(*stress.read_netlist(["xr1 a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=10"]))
    with pytest.raises(stress.StressError):
        stress.well_forward(devices, waves_of(tmp_path, {"a": [0, 1], "b": [0, 1]}))
