import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from prelna.table import MeasurementError
from prelna.trim import code_windows, decode_codes, pick, settle_time, sweep_levels

ROOT = Path(__file__).parent.parent
VDD = 1.8
STEP = 20e-9
HOLD = 100e-9
EDGE = 100e-12
DT = 20e-12
TAU = 2e-9
RF = 2.44e9
SMOOTH = 2 / RF


def peaked(peak):
    codes = np.arange(32)
    return 0.6 + 0.05 / (1 + ((codes - peak) / 3) ** 2)


def record(levels, sweep=range(32), jumps=(), ripple=1e-3):
    """Test-mode transient: code pins with 100 ps edges, a lagging detector with RF ripple."""
    schedule = [(code, STEP) for code in sweep] + [(code, HOLD) for code in jumps]
    codes = np.array([code for code, _ in schedule])
    starts = np.concatenate(([0.0], np.cumsum([hold for _, hold in schedule])))
    time = np.arange(round(starts[-1] / DT) + 1) * DT

    # pins, each bit 5 ps behind the one below it, so that a change passes through other codes
    pins = []
    for bit in range(4, -1, -1):
        high = VDD * ((codes >> bit) & 1)
        skew = 5e-12 * bit
        knots = [0.0] + [t + skew + offset for t in starts[1:-1] for offset in (0, EDGE)]
        values = [high[0]] + [value for pair in zip(high[:-1], high[1:]) for value in pair]
        pins.append(np.interp(time, knots, values))

    # detector with a first-order lag after each mid-edge
    det = np.empty_like(time)
    bounds = np.concatenate(([0.0], starts[1:-1] + EDGE / 2, [np.inf]))
    value = levels[codes[0]]
    for code, start, stop in zip(codes, bounds[:-1], bounds[1:]):
        inside = (time >= start) & (time < stop)
        target = levels[code]
        det[inside] = target + (value - target) * np.exp(-(time[inside] - start) / TAU)
        value = target + (value - target) * np.exp(-(stop - start) / TAU)
    det += ripple * np.sin(2 * np.pi * RF * time)
    return time, pins, det


def write_record(path, time, pins, det):
    names = ["time", *(f"v(code{bit})" for bit in range(4, -1, -1)), "v(det_out)"]
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(path, np.column_stack([time, *pins, det]), fmt="% .8e", header=header, comments="")
    return path


def run_trim(path, *options):
    command = [sys.executable, "-m", "prelna.trim", str(path), "--vdd", "1.8", "--step", "20e-9",
               "--det", "v(det_out)", *options]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def trim(time, pins, det):
    windows = code_windows(time, decode_codes(pins, VDD), shortest=STEP / 10)
    levels = sweep_levels(time, det, windows, STEP)
    return windows, levels, pick(levels)


def test_decode_codes_msb_first():
    bits = [np.array([0.0, 1.7, 0.1]), [0.0, 0.0, 1.0], [0.0, 0.0, 0.0], [1.8, 0.0, 0.0], [0.95, 0.0, 0.85]]
    assert list(decode_codes(bits, 1.8)) == [3, 16, 8]


def test_code_windows_absorb_glitches():
    time = np.arange(10) * 1.0
    codes = [0, 0, 0, 0, 3, 1, 1, 1, 1, 1]
    assert code_windows(time, codes) == [(0, 0.0, 4.0), (3, 4.0, 5.0), (1, 5.0, 9.0)]
    assert code_windows(time, codes, shortest=2.0) == [(0, 0.0, 4.0), (1, 4.0, 9.0)]


