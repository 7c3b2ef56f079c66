import re
from pathlib import Path

import pytest

from deck_values import run_deck

ROOT = Path(__file__).resolve().parent.parent
BENCH = (ROOT / "benches" / "phase_driver.sp").read_text()
NANO = 1e-9
VDD = 3.3


def bench_param(name):
    match = re.search(rf"\b{name}=([\d.]+)(u|n)?\b", BENCH)
    scale = {"u": 1e-6, "n": 1e-9, None: 1.0}[match[2]]
    return float(match[1]) * scale


PERIOD = bench_param("period")
T_START = bench_param("t_start")
EDGES = int(bench_param("edges"))


def waves(rise=2 * NANO, fall=1 * NANO, slow_rise=None, slow_fall=None, lift=0.33, stop_after=None):
    """OUT high for half of each period with straight edges of the given 0-to-100 % times; PH2
    rises 2 ns after OUT falls and lifts OUT by `lift` volts at its mid point. slow_rise and
    slow_fall are (edge number counted from T_START, 0-to-100 % time)."""
    out = [(0, 0)]
    ph2 = [(0, 0)]
    count = int((T_START + (EDGES + 2) * PERIOD) / PERIOD)
    first = int(T_START / PERIOD) + 1
    for index in range(count):
        start = index * PERIOD + 5 * NANO
        if stop_after is not None and index - first >= stop_after:
            break
        this_rise = rise
        this_fall = fall
        if slow_rise and index - first == slow_rise[0]:
            this_rise = slow_rise[1]
        if slow_fall and index - first == slow_fall[0]:
            this_fall = slow_fall[1]
        up_end = start + this_rise
        down = start + 23 * NANO
        down_end = down + this_fall
        other = down_end + 2 * NANO
        out += [(start, 0), (up_end, VDD), (down, VDD), (down_end, 0)]
        out += [(other, 0), (other + 0.5 * NANO, lift), (other + 1.5 * NANO, 0)]
        ph2 += [(other - 0.1 * NANO, 0), (other + 1 * NANO, VDD), (other + 20 * NANO, VDD), (other + 21 * NANO, 0)]
    end = T_START + (EDGES + 3) * PERIOD
    out.append((end, out[-1][1]))
    ph2.append((end, ph2[-1][1]))
    return out, ph2


def run_measures(tmp_path, out, ph2):
    standin = (ROOT / "tests" / "cases" / "phase_driver_standin.sp").read_text()
    pwl = lambda wave: " ".join(f"{time:.6e} {value:.6g}" for time, value in wave)
    standin = standin.replace("OUT_PWL", pwl(out)).replace("PH2_PWL", pwl(ph2))
    params = "\n".join(line for line in BENCH.split("\n") if line.startswith((".param", ".csparam")))
    deck = standin + params + "\n.tran 0.05n {t_stop} 0 0.05n\n" + BENCH[BENCH.index(".control"):]
    return run_deck(tmp_path, deck)


def test_known_figures(tmp_path):
    values, _ = run_measures(tmp_path, *waves())
    assert values["t_rise_ns"] == pytest.approx(1.6, abs=0.02)
    assert values["t_fall_ns"] == pytest.approx(0.8, abs=0.02)
    assert values["idd_ua"] == pytest.approx(500, rel=0.01)
    # 2 mA for 10 ns of every 50 ns leaves the driver; the 1 mA coming back is not counted
    assert values["idd_cross_ua"] == pytest.approx(500 - 400, abs=5)
    assert values["low_lift_pct"] == pytest.approx(10, abs=0.2)


@pytest.mark.parametrize("position", [0, 6])
def test_slowest_edge_is_taken(tmp_path, position):
    values, _ = run_measures(tmp_path, *waves(slow_rise=(position, 3 * NANO), slow_fall=(9 - position, 1.5 * NANO)))
    assert values["t_rise_ns"] == pytest.approx(2.4, abs=0.02)
    assert values["t_fall_ns"] == pytest.approx(1.2, abs=0.02)


def test_lift_above_ten_percent_is_not_an_edge(tmp_path):
    values, _ = run_measures(tmp_path, *waves(lift=0.8))
    assert values["t_rise_ns"] == pytest.approx(1.6, abs=0.02)
    assert values["t_fall_ns"] == pytest.approx(0.8, abs=0.02)
    assert values["low_lift_pct"] == pytest.approx(100 * 0.8 / VDD, abs=0.3)


def test_missing_edges_print_no_figures(tmp_path):
    values, log = run_measures(tmp_path, *waves(stop_after=EDGES // 2))
    for name in ("t_rise_ns", "t_fall_ns", "idd_ua", "idd_cross_ua", "low_lift_pct"):
        assert name not in values
    assert "missing measure" in log
