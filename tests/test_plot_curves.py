import importlib.util
from pathlib import Path

import numpy as np
import pytest

from benches.rf import POWERS, emf
from prelna.measure import sine_dbm

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plot_curves.py"
spec = importlib.util.spec_from_file_location("plot_curves", SCRIPT)
plot_curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_curves)


def write(path, header, rows):
    path.write_text("\n".join([",".join(header)] + [",".join(str(value) for value in row) for row in rows]) + "\n")


def fake_corner(run, corner, commit="abc1234", code=13):
    folder = run / "spec" / "curves" / corner
    folder.mkdir(parents=True)
    freq = np.linspace(1.6e9, 3.4e9, 181)
    write(folder / "frequency.csv", ["frequency_hz", "s11_db", "s21_db", "nf_db"],
          [[f"{f:.6e}", -12.0, 12 - abs(f - 2.44e9) / 1e8, 11.0] for f in freq])
    write(folder / "codes.csv", ["code", "s21_db", "detector_v"],
          [[index, 12 - abs(index - code) / 3, 0.5 - abs(index - code) / 100] for index in range(32)])
    write(folder / "compression.csv", ["input_dbm", "output_dbm", "gain_db"],
          [[power, power + 12 - max(0, power + 20) / 4, 12 - max(0, power + 20) / 4] for power in POWERS])
    write(folder / "summary.csv", ["commit", "code", "s11_max_db", "s21_db", "nf_db", "ip1db_dbm", "compressed"],
          [[commit, code, -12.0, 12.0, 11.0, -16.0, 1]])
    return folder


@pytest.fixture
def run(tmp_path):
    for corner in plot_curves.CORNERS:
        fake_corner(tmp_path, corner)
    return tmp_path


def test_gain_against_available_power():
    # the same amplitude as the rf bench's transducer gain, 20*log10(2*A/emf)
    amplitude = 0.07
    for power in (-40.0, -20.0):
        gain = sine_dbm(amplitude) - power
        assert gain == pytest.approx(20 * np.log10(2 * amplitude / emf(power)), abs=1e-9)

    # a matched through line puts half the EMF on the load, and all of the available power
    assert sine_dbm(emf(-30.0) / 2) == pytest.approx(-30.0, abs=1e-9)


def test_reads_a_whole_run(run):
    corners, commit = plot_curves.read_run(run)
    assert commit == "abc1234"
    assert corners["tt"]["code"] == 13
    assert corners["slow_hot"]["codes.csv"]["detector_v"][13] == pytest.approx(0.5)
    assert corners["fast_cold"]["frequency.csv"]["frequency_hz"][0] == pytest.approx(1.6e9)


def test_draws_four_small_pngs(run, tmp_path):
    doc = tmp_path / "doc"
    plot_curves.main([str(run), str(doc)])
    for name in ("s21_nf_frequency.png", "s21_code.png", "detector_code.png", "compression.png"):
        path = doc / name
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 80_000


def test_missing_corner_fails(run):
    for path in (run / "spec" / "curves" / "slow_cold").iterdir():
        path.unlink()
    (run / "spec" / "curves" / "slow_cold").rmdir()
    with pytest.raises(plot_curves.CurvesError, match="slow_cold"):
        plot_curves.read_run(run)


def test_missing_file_fails(run):
    (run / "spec" / "curves" / "slow_hot" / "codes.csv").unlink()
    with pytest.raises(plot_curves.CurvesError, match="missing .*slow_hot.*codes.csv"):
        plot_curves.read_run(run)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("input_dbm,output_dbm,gain_db\n", "no data"),
    ("input_dbm,gain_db\n-40,12\n", "header"),
    ("input_dbm,output_dbm,gain_db\n-40,-28\n", "2 fields"),
    ("input_dbm,output_dbm,gain_db\n-40,-28,twelve\n", "not a number"),
    ("input_dbm,output_dbm,gain_db\n-40,-28,nan\n", "NaN"),
    ("input_dbm,output_dbm,gain_db\n-38,-26,12\n-40,-28,12\n", "increase"),
])
def test_garbled_file_fails(run, text, message):
    (run / "spec" / "curves" / "tt" / "compression.csv").write_text(text)
    with pytest.raises(plot_curves.CurvesError, match=message):
        plot_curves.read_run(run)


def test_codes_out_of_order_fail(run):
    path = run / "spec" / "curves" / "tt" / "codes.csv"
    lines = path.read_text().splitlines()
    lines[1], lines[2] = lines[2], lines[1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plot_curves.CurvesError, match="codes"):
        plot_curves.read_run(run)


@pytest.mark.parametrize("code", [32, 12.5, -1])
def test_bad_trimmed_code_fails(tmp_path, code):
    for corner in plot_curves.CORNERS:
        fake_corner(tmp_path, corner, code=code if corner == "fast_cold" else 13)
    with pytest.raises(plot_curves.CurvesError, match="fast_cold.*code"):
        plot_curves.read_run(tmp_path)


def test_corners_from_two_commits_fail(tmp_path):
    for corner in plot_curves.CORNERS:
        fake_corner(tmp_path, corner, commit="def5678" if corner == "tt" else "abc1234")
    with pytest.raises(plot_curves.CurvesError, match="abc1234, def5678"):
        plot_curves.read_run(tmp_path)
