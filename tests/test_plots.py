import csv
import math
import struct
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import plots

CASE = ROOT / "tests" / "cases" / "model_startup.csv"


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def write_waves(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" " + " ".join(names) + "\n" + "".join(" " + " ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))


def note_run(folder, command):
    folder.mkdir(parents=True, exist_ok=True)
    folder.with_name(folder.name + ".command").write_text(command + "\n")
    folder.with_name(folder.name + ".commit").write_text("abc1234\n")


def wave_rows(en_at=0.5e-6, prog_at=4e-6):
    rows = []
    for step in range(800):
        time = step * 10e-9
        vhv = min(8.0, max(0.0, (time - en_at) / 3e-6 * 8.0))
        vout = min(8.0, max(0.0, (time - prog_at - 0.1e-6) / 0.5e-6 * 8.0))
        en = 1.8 if time > en_at else 0.0
        prog = 1.8 if time > prog_at else 0.0
        rows.append((time, vhv, vout, en, prog, 1.8 if time > 3.6e-6 else 0.0))
    return rows


def make_top_run(runs):
    note_run(runs / "top", "signoff sim signoff/hoylift.toml top --corner tt_3v3_27,ss_2v7_m40,ff_3v6_125 --samples 0 -j 2")
    for corner in plots.CORNERS:
        folder = runs / "top" / "spec" / "top" / corner
        write_waves(folder / "top_waves.txt", plots.WAVE_COLUMNS, wave_rows())
        window = [(5e-6 + step * 0.5e-9, 8.0 + 0.05 * math.sin(step / 20), 8.0) for step in range(1201)]
        write_waves(folder / "top_window.txt", plots.WINDOW_COLUMNS, window)


def make_mismatch_run(runs, samples, count=30, judged=False):
    """Sample logs as signoff leaves them; a sample missing from samples stops in the simulator."""
    note_run(runs / "mismatch", f"signoff sim signoff/hoylift.toml top --corner ss_2v7_m40 --samples {count} -j 2")
    spec = runs / "mismatch" / "spec"
    for number in range(1, count + 1):
        folder = spec / "top" / f"ss_2v7_m40_sample_{number}"
        folder.mkdir(parents=True, exist_ok=True)
        if number in samples:
            log = f"vhv_mean            =  {samples[number]:.6e} from=  4.7e-06 to=  5.3e-06\nok = 1\nvhv_mean = {samples[number]:g}\n"
        else:
            log = "doAnalyses: TRAN:  Timestep too small; time = 1.05653e-06\nok = 0\nvhv_mean = 0\n"
        (folder / "run.log").write_text(log)
    with open(spec / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(plots.VALUES_COLUMNS)
        table.writerow(["vhv_mean", "ss_2v7_m40", 7.99, "V", "schematic"])
        for number, value in samples.items() if judged else ():
            table.writerow(["mismatch", f"ss_2v7_m40 sample {number}", value, "V", "schematic"])


def test_rising_crossing_known_answer():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert plots.rising_crossing(time, [0.0, 0.0, 1.0, 1.0, 1.0], 0.25) == pytest.approx(1.25)
    # a fall through the level comes first and is passed over
    assert plots.rising_crossing(time, [1.0, 0.0, 0.0, 2.0, 2.0], 0.5) == pytest.approx(2.25)
    with pytest.raises(plots.PlotError):
        plots.rising_crossing(time, [1.0, 1.0, 0.0, 0.0, 0.0], 0.5)


def test_time_from_the_edge(tmp_path):
    write_waves(tmp_path / "w.txt", plots.WAVE_COLUMNS, wave_rows(en_at=0.505e-6, prog_at=4.005e-6))
    waves = plots.read_wave_table(tmp_path / "w.txt", plots.WAVE_COLUMNS)
    from_en = plots.shifted_us(waves, "en")
    from_prog = plots.shifted_us(waves, "prog")
    # the edge lies between 0.50 and 0.51 us, half way up at 0.505 us
    assert from_en[51] == pytest.approx(0.51 - 0.505, abs=1e-6)
    assert from_prog[401] - from_en[401] == pytest.approx(-3.5, abs=1e-6)


@pytest.mark.parametrize("text, complaint", [
    (None, "missing"),
    ("", "header"),
    (" time vhv vout en prog\n" + " 0 0 0 0 0\n" * 20, "header"),
    (" time vhv vout en prog ready\n" + "".join(f" {i} 0 0 0 0\n" for i in range(20)), "fields"),
    (" time vhv vout en prog ready\n" + "".join(f" {i} 0 0 x 0 0\n" for i in range(20)), "not a number"),
    (" time vhv vout en prog ready\n" + "".join(f" {i} nan 0 0 0 0\n" for i in range(20)), "not finite"),
    (" time vhv vout en prog ready\n" + "".join(f" {i % 7} 0 0 0 0 0\n" for i in range(20)), "does not rise"),
    (" time vhv vout en prog ready\n 0 0 0 0 0 0\n 1 0 0 0 0 0\n", "rows of data"),
])
def test_garbled_wave_table_fails(tmp_path, text, complaint):
    path = tmp_path / "top_waves.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(plots.PlotError, match=complaint):
        plots.read_wave_table(path, plots.WAVE_COLUMNS)


def test_model_plot_from_the_case(tmp_path):
    run_folder = tmp_path / "model"
    note_run(run_folder, "signoff sim signoff/hoylift.toml model --corner tt_3v3_27 --samples 0 -j 1")
    corner = run_folder / "spec" / "model" / "tt_3v3_27"
    corner.mkdir(parents=True)
    (corner / "startup.csv").write_text(CASE.read_text())
    startup = plots.read_startup_csv(corner / "startup.csv")
    assert startup["vhv_tran"][60] == pytest.approx(8.2 * (1 - math.exp(-2.5)), abs=1e-4)
    assert startup["vhv_model"][60] < startup["vhv_tran"][60]
    path = plots.plot_model(plots.Run(run_folder, "model"), tmp_path / "model.png")
    assert png_size(path) == (800, 500)
    assert path.stat().st_size < 100_000


@pytest.mark.parametrize("change", [
    lambda text: text.replace("vhv_model", "vhv_mode"),
    lambda text: text.replace("time_us,vhv_tran,vhv_model", "time_us,vhv_model,vhv_tran"),
    lambda text: text.replace("2.500,", "2.500,,"),
    lambda text: text.replace("2.500,", "2.500,junk,"),
    lambda text: "\n".join(text.split("\n")[:5]),
    lambda text: "",
])
def test_garbled_startup_fails(tmp_path, change):
    path = tmp_path / "startup.csv"
    path.write_text(change(CASE.read_text()))
    with pytest.raises(plots.PlotError):
        plots.read_startup_csv(path)


def test_model_plot_without_its_run_fails(tmp_path):
    note_run(tmp_path / "model", "signoff sim signoff/hoylift.toml model --corner tt_3v3_27 --samples 0 -j 1")
    with pytest.raises(plots.PlotError, match="did not run"):
        plots.plot_model(plots.Run(tmp_path / "model", "model"), tmp_path / "model.png")
    assert not (tmp_path / "model.png").exists()


def test_mismatch_samples_and_the_missing_ones(tmp_path):
    samples = {number: 7.9 + number / 1000 for number in range(1, 31) if number not in (8, 9, 21)}
    make_mismatch_run(tmp_path, samples)
    values, missing = plots.mismatch_samples(plots.Run(tmp_path / "mismatch", "top"))
    assert values == pytest.approx(samples)
    assert missing == [8, 9, 21]


def test_mismatch_agrees_with_what_signoff_judged(tmp_path):
    samples = {1: 7.9, 2: 7.95, 3: 8.01}
    make_mismatch_run(tmp_path, samples, count=3, judged=True)
    assert plots.mismatch_samples(plots.Run(tmp_path / "mismatch", "top"))[0] == pytest.approx(samples)
    path = tmp_path / "mismatch" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("7.95", "7.97"))
    with pytest.raises(plots.PlotError, match="differ"):
        plots.mismatch_samples(plots.Run(tmp_path / "mismatch", "top"))


def test_a_sample_folder_missing_fails(tmp_path):
    make_mismatch_run(tmp_path, {1: 7.9, 2: 7.95}, count=3)
    (tmp_path / "mismatch.command").write_text("signoff sim signoff/hoylift.toml top --corner ss_2v7_m40 --samples 4 -j 2\n")
    with pytest.raises(plots.PlotError, match="sample 4"):
        plots.mismatch_samples(plots.Run(tmp_path / "mismatch", "top"))


def test_a_garbled_sample_log_fails(tmp_path):
    make_mismatch_run(tmp_path, {1: 7.9, 2: 7.95}, count=2)
    log = tmp_path / "mismatch" / "spec" / "top" / "ss_2v7_m40_sample_2" / "run.log"
    log.write_text(log.read_text() + "vhv_mean = 9.5\n")
    with pytest.raises(plots.PlotError, match="printed as"):
        plots.mismatch_samples(plots.Run(tmp_path / "mismatch", "top"))


def test_every_plot_of_a_run(tmp_path):
    make_top_run(tmp_path / "runs")
    make_mismatch_run(tmp_path / "runs", {number: 7.95 for number in range(1, 31)})
    assert plots.main([str(tmp_path / "runs"), str(tmp_path)]) == 0
    for name in ("startup", "ripple", "switch", "mismatch"):
        assert png_size(tmp_path / f"{name}.png") == (800, 500)
        assert (tmp_path / f"{name}.png").stat().st_size < 100_000


def test_a_missing_corner_fails_without_a_plot(tmp_path, capsys):
    make_top_run(tmp_path / "runs")
    make_mismatch_run(tmp_path / "runs", {1: 7.95, 2: 7.96}, count=2)
    (tmp_path / "runs" / "top" / "spec" / "top" / "ss_2v7_m40" / "top_waves.txt").unlink()
    assert plots.main([str(tmp_path / "runs"), str(tmp_path)]) == 1
    assert "ss_2v7_m40/top_waves.txt is missing" in capsys.readouterr().err
    assert not (tmp_path / "startup.png").exists()


def test_a_run_without_its_command_fails(tmp_path):
    make_top_run(tmp_path / "runs")
    (tmp_path / "runs" / "top.command").unlink()
    assert plots.main([str(tmp_path / "runs"), str(tmp_path)]) == 1
