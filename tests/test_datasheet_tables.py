import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_tables as tables
import plots
from plots import PlotError, Run

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VHV ripple, peak to peak | at most 0.25 | 0.131 | V | tt_3v3_27 | 0.08 | 0.131 | met on the schematic |
| VHV ripple, stretch goal | at most 0.1 | 0.131 | V | tt_3v3_27 | 0.08 | 0.131 | missed on the schematic (stretch) |
| supply current | at most 0.7 | 0.9 | mA | ff_3v6_125 | 0.3 | 0.9 | missed on the schematic |
"""


def row(name, about, stretch=False, corners=tables.CORNERS, samples=0, unit="V", figure=None):
    return tables.Row(name, "top", figure or name, None, 0.25, unit, about, list(corners), samples, stretch, [], False)


def make_run(folder, name="top", table=TABLE, values=()):
    spec = folder / name / "spec"
    spec.mkdir(parents=True)
    (folder / f"{name}.command").write_text("signoff sim signoff/hoylift.toml top --corner ss_2v7_m40 --samples 4 -j 2\n")
    (folder / f"{name}.commit").write_text("abc1234\n")
    (spec / "table.md").write_text(table)
    with open(spec / "values.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(values)
    return Run(folder / name, "top")


def test_status_comes_from_signoff_and_pending_wins(tmp_path):
    run = make_run(tmp_path)
    ripple = row("ripple", "VHV ripple, peak to peak")
    assert tables.status_of(ripple, run, {}) == "met"
    assert tables.status_of(ripple, run, {"hoylift:spec:ripple": "three samples stop"}) == "open: three samples stop"
    stretch = row("ripple_stretch", "VHV ripple, stretch goal", stretch=True)
    assert tables.status_of(stretch, run, {}) == "missed (stretch goal)"
    assert tables.status_of(ripple, None, {}) == "not run, and not in the pending list"


def test_a_row_with_fewer_corners_is_judged_at_its_own(tmp_path):
    supply = tables.Row("supply_current", "top", "idd_ma", None, 0.7, "mA", "supply current", ["tt_3v3_27"], 0, False, [], False)
    missed_elsewhere = [("supply_current", "tt_3v3_27", 0.35, "mA", "schematic"), ("supply_current", "ff_3v6_125", 0.9, "mA", "schematic")]
    assert tables.status_of(supply, make_run(tmp_path / "a", values=missed_elsewhere), {}) == "met"
    missed_here = [("supply_current", "tt_3v3_27", 0.9, "mA", "schematic"), ("supply_current", "ff_3v6_125", 0.35, "mA", "schematic")]
    assert tables.status_of(supply, make_run(tmp_path / "b", values=missed_here), {}) == "missed"
    with pytest.raises(PlotError, match="no figure there"):
        tables.status_of(supply, make_run(tmp_path / "c", values=missed_elsewhere[1:]), {})


def test_a_row_missing_from_the_table_fails(tmp_path):
    run = make_run(tmp_path)
    with pytest.raises(PlotError, match="no status"):
        tables.status_of(row("startup_time", "EN rising to VHV"), run, {})


@pytest.mark.parametrize("text", ["", "| Row | Limit |\n", TABLE + "| only | three | cells |\n"])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(PlotError):
        tables.read_statuses(tmp_path / "table.md")


def test_printed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vhv_mean            =  8.030002e+00 from=  4.7e-06 to=  5.3e-06\nvhv_mean = 8.03\nripple_pp = 0.131\nok = 1\n")
    assert plots.printed_figures(log) == {"vhv_mean": 8.03, "ripple_pp": 0.131, "ok": 1.0}
    log.write_text("ripple_pp = 0.131\nripple_pp = 0.262\n")
    with pytest.raises(PlotError, match="printed as"):
        plots.printed_figures(log)
    with pytest.raises(PlotError, match="missing"):
        plots.printed_figures(tmp_path / "none.log")


def test_numbers():
    assert tables.number(8.030002) == "8.030"
    assert tables.number(0.0126663, "uA") == "0.0127"
    assert tables.number(1.0, "") == "1"
    assert tables.number(8.0) == "8.000"
    assert tables.spread([8.02, 7.934, 7.99], "V") == "7.934 to 8.020"


def test_corner_figures_collapse_repeats_and_refuse_other_corners(tmp_path):
    values = [("vhv_mean", "tt_3v3_27", 8.030002, "V", "schematic"), ("vhv_mean", "tt_3v3_27", 8.03, "V", "schematic"),
              ("vhv_mean", "ss_2v7_m40", 7.99, "V", "schematic")]
    run = make_run(tmp_path, values=values)
    assert tables.corner_figures(run, row("vhv_mean", "mean")) == {"tt_3v3_27": "8.030", "ss_2v7_m40": "7.990"}
    run = make_run(tmp_path / "other", values=[("vhv_mean", "xx_1v0_0", 8.0, "V", "schematic")])
    with pytest.raises(PlotError, match="no sign-off corner"):
        tables.corner_figures(run, row("vhv_mean", "mean"))


def test_samples_take_only_those_that_ran_to_their_end(tmp_path):
    run = make_run(tmp_path, name="mismatch")
    logs = {1: "ripple_pp = 0.09\nvhv_mean = 7.95\n", 2: "Error: incomplete or empty netlist\nripple_pp = 0.5\nvhv_mean = 0\n",
            3: "ripple_pp = 0.07\nvhv_mean = 8.01\n", 4: "doAnalyses: TRAN:  Timestep too small\nripple_pp = 0.6\n"}
    for sample, log in logs.items():
        folder = run.folder / "spec" / "top" / f"ss_2v7_m40_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(log)
    runs = tables.Runs(tmp_path)
    assert tables.samples_column(runs, row("ripple", "ripple", figure="ripple_pp"), 4) == "0.07 to 0.09 (2 of 4)"
    assert tables.samples_column(runs, row("mismatch", "mean", samples=4, figure="vhv_mean"), 4) == "7.950 to 8.010 (2 of 4)"


def test_stress_devices_read_the_well_line_and_the_device_lines(tmp_path):
    spec = tmp_path / "stress" / "spec" / "stress"
    lines = {
        "tt_3v3_27": "# vgs_max 4.407 V set by xdut.xph1.xm1 at 2.345 us\n"
                     "# well_fwd_max 0.009 V at xdut.xpump_b.lw7 (the well of xdut.xpump_b.xbranch.x12) at 0.630 us, over 55 n-well nodes\n",
        "ss_2v7_m40": "# well_fwd_max 0.073 V at xdut.xpump_a.well9 (the well of xdut.xpump_a.xbranch.x60) at 0.632 us, over 55 n-well nodes\n",
        "ff_3v6_125": "# vgs_max 4.362 V set by xdut.xph2.xm1 at 1.500 us\n",
    }
    for corner, text in lines.items():
        (spec / corner).mkdir(parents=True)
        (spec / corner / "command.log").write_text(text)
    (tmp_path / "stress.command").write_text("signoff sim signoff/hoylift.toml stress --corner tt_3v3_27 --samples 0 -j 1\n")
    (tmp_path / "stress.commit").write_text("abc1234\n")
    table = "\n".join(tables.stress_devices(tables.Runs(tmp_path)))
    assert "* - well_fwd_max\n     - xdut.xpump_b.lw7 at 0.63 us\n     - xdut.xpump_a.well9 at 0.63 us\n     - \n" in table + "\n"
    assert "* - vgs_max\n     - xdut.xph1.xm1 at 2.35 us\n     - \n     - xdut.xph2.xm1 at 1.50 us" in table
