import csv
import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plot_sweep.py"
spec = importlib.util.spec_from_file_location("plot_sweep", SCRIPT)
plot_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_sweep)


def write_point(run, setting, temperature, peak=13, commit="abc1234"):
    folder = plot_sweep.folder(run, setting, temperature)
    folder.mkdir(parents=True)
    with open(folder / "model_sweep.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(plot_sweep.COLUMNS)
        for code in range(32):
            writer.writerow([commit, code, 2.0 + code / 30 - temperature / 1000, 2.0, 10.0, 15.0, 2.4, 360.0,
                             12 - abs(code - peak) / 4, 11.0, -11.0])
    return folder


@pytest.fixture
def run(tmp_path):
    for setting in plot_sweep.SETTINGS:
        for temperature in plot_sweep.TEMPERATURES:
            write_point(tmp_path, setting, temperature)
    return tmp_path


def test_whole_run_writes_the_csv_and_plots(run, tmp_path):
    doc = tmp_path / "doc"
    assert plot_sweep.main([str(run), str(doc)]) == 0
    rows = list(csv.DictReader(open(doc / "model_sweep.csv")))
    assert len(rows) == 3 * 27 * 32
    assert rows[0]["setting"] == "tt" and rows[0]["temp_c"] == "-40" and rows[0]["failure"] == ""
    for name in ("model_code.png", "model_temperature.png"):
        assert 0 < (doc / name).stat().st_size < 100_000


def test_a_failed_point_is_recorded_and_fails(run, tmp_path):
    folder = plot_sweep.folder(run, "slow_hot", 85)
    (folder / "model_sweep.csv").unlink()
    (folder / "command.log").write_text("model_sweep: ngspice failed in tank.log\n")
    doc = tmp_path / "doc"
    assert plot_sweep.main([str(run), str(doc)]) == 1
    failed = [row for row in csv.DictReader(open(doc / "model_sweep.csv")) if row["failure"]]
    assert len(failed) == 1
    assert failed[0]["setting"] == "slow_hot" and failed[0]["temp_c"] == "85"
    assert "ngspice failed in tank.log" in failed[0]["failure"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("s21_db", "s22_db"), "header"),
    (lambda text: text.replace(",360.0,", ",x,", 1), "not a number"),
    (lambda text: text.replace(",360.0,", ",nan,", 1), "NaN"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "full rows"),
])
def test_garbled_point_fails(run, edit, message):
    path = plot_sweep.folder(run, "tt", 27) / "model_sweep.csv"
    path.write_text(edit(path.read_text()))
    with pytest.raises(plot_sweep.SweepError, match=message):
        plot_sweep.read_point(run, "tt", 27)


def test_mixed_commits_fail(run):
    path = plot_sweep.folder(run, "tt", 27) / "model_sweep.csv"
    path.write_text(path.read_text().replace("abc1234", "def5678"))
    with pytest.raises(plot_sweep.SweepError, match="commits"):
        plot_sweep.read_run(run)


def test_trimmed_code_is_the_peak_either_side():
    assert plot_sweep.trimmed_code({"s21_db": 12 - np.abs(np.arange(32) - 9) / 4}) == 9
    assert plot_sweep.trimmed_code({"s21_db": 12 - np.abs(np.arange(32) - 22) / 4}) == 22