def test_synthetic_sweep_finds_known_peak(tmp_path):
    levels = peaked(13)
    path = write_record(tmp_path / "trim.txt", *record(levels, jumps=(13, 0, 13, 31, 13)))
    result = run_trim(path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "code = 13"
    assert len(lines) == 33
    measured = [float(line.split("=")[1]) for line in lines[1:]]
    assert measured == pytest.approx(levels, abs=1e-4)


def test_level_is_the_last_5_ns_of_each_step():
    # each code sits 10 mV high until 5 ns before its window ends, then at its own level
    late = peaked(20)
    time, pins, _ = record(late)
    windows = code_windows(time, decode_codes(pins, VDD), shortest=STEP / 10)
    det = np.empty_like(time)
    for code, start, end in windows:
        inside = (time >= start) & (time <= end)
        det[inside] = late[code] + np.where(time[inside] < end - 5e-9, 10e-3, 0.0)
    levels = sweep_levels(time, det, windows, STEP)
    assert levels == pytest.approx(late, abs=1e-4)
    assert pick(levels) == 20


@pytest.mark.parametrize("average", [0.0, STEP, -1e-9])
def test_averaging_span_outside_the_step_fails(average):
    time, pins, det = record(peaked(13))
    windows = code_windows(time, decode_codes(pins, VDD), shortest=STEP / 10)
    with pytest.raises(MeasurementError, match="averaging span"):
        sweep_levels(time, det, windows, STEP, average)


@pytest.mark.parametrize("first, second, code", [(10.2e-3, 10.1e-3, 15), (10.1e-3, 10.2e-3, 16)])
def test_unequal_neighbouring_peaks(tmp_path, first, second, code):
    levels = 0.6 + 1e-3 * (9 - np.abs(np.arange(32) - 15.5))
    levels[15], levels[16] = 0.6 + first, 0.6 + second
    path = write_record(tmp_path / "trim.txt", *record(levels))
    result = run_trim(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == f"code = {code}"


@pytest.mark.parametrize("levels, code", [([0.1] * 15 + [10.2, 10.1] + [0.1] * 15, 15),
                                          ([0.1] * 15 + [10.1, 10.2] + [0.1] * 15, 16)])
def test_pick_highest(levels, code):
    assert pick(levels) == code


def test_pick_tie_names_codes():
    levels = [0.1] * 32
    levels[15] = levels[16] = 10.2
    with pytest.raises(MeasurementError, match="codes 15, 16 tie"):
        pick(levels)


@pytest.mark.parametrize("sweep, jumps, message", [
    ([code for code in range(32) if code != 7], (), "31 code windows"),
    ([code for code in range(32) if code != 7], (13, 0), "window 7 holds code 8"),
    ([*range(10), 5, *range(10, 32)], (), "window 10 holds code 5"),
    ([*range(9), 10, 9, *range(11, 32)], (), "window 9 holds code 10"),
])
def test_missing_or_disordered_code_fails(sweep, jumps, message):
    time, pins, det = record(peaked(13), sweep=sweep, jumps=jumps)
    with pytest.raises(MeasurementError, match=message):
        trim(time, pins, det)


def test_missing_code_fails_in_command(tmp_path):
    path = write_record(tmp_path / "trim.txt", *record(peaked(13), sweep=[c for c in range(32) if c != 20]))
    result = run_trim(path)
    assert result.returncode == 1
    assert "trim:" in result.stderr and "missing" in result.stderr
    assert "code =" not in result.stdout


def test_truncated_file_fails(tmp_path):
    path = write_record(tmp_path / "trim.txt", *record(peaked(13)))
    lines = path.read_text().splitlines(keepends=True)

    # cut in the middle of code 31
    path.write_text("".join(lines[:round(630e-9 / DT) + 2]))
    result = run_trim(path)
    assert result.returncode == 1
    assert "code 31 lasts" in result.stderr and "truncated" in result.stderr

    # cut in the middle of a line
    path.write_text("".join(lines[:20000]) + lines[20000][:40])
    result = run_trim(path)
    assert result.returncode == 1
    assert "line 20001: 3 fields" in result.stderr


def test_garbled_line_fails(tmp_path):
    path = write_record(tmp_path / "trim.txt", *record(peaked(13)))
    lines = path.read_text().splitlines(keepends=True)
    lines[5000] = lines[5000].replace("e-", "e#", 1)
    path.write_text("".join(lines))
    result = run_trim(path)
    assert result.returncode == 1
    assert "line 5001" in result.stderr and "not a number" in result.stderr


def test_settle_time_known_tau():
    levels = peaked(13)
    time, pins, det = record(levels, jumps=(13, 0, 13, 31, 13))
    windows, measured, peak = trim(time, pins, det)
    settling = settle_time(time, det, windows, measured, peak, SMOOTH)

    tolerance = min(abs(measured[13] - measured[11]), abs(measured[13] - measured[15])) / 2
    raw = TAU * np.log(abs(levels[13] - levels[31]) / tolerance)
    assert settling.settled
    assert {settling.start_code, settling.end_code} == {13, 31}
    assert raw <= settling.time <= raw + SMOOTH


def test_settle_time_command(tmp_path):
    path = write_record(tmp_path / "trim.txt", *record(peaked(13), jumps=(13, 0, 13, 31, 13)))
    result = run_trim(path, "--smooth", str(SMOOTH))
    assert result.returncode == 0, result.stderr
    report = dict(line.split(" = ") for line in result.stdout.splitlines())
    levels = peaked(13)
    raw = TAU * np.log(abs(levels[13] - levels[31]) / ((levels[13] - levels[15]) / 2))
    assert raw - 1e-11 <= float(report["settle_ns"]) * 1e-9 <= raw + SMOOTH
    assert report["settled"] == "1"


RAMP = np.interp(np.arange(32), [0, 16, 31], [0.5, 0.6, 0.55])


@pytest.mark.parametrize("levels, jumps, worst", [
    (RAMP, (16, 0, 31), (16, 0)),
    (RAMP[::-1], (15, 0, 31), (31, 15)),
])
def test_settle_time_worst_jump_in_either_place(levels, jumps, worst):
    time, pins, det = record(levels, jumps=jumps)
    windows, measured, peak = trim(time, pins, det)
    settling = settle_time(time, det, windows, measured, peak, SMOOTH)
    raw = TAU * np.log(0.1 / ((RAMP[16] - RAMP[18]) / 2))
    assert (settling.start_code, settling.end_code) == worst
    assert raw <= settling.time <= raw + SMOOTH


@pytest.mark.parametrize("drifting, worst", [(0, (31, 16)), (2, (0, 31))])
def test_settle_time_never_settled(drifting, worst):
    time, pins, det = record(RAMP, jumps=(16, 0, 31))
    start = 32 * STEP + drifting * HOLD
    inside = (time >= start) & (time < start + HOLD)
    det[inside] += 1e6 * (time[inside] - start)
    windows, measured, peak = trim(time, pins, det)
    settling = settle_time(time, det, windows, measured, peak, SMOOTH)
    assert not settling.settled
    assert (settling.start_code, settling.end_code) == worst
    assert settling.time == pytest.approx(HOLD, rel=1e-3)


def test_settle_time_needs_jumps():
    time, pins, det = record(peaked(13))
    windows, measured, peak = trim(time, pins, det)
    with pytest.raises(MeasurementError, match="no code jumps"):
        settle_time(time, det, windows, measured, peak, SMOOTH)


def test_settle_time_truncated_jump_fails():
    time, pins, det = record(peaked(13), jumps=(13, 0, 13))
    keep = time <= 32 * STEP + 2.5 * HOLD
    windows, measured, peak = trim(time[keep], [pin[keep] for pin in pins], det[keep])
    with pytest.raises(MeasurementError, match="jump to code 13 lasts 49.9 ns.*truncated"):
        settle_time(time[keep], det[keep], windows, measured, peak, SMOOTH)
