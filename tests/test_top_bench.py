import dataclasses
import re
from pathlib import Path

import pytest

from deck_values import run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = (ROOT / "benches" / "top.sp").read_text()
MICRO = 1e-6


def bench_params():
    found = {}
    for line in BENCH.split("\n"):
        if line.startswith(".param"):
            found |= {name: float(value) * MICRO for name, value in re.findall(r"(\w+)=([\d.]+)u\b", line)}
    return found


PARAMS = bench_params()


@dataclasses.dataclass
class Scenario:
    """Known waveforms placed from the bench's own window settings. Times in seconds."""

    t_en: float = 0.1e-6
    t_full: float = 4.1e-6  # VHV reaches 8.0 V on a straight ramp from EN
    ready_after: float = 0.2e-6  # READY rises this long after t_full
    switch: float = 1.0e-6  # PROG at the pin to VOUT at 7.6 V
    open_pp: float = 0.12
    closed_pp: float = 0.2
    after_level: float = 8.05
    fault_level: float = 0.0
    ready: bool = True
    output: bool = True

    @property
    def t_ready(self):
        return self.t_full + self.ready_after

    @property
    def t_prog(self):
        # READY crosses half of VCCD halfway up its 1 ns edge
        return self.t_ready + 0.5e-9 + PARAMS["open_settle"] + PARAMS["open_length"]

    @property
    def open_window(self):
        start = self.t_ready + 0.5e-9 + PARAMS["open_settle"]
        return start, start + PARAMS["open_length"]

    @property
    def t_vout(self):
        return self.t_prog + self.switch

    @property
    def closed_window(self):
        start = self.t_vout + PARAMS["closed_settle"]
        return start, start + PARAMS["closed_length"]

    @property
    def t_off(self):
        return self.closed_window[1]

    @property
    def after_window(self):
        start = self.t_off + PARAMS["after_settle"]
        return start, start + PARAMS["after_length"]

    def waves(self):
        end = PARAMS["t_hard_end"]
        en = [(0, 0), (self.t_en, 0), (self.t_en + 1e-9, 1.8)]
        vhv = [(0, 0), (self.t_en, 0), (self.t_full, 8.0)]
        vout = [(0, 0)]
        gp = [(0, 0), (self.t_en, 0), (self.t_full, 7.9)]
        ready = [(0, 0)]
        fault = [(0, 0)]
        if self.ready:
            # a triangle over the middle 60 % of the open window
            start, stop = self.open_window
            edge = 0.2 * (stop - start)
            vhv += [(start + edge, 8.0), ((start + stop) / 2, 8.0 + self.open_pp), (stop - edge, 8.0)]
            ready += [(self.t_ready, 0), (self.t_ready + 1e-9, 1.8)]
            # READY drops for a moment at the closing, as ARM clears VHV_OK
            ready += [(self.t_prog + 0.1e-6, 1.8), (self.t_prog + 0.101e-6, 0), (self.t_prog + 0.3e-6, 0), (self.t_prog + 0.301e-6, 1.8)]
            gp += [(self.t_prog + 0.1e-6, 7.9), (self.t_prog + 0.2e-6, 4.0)]
        if self.ready and self.output:
            # charge sharing at the closing, then VHV and VOUT recover together
            closing = [(self.t_prog + 0.1e-6, 0), (self.t_prog + 0.2e-6, 6.5), (self.t_vout, 7.6), (self.t_vout + 0.2e-6, 8.0)]
            vhv += [(self.t_prog + 0.1e-6, 8.0), *closing[1:]]
            vout += closing
            # a triangle over the middle 90 % of the closed window
            start, stop = self.closed_window
            edge = 0.05 * (stop - start)
            vhv += [(start + edge, 8.0), ((start + stop) / 2, 8.0 + self.closed_pp), (stop - edge, 8.0)]
            fault += [(start + edge, 0), (start + edge + 1e-9, self.fault_level)]
            # the switch opens and VHV settles a little higher
            vhv += [(self.t_off + 0.1e-6, 8.0), (self.t_off + 0.2e-6, self.after_level)]
            vout += [(self.t_off + 0.1e-6, 8.0), (self.t_off + 0.2e-6, 0)]
        hold = lambda wave: wave + [(end + 1e-6, wave[-1][1])]
        return {"EN": en, "VHV": hold(vhv), "VOUT": hold(vout), "GP": hold(gp), "READY": hold(ready), "FAULT": hold(fault)}


def run_top_measures(tmp_path, scenario):
    standin = (ROOT / "tests" / "cases" / "top_standin.sp").read_text()
    for name, points in scenario.waves().items():
        standin = standin.replace(f"{name}_PWL", " ".join(f"{time:.6e} {value:.6g}" for time, value in points))
    deck = standin + "\n" + BENCH[BENCH.index("* program command"):]
    return run_deck(tmp_path, deck)


def measured(log, name):
    """A value that the deck measured but does not print as a figure."""
    match = re.search(rf"(?m)^{name}\s+=\s+(\S+)", log)
    return float(match[1])


