import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from stress import Waves  # noqa: E402

SLOT = 25e-9
STEP = 0.1e-9


def known_charge(level):
    return 3e-12 * (1 - level / 16)


def pump_waves(charge_a, charge_b, sign=1.0, cap=25e-12):
    """A synthetic pump run: PH1 and PH2 commands from 0.5 us, each phase 1 ns behind its command,
    a 10 ns half-sine current from branch A on PH1 and B on PH2 that carries the charge of the
    branch's curve at VHV before the event, and VHV integrating both into cap."""
    time = numpy.arange(0, 3e-6, STEP)
    first = 0.5e-6
    events = int((time[-1] - first) / SLOT) - 1
    pulse = numpy.sin(numpy.pi * numpy.arange(0, 10e-9, STEP) / 10e-9)
    pulse /= pulse.sum() * STEP
    currents = {"a": numpy.zeros_like(time), "b": numpy.zeros_like(time)}
    level = 0.0
    for index in range(events):
        branch = "a" if index % 2 == 0 else "b"
        amount = (charge_a if branch == "a" else charge_b)(level)
        start = int(round((first + index * SLOT + 2e-9) / STEP))
        currents[branch][start:start + pulse.size] += sign * amount * pulse
        level += sign * amount / cap
    vhv = numpy.cumsum(currents["a"] + currents["b"]) * STEP / cap
    slot = numpy.floor((time - first) / SLOT + 1e-6).astype(int)
    within = time - first - slot * SLOT
    commands = [numpy.where((slot >= 0) & (slot % 2 == phase) & (within < 20e-9), 3.3, 0.0) for phase in (0, 1)]
    phases = [numpy.interp(time - 1e-9, time, command) for command in commands]
    names = ["time", "v(vhv)", "i(vprobe_a)", "i(vprobe_b)", "v(cmd1)", "v(cmd2)", "v(ph1)", "v(ph2)"]
    table = numpy.column_stack([time, vhv, currents["a"], currents["b"], *commands, *phases])
    return Waves(names, table)


def test_pump_curves_give_back_the_known_charge():
    waves = pump_waves(known_charge, lambda level: 0.5 * known_charge(level))
    result = model.pump_params(waves, 3.3)
    for branch, scale in (("a", 1.0), ("b", 0.5)):
        grid, charges = result[f"pump_{branch}"]
        assert grid[0] == 0.0 and grid[1] == pytest.approx(0.5)
        assert grid[-1] > 5.0
        assert numpy.allclose(charges, scale * known_charge(grid), rtol=0.02)
    assert result["driver_delay"] == pytest.approx(1e-9, abs=0.05e-9)


def test_pump_charge_of_the_wrong_sign_fails():
    with pytest.raises(model.ModelError):
        model.pump_params(pump_waves(known_charge, known_charge, sign=-1.0), 3.3)


def test_pump_run_without_commands_fails():
    waves = pump_waves(known_charge, known_charge)
    waves.table[:, waves.index["cmd1"]] = 0.0
    with pytest.raises(model.ModelError):
        model.pump_params(waves, 3.3)


def test_charge_curve_interpolates_on_the_grid():
    grid, charges = model.charge_curve([0.0, 1.0, 2.2], [2.0, 1.0, 0.4], step=0.5)
    assert list(grid) == [0.0, 0.5, 1.0, 1.5, 2.0]
    assert charges == pytest.approx([2.0, 1.5, 1.0, 0.75, 0.5])


@pytest.mark.parametrize("levels, charges", [
    ([0.0, 1.0, 0.9], [1.0, 1.0, 1.0]),
    ([0.0, 1.0], [1.0, -0.1]),
    ([0.0], [1.0]),
    ([0.0, 1.0], [1.0]),
    ([0.0, float("nan")], [1.0, 1.0]),
    ([0.0, 0.3], [1.0, 1.0]),
])
def test_charge_curve_refuses_bad_events(levels, charges):
    with pytest.raises(model.ModelError):
        model.charge_curve(levels, charges)


def test_event_charges_integrates_each_period():
    time = numpy.arange(0, 1e-6, STEP)
    current = numpy.full_like(time, 40e-6)
    levels, charges = model.event_charges(time, current, time * 1e6, 0.1e-6, 50e-9, 0.5e-6)
    assert charges == pytest.approx(numpy.full(levels.size, 2e-12))
    assert levels[:2] == pytest.approx([0.1, 0.15])


def test_trip_offset_is_between_last_low_and_first_high():
    differences = numpy.linspace(-5e-3, 5e-3, 41)
    offset, at = model.trip_offset(numpy.arange(41.0), differences, differences > 1.1e-3)
    assert offset == pytest.approx(1.125e-3)
    assert at == 25.0
    offset, at = model.trip_offset(numpy.arange(41.0), differences, differences > -2.1e-3)
    assert offset == pytest.approx(-2.125e-3)


