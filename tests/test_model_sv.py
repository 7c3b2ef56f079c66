import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params_tt.txt"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path), *(str(ROOT / source) for source in model.MODEL_SOURCES)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return path


def simulate(binary, params, folder, stop_ns=6000, vref=1.2):
    trace = folder / "trace.txt"
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", "+rst_ns=400", "+en_ns=500",
                           f"+stop_ns={stop_ns}", f"+vref={vref}", f"+trace={trace}"], capture_output=True, text=True)
    return done, trace


def flat_params(folder, charge_pc=1.0, **changes):
    values = {"phase_delay_ns": 5, "sample_delay_ns": 10, "decision_delay_ns": 2, "divider_ratio": 0.15,
              "comparator_offset_mv": 0, "vhv_load_mohm": 1e5, "vhv_extra_cap_pf": 0, "switch_on_ohm": 400,
              "switch_delay_ns": 2, "ground_ohm": 2000}
    values.update(changes)
    lines = ["# flat charge curve", "pump_a_vhv 0 20", f"pump_a_charge_pc {charge_pc} {charge_pc}",
             "pump_b_vhv 0 20", f"pump_b_charge_pc {charge_pc} {charge_pc}"]
    lines += [f"{name} {value}" for name, value in values.items()]
    path = folder / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_startup(charge_pc):
    """EN to 7.6 V for a flat charge into 20 pF and the fading 10 uA sink. PUMP_EN comes two cycles
    after EN and ARM with it, the first sample after ARM is low, and the slot after it fires, 5 ns
    into the slot: 130 ns from EN to the first event."""
    level, events = 0.0, 0
    while True:
        level += charge_pc / 20.0
        events += 1
        if level >= 7.6:
            return 130e-9 + (events - 1) * 25e-9
        for _ in range(25):
            level -= 1e-3 * min(10.0, 10.0 * level / 0.5) / 20.0


@pytest.mark.parametrize("charge_pc", [1.0, 2.0])
def test_flat_charge_gives_the_known_startup(binary, tmp_path, charge_pc):
    done, trace = simulate(binary, flat_params(tmp_path, charge_pc=charge_pc), tmp_path)
    assert done.returncode == 0 and "FATAL" not in done.stdout, done.stdout
    time, vhv = model.read_trace(trace)
    up = model.level_time(time, vhv, 7.6, 0.5e-6) - 0.5005e-6
    assert up == pytest.approx(expected_startup(charge_pc), abs=6e-9)


def test_regulates_at_the_trip_and_raises_ready(binary, tmp_path):
    params = flat_params(tmp_path, charge_pc=1.0, comparator_offset_mv=3.0)
    done, trace = simulate(binary, params, tmp_path, stop_ns=9000)
    lines = trace.read_text().split("\n")[1:]
    rows = [line.split() for line in lines if line]
    late = numpy.array([float(row[1]) for row in rows if float(row[0]) > 7000])
    trip = (1.2 + 3e-3) / 0.15
    assert late.min() > trip - 0.1 and late.max() < trip + 0.1
    assert rows[-1][3] == "1" and rows[-1][4] == "0"


def test_no_reference_times_out(binary, tmp_path):
    done, trace = simulate(binary, flat_params(tmp_path), tmp_path, stop_ns=27000, vref=0.0)
    last = trace.read_text().split("\n")[-2].split()
    assert float(last[1]) < 0.1 and last[3:] == ["0", "1"]


def test_the_case_file_loads(binary, tmp_path):
    assert CASE.read_text().startswith("# ")
    done, trace = simulate(binary, CASE, tmp_path, stop_ns=1000)
    assert done.returncode == 0 and "FATAL" not in done.stdout, done.stdout


@pytest.mark.parametrize("replace, line", [
    (False, "nonsense 1"), (False, "divider_ratio 0.15"), (True, "pump_a_vhv 0 1.x"), (True, "switch_on_ohm"),
    (True, "switch_on_ohm 1 2"), (True, "sample_delay_ns 30"), (True, "divider_ratio -0.15"),
    (True, "pump_a_vhv 0 20 10"), (True, "pump_a_charge_pc -1 1"),
])
def test_bad_parameter_files_stop_the_model(binary, tmp_path, replace, line):
    name = line.split()[0]
    lines = [kept for kept in flat_params(tmp_path).read_text().split("\n") if not replace or kept.split()[:1] != [name]]
    path = tmp_path / "bad.txt"
    path.write_text("\n".join([*lines, line]) + "\n")
    done, trace = simulate(binary, path, tmp_path, stop_ns=100)
    assert done.returncode != 0 and "FATAL" in done.stdout + done.stderr


def test_missing_parameter_or_file_stops_the_model(binary, tmp_path):
    lines = [line for line in flat_params(tmp_path).read_text().split("\n") if not line.startswith("ground_ohm")]
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines) + "\n")
    for params in (path, tmp_path / "none.txt"):
        done, trace = simulate(binary, params, tmp_path, stop_ns=100)
        assert done.returncode != 0 and "FATAL" in done.stdout + done.stderr
