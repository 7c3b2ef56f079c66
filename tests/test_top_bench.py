import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_top_measures(tmp_path, open_pp=0.12, closed_pp=0.2, fault_end=0.0, drop=None):
    standin = (ROOT / "tests" / "cases" / "top_standin.sp").read_text()
    standin = standin.replace("OPEN_PP", str(open_pp)).replace("CLOSED_PP", str(closed_pp)).replace("FAULT_END", str(fault_end))
    if drop:
        standin = "\n".join(line for line in standin.split("\n") if not line.startswith(drop))
    bench = (ROOT / "benches" / "top.sp").read_text()
    deck = standin + "\n" + bench[bench.index(".control"):]
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = {}
    for line in done.stdout.split("\n"):
        match = re.fullmatch(r"(\w+) = ([-+\d.eE]+)", line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values, done.stdout + done.stderr


def test_known_figures(tmp_path):
    values, _ = run_top_measures(tmp_path)
    assert values["ok"] == 1
    # 8.0 V in 4.0 us from EN at 0.1 us crosses 7.6 V 3.795 us after EN
    assert values["t_startup_us"] == pytest.approx(7.6 / 8.0 * 4.1 - 0.1, abs=0.01)
    assert values["vhv_peak"] == pytest.approx(8.2, abs=1e-3)
    # PROG at 11.5 us, VOUT through 7.6 V on its ramp from 6.5 V at 11.7 us to 8.0 V at 13 us
    assert values["t_switch_us"] == pytest.approx(0.2 + 1.3 * 1.1 / 1.5, abs=0.01)
    # the gate trails VHV by 0.1 V, and more at the ripple's peak before PROG
    assert values["sw_vsg_early_max"] == pytest.approx(0.1 + 0.12, abs=0.01)
    assert values["idd_ma"] == pytest.approx(3.3 + 0.18, abs=0.01)
    # a 0.2 V triangle 0.9 us wide in the last 1.5 us
    assert values["vhv_mean"] == pytest.approx(8.0 + 0.5 * 0.9e-6 * 0.2 / 1.5e-6, abs=2e-3)


@pytest.mark.parametrize("open_pp, closed_pp", [(0.12, 0.2), (0.2, 0.12)])
def test_ripple_takes_the_larger_state(tmp_path, open_pp, closed_pp):
    values, _ = run_top_measures(tmp_path, open_pp, closed_pp)
    assert values["ripple_pp"] == pytest.approx(0.2, abs=1e-3)
    assert values["ripple_open"] == pytest.approx(open_pp, abs=1e-3)
    assert values["ripple_closed"] == pytest.approx(closed_pp, abs=1e-3)


def test_fault_clears_ok(tmp_path):
    values, _ = run_top_measures(tmp_path, fault_end=1.8)
    assert values["ok"] == 0


def test_missing_output_gives_no_switch_time(tmp_path):
    values, log = run_top_measures(tmp_path, drop="vvout")
    assert "t_switch_us" not in values
    assert "ok" not in values or values["ok"] == 0