def test_trip_offset_fails_without_a_change_or_with_the_sense_swapped():
    differences = numpy.linspace(-5e-3, 5e-3, 41)
    with pytest.raises(model.ModelError):
        model.trip_offset(numpy.arange(41.0), differences, differences < 1e-3)
    with pytest.raises(model.ModelError):
        model.trip_offset(numpy.arange(41.0), differences, numpy.zeros(41, dtype=bool))
    with pytest.raises(model.ModelError):
        model.trip_offset(numpy.arange(40.0), differences, differences > 0)


def test_largest_delay_in_either_order():
    assert model.largest(model.delays([0.0, 25.0], [2.0, 29.0], 10.0), "delay") == 4.0
    assert model.largest(model.delays([0.0, 25.0], [4.0, 27.0], 10.0), "delay") == 4.0
    with pytest.raises(model.ModelError):
        model.largest(model.delays([0.0], [20.0], 10.0), "delay")


def test_median_delay_needs_a_measurement():
    assert model.middle([3.0, 1.0, 2.0], "delay") == 2.0
    with pytest.raises(model.ModelError):
        model.middle([], "delay")


def test_capacitance_of_a_ramp_with_a_resistor():
    time = numpy.arange(0, 3e-6, 1e-9)
    vhv = numpy.clip((time - 0.5e-6) * 4e6, 0, 8.0)
    current = vhv / 5e6 + 6e-12 * numpy.gradient(vhv, time)
    cap = model.capacitance(time, current, vhv, 1.0e-6, 2.2e-6, 5e6)
    assert cap == pytest.approx(6e-12, rel=0.01)
    with pytest.raises(model.ModelError):
        model.capacitance(time, current, vhv, 2.6e-6, 2.9e-6, 5e6)


def test_agreement_is_positive_either_way():
    assert model.agreement_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.agreement_pct(1.8, 2.0) == pytest.approx(10.0)
    for model_time, transistors in ((0.0, 2.0), (2.0, 0.0), (float("nan"), 2.0), (2.0, -1.0)):
        with pytest.raises(model.ModelError):
            model.agreement_pct(model_time, transistors)


def test_startup_time_from_enable_to_the_level():
    time = numpy.linspace(0, 4e-6, 4001)
    enable = numpy.where(time >= 0.5e-6, 1.8, 0.0)
    vhv = numpy.clip((time - 1e-6) * 4e6, 0, 8.0)
    up, start = model.startup_time(time, vhv, enable, 0.9)
    assert up == pytest.approx(1e-6 + 7.6 / 4e6 - 0.5e-6, abs=2e-9)
    with pytest.raises(model.ModelError):
        model.startup_time(time, vhv * 0.9, enable, 0.9)


def test_trace_reading(tmp_path):
    good = tmp_path / "trace.txt"
    good.write_text("time_ns vhv vout ready fault\n0 0 0 x x\n5 0.1 0 0 0\n")
    time, vhv = model.read_trace(good)
    assert time == pytest.approx([0.0, 5e-9]) and vhv == pytest.approx([0.0, 0.1])
    for text in ("time_ns vhv\n0 0\n5 abc\n", "0 0\n5 0.1\n", "time_ns vhv\n0 0\n", "time_ns vhv\n5 0\n0 1\n"):
        good.write_text(text)
        with pytest.raises(model.ModelError):
            model.read_trace(good)
    with pytest.raises(model.ModelError):
        model.read_trace(tmp_path / "none.txt")


def test_top_stimulus_keeps_the_timing_and_holds_prog_low():
    lines, timing, tmax = model.top_stimulus((ROOT / "benches" / "top.sp").read_text())
    assert timing == pytest.approx({"t_ramp": 0.3e-6, "t_rst": 0.4e-6, "t_en": 0.5e-6})
    assert tmax == "2n"
    assert "vprog prog_s 0 0" in lines and not any(line.startswith("bprog") for line in lines)
    with pytest.raises(model.ModelError):
        model.top_stimulus("title\n.param t_ramp=1u\n")


def test_parameter_file_reads_back_in_the_model(tmp_path):
    grid = numpy.array([0.0, 4.0, 8.0])
    params = {"pump_a": (grid, grid * 0 + 1e-12), "pump_b": (grid, grid * 0 + 2e-12)}
    params.update({name: 1.0 for name in model.SCALARS})
    text = model.parameter_text(params, "tt")
    assert text.startswith("# generated by benches/model.py")
    assert "pump_b_charge_pc 2.00000 2.00000 2.00000" in text
    assert all(any(line.split()[0] == name for line in text.split("\n")[1:] if line) for name in model.SCALARS)


def test_spice_numbers():
    assert model.spice_number("0.5u") == pytest.approx(0.5e-6)
    assert model.spice_number("2n") == pytest.approx(2e-9)
    with pytest.raises(model.ModelError):
        model.spice_number("fast")
