import filecmp
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PEAK = 19
# the levels are right to 0.1 mV, and adjacent codes differ by at least 1.3 mV
TOLERANCE = 0.3e-3

spec = importlib.util.spec_from_file_location("make_records", CASES / "make_records.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)


def make_trim(*arguments):
    # an outer make passes its command-line variables down through MAKEFLAGS
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("RECORD", "VDD", "STEP", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    command = ["make", "--no-print-directory", "trim", f"PYTHON={sys.executable}", *arguments]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def report(result):
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["code"] + [f"level_{code}" for code in range(32)]
    return int(lines[0].split(" = ")[1]), np.array([float(line.split(" = ")[1]) for line in lines[1:]])


def test_levels_tell_codes_apart():
    levels = records.levels()
    assert np.argmax(levels) == PEAK
    assert levels[PEAK + 1] > levels[PEAK - 1]
    assert np.abs(np.diff(levels)).min() > 4 * TOLERANCE


@pytest.mark.parametrize("name", ["sweep_good.txt", "sweep_reordered.txt"])
def test_good_record(name):
    result = make_trim(f"RECORD={CASES / name}")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    code, levels = report(result)
    assert code == PEAK
    assert levels == pytest.approx(records.levels(), abs=TOLERANCE)


def test_supply_is_passed():
    result = make_trim(f"RECORD={CASES / 'sweep_good.txt'}", "VDD=1.62")
    assert result.returncode == 0, result.stderr
    assert report(result)[0] == PEAK

    # pins of 1.8 V never pass half of 4 V, so every sample reads code 0
    result = make_trim(f"RECORD={CASES / 'sweep_good.txt'}", "VDD=4")
    assert result.returncode != 0
    assert "holds 1 code windows" in result.stderr


def test_step_is_passed():
    result = make_trim(f"RECORD={CASES / 'sweep_good.txt'}", "STEP=40e-9")
    assert result.returncode != 0
    assert "code 0 lasts 20.1 ns of a 40 ns step" in result.stderr


@pytest.mark.parametrize("name, message", [
    ("absent.txt", r"cannot read .*absent\.txt: No such file or directory"),
    ("sweep_truncated.txt", r"the sweep holds 21 code windows, not 32: .*truncated"),
    ("sweep_cut_line.txt", r"sweep_cut_line\.txt line \d+: 4 fields where the header names 7"),
    ("sweep_garbled.txt", r"sweep_garbled\.txt line 601: '\S+e-O1' is not a number"),
    ("sweep_no_detector.txt", r"has no vector v\(det_out\)"),
    ("sweep_swapped.txt", r"sweep window 22 holds code 23, not 22"),
    ("sweep_missing_code.txt", r"the sweep holds 31 code windows, not 32: a code is missing"),
])
def test_bad_record_fails(name, message):
    result = make_trim(f"RECORD={CASES / name}")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "Traceback" not in result.stderr
    assert result.stderr.startswith("trim: ")
    assert any(re.search(message, line) for line in result.stderr.splitlines())


def test_last_field_cut_to_a_number_fails(tmp_path):
    lines = (CASES / "sweep_reordered.txt").read_text().splitlines(keepends=True)
    # the detector's last value loses its exponent and still reads as a number
    cut = lines[-1][:-6]
    assert cut.split()[-1] == lines[-1].split()[-1][:-4]
    assert float(cut.split()[-1]) > 5 * float(lines[-1].split()[-1])
    path = tmp_path / "sweep.txt"
    path.write_text("".join(lines[:-1]) + cut)

    result = make_trim(f"RECORD={path}")
    assert result.returncode != 0
    assert f"line {len(lines)} has no line end: the file is truncated" in result.stderr
    assert result.stdout == ""


def test_record_unset_fails():
    result = make_trim()
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert "make trim needs RECORD=FILE with the test-mode record" in lines[0]


def test_generator_reproduces_records(tmp_path):
    subprocess.run([sys.executable, CASES / "make_records.py", tmp_path], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("sweep_*.txt"))
    for name in written:
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), name
        assert (tmp_path / name).stat().st_size < 200_000
        assert name in (CASES / "README.md").read_text()