def check_known_figures(values, scenario):
    assert values["ok"] == 1
    assert values["t_startup_us"] == pytest.approx((scenario.t_full - scenario.t_en) * 0.95 / MICRO, abs=0.01)
    assert values["vhv_peak"] == pytest.approx(8.0 + max(scenario.open_pp, scenario.closed_pp), abs=1e-3)
    assert values["t_switch_us"] == pytest.approx(scenario.switch / MICRO, abs=0.01)
    # the gate trails VHV by 0.1 V, and more at the ripple's peak before PROG
    assert values["sw_vsg_early_max"] == pytest.approx(0.1 + scenario.open_pp, abs=0.005)
    assert values["idd_ma"] == pytest.approx(3.3 + 1.0 + 0.18, abs=0.01)
    assert values["vhv_mean_open"] == pytest.approx(8.0 + 0.3 * scenario.open_pp, abs=2e-3)
    assert values["vhv_mean"] == pytest.approx(8.0 + 0.45 * scenario.closed_pp, abs=2e-3)
    assert values["vhv_mean_after"] == pytest.approx(scenario.after_level, abs=2e-3)
    assert values["ripple_open"] == pytest.approx(scenario.open_pp, abs=1e-3)
    assert values["ripple_closed"] == pytest.approx(scenario.closed_pp, abs=1e-3)


def test_known_figures(tmp_path):
    scenario = Scenario()
    values, log = run_top_measures(tmp_path, scenario)
    check_known_figures(values, scenario)
    # the bench raises PROG a set time after READY
    assert measured(log, "t_prog") == pytest.approx(scenario.t_prog, abs=2e-9)
    # the run ends once the window after the program pulse has closed
    assert "condition met" in log


def test_slow_startup_moves_the_windows(tmp_path):
    # 9 us from EN to 7.6 V
    scenario = Scenario(t_full=0.1e-6 + 9e-6 / 0.95)
    values, _ = run_top_measures(tmp_path, scenario)
    assert values["t_startup_us"] == pytest.approx(9.0, abs=0.01)
    check_known_figures(values, scenario)


def test_slow_switch_moves_the_closed_window(tmp_path):
    scenario = Scenario(switch=2.8e-6)
    values, _ = run_top_measures(tmp_path, scenario)
    check_known_figures(values, scenario)


def test_slow_startup_and_switch_fit_the_run(tmp_path):
    scenario = Scenario(t_full=0.1e-6 + 9.5e-6 / 0.95, ready_after=0.3e-6, switch=2.9e-6)
    values, _ = run_top_measures(tmp_path, scenario)
    check_known_figures(values, scenario)


@pytest.mark.parametrize("open_pp, closed_pp", [(0.12, 0.2), (0.2, 0.12)])
def test_ripple_takes_the_larger_state(tmp_path, open_pp, closed_pp):
    values, _ = run_top_measures(tmp_path, Scenario(open_pp=open_pp, closed_pp=closed_pp))
    assert values["ripple_pp"] == pytest.approx(0.2, abs=1e-3)
    assert values["ripple_open"] == pytest.approx(open_pp, abs=1e-3)
    assert values["ripple_closed"] == pytest.approx(closed_pp, abs=1e-3)


def test_fault_clears_ok(tmp_path):
    values, _ = run_top_measures(tmp_path, Scenario(fault_level=1.8))
    assert values["ok"] == 0
    assert values["vhv_mean"] == pytest.approx(8.0 + 0.45 * 0.2, abs=2e-3)


def test_missing_output_gives_no_switch_time(tmp_path):
    values, log = run_top_measures(tmp_path, Scenario(output=False))
    assert "t_switch_us" not in values
    for name in ("vhv_mean", "ripple_closed", "ripple_pp", "idd_ma", "vhv_mean_after"):
        assert name not in values
    assert values["ok"] == 0
    assert values["ripple_open"] == pytest.approx(0.12, abs=1e-3)
    assert "condition met" not in log


def test_ready_never_rising_opens_no_window(tmp_path):
    values, log = run_top_measures(tmp_path, Scenario(ready=False))
    for name in ("vhv_mean", "vhv_mean_open", "ripple_open", "ripple_closed", "ripple_pp", "idd_ma", "t_switch_us", "vhv_mean_after"):
        assert name not in values
    assert values.get("ok", 0) == 0
    assert values["t_startup_us"] == pytest.approx(3.8, abs=0.01)
    assert values["sw_vsg_early_max"] == pytest.approx(0.1, abs=0.005)
    assert measured(log, "prog_max") == pytest.approx(0, abs=1e-3)


def read_wave_table(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def test_wave_tables_follow_the_nodes(tmp_path):
    scenario = Scenario()
    run_top_measures(tmp_path, scenario)
    waves = read_wave_table(tmp_path / "top_waves.txt")
    assert list(waves) == ["time", "vhv", "vout", "en", "prog", "ready"]
    assert waves["time"][1] - waves["time"][0] == pytest.approx(10e-9, rel=1e-6)
    # halfway up the start-up ramp, and EN high after its edge
    index = round((scenario.t_en + scenario.t_full) / 2 / 10e-9)
    assert waves["vhv"][index] == pytest.approx(4.0 * (waves["time"][index] - scenario.t_en) / ((scenario.t_full - scenario.t_en) / 2), abs=1e-3)
    assert waves["en"][index] == pytest.approx(1.8, abs=1e-6)
    assert max(waves["prog"]) > 1.7
    # the closed window, at its own finer grid, holds the closed triangle
    window = read_wave_table(tmp_path / "top_window.txt")
    assert list(window) == ["time", "vhv", "vout"]
    assert window["time"][0] == pytest.approx(scenario.closed_window[0], abs=1e-12)
    assert window["time"][-1] == pytest.approx(scenario.closed_window[1], abs=1e-12)
    assert len(window["time"]) == round(PARAMS["closed_length"] / 0.5e-9) + 1
    assert max(window["vhv"]) - min(window["vhv"]) == pytest.approx(scenario.closed_pp, abs=1e-3)


def test_no_window_table_without_a_closed_window(tmp_path):
    run_top_measures(tmp_path, Scenario(output=False))
    assert (tmp_path / "top_waves.txt").is_file()
    assert not (tmp_path / "top_window.txt").exists()
