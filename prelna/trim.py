"""Trim code search on a test-mode transient that steps CODE4..CODE0 through every code."""

import argparse
import sys
from typing import NamedTuple

import numpy as np

from prelna.measure import boxcar, exit_time, mean_over
from prelna.table import MeasurementError, check_trace, read_table

CODES = 32
AVERAGE = 5e-9
PINS = [f"v(code{bit})" for bit in range(4, -1, -1)]


class Settling(NamedTuple):
    time: float
    start_code: int
    end_code: int
    settled: bool


def decode_codes(bits, vdd):
    """Codes from the five pin waveforms, MSB first, each high above vdd/2."""
    if len(bits) != 5:
        raise MeasurementError(f"the code needs 5 pin waveforms, not {len(bits)}")
    if not vdd > 0:
        raise MeasurementError(f"the supply {vdd:g} V is not positive")
    bits = [np.asarray(bit, dtype=float) for bit in bits]
    if bits[0].ndim != 1 or any(bit.shape != bits[0].shape for bit in bits):
        raise MeasurementError("the code pin waveforms differ in length")
    if not all(np.isfinite(bit).all() for bit in bits):
        raise MeasurementError("a code pin waveform holds NaN or inf")

    codes = np.zeros(bits[0].shape, dtype=int)
    for bit in bits:
        codes = 2 * codes + (bit > vdd / 2)
    return codes


def code_windows(time, codes, shortest=0.0):
    """Runs of one code as (code, t_start, t_end), each ending where the next begins.

    The pins never cross vdd/2 at exactly the same instant, so a code change
    can pass through other codes for a few picoseconds. Runs shorter than
    shortest are given to the run that follows, except the last one.
    """
    codes = np.asarray(codes)
    time, _ = check_trace(time, codes)
    starts = np.concatenate(([0], np.flatnonzero(np.diff(codes)) + 1))
    ends = np.concatenate((starts[1:], [codes.size - 1]))

    windows = []
    start = None
    for index, (first, last) in enumerate(zip(starts, ends)):
        code = int(codes[first])
        if start is None:
            start = float(time[first])
        if time[last] - time[first] < shortest and index < starts.size - 1:
            continue
        if windows and windows[-1][0] == code:
            windows[-1] = (code, windows[-1][1], float(time[last]))
        else:
            windows.append((code, start, float(time[last])))
        start = None
    return windows


def sweep_levels(time, det, windows, step, average=AVERAGE):
    """Detector level of every code, the mean over the last average seconds of its window in the sweep."""
    time, det = check_trace(time, det)
    if not step > 0:
        raise MeasurementError(f"the code step {step:g} s is not positive")
    if not 0 < average < step:
        raise MeasurementError(f"the averaging span {average:g} s does not fit in the {step:g} s step")
    if len(windows) < CODES:
        raise MeasurementError(f"the sweep holds {len(windows)} code windows, not {CODES}: "
                               f"a code is missing or the file is truncated")

    levels = []
    for expected, (code, start, end) in enumerate(windows[:CODES]):
        if code != expected:
            raise MeasurementError(f"sweep window {expected} holds code {code}, not {expected}: "
                                   f"a code is missing, repeated or out of order")
        if end - start < 0.9 * step:
            raise MeasurementError(f"code {code} lasts {(end - start) * 1e9:.3g} ns of a {step * 1e9:.3g} ns step: "
                                   f"the file is truncated")
        levels.append(mean_over(time, det, end - average, end))
    return np.array(levels)


def pick(levels):
    """The code with the highest detector level."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,):
        raise MeasurementError(f"{levels.size} levels given, not {CODES}")
    if not np.isfinite(levels).all():
        raise MeasurementError("a level is NaN or inf")
    best = np.flatnonzero(levels == levels.max())
    if best.size > 1:
        raise MeasurementError(f"codes {', '.join(str(code) for code in best)} tie at the highest level "
                               f"{levels.max():.9g}")
    return int(best[0])


def settle_time(time, det, windows, levels, peak, smooth):
    """Worst detector settling over the code jumps that follow the sweep.

    The band is half the level step from the peak code to a code two away,
    on the closer side. The detector is first smoothed over smooth seconds to
    remove the RF ripple, and the boxcar's delay is part of the result.
    """
    time, det = check_trace(time, det)
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,):
        raise MeasurementError(f"{levels.size} levels given, not {CODES}")
    if not 0 <= peak < CODES:
        raise MeasurementError(f"peak code {peak} is outside 0 to {CODES - 1}")
    jumps = windows[CODES:]
    if not jumps:
        raise MeasurementError("the record has no code jumps after the sweep")

    # settling band
    sides = [abs(levels[peak] - levels[near]) for near in (peak - 2, peak + 2) if 0 <= near < CODES]
    tolerance = min(sides) / 2
    if tolerance == 0:
        raise MeasurementError(f"code {peak} has the level of a code two away, so the settling band is empty")

    smoothed = boxcar(time, det, smooth)
    longest = max(end - start for _, start, end in jumps)
    results = []
    for (before, _, _), (code, start, end) in zip(windows[CODES - 1:], jumps):
        length = end - start
        if length < 0.9 * longest:
            raise MeasurementError(f"the jump to code {code} lasts {length * 1e9:.3g} ns against "
                                   f"{longest * 1e9:.3g} ns: the file is truncated")
        tail = end - 0.2 * length
        final = mean_over(time, det, tail, end)
        inside = (time >= start) & (time <= end)
        excess = np.abs(smoothed[inside] - final) - tolerance
        if (excess[time[inside] >= tail] > 0).any():
            results.append(Settling(length, before, code, False))
        else:
            results.append(Settling(exit_time(time[inside], excess) - start, before, code, True))
    return max(results, key=lambda result: (not result.settled, result.time))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m prelna.trim",
                                     description="Pick the trim code from a test-mode transient table.")
    parser.add_argument("table", help="wrdata table with time, v(code4)..v(code0) and the detector")
    parser.add_argument("--vdd", type=float, required=True, help="supply in volts")
    parser.add_argument("--step", type=float, required=True, help="hold time of each code in the sweep (s)")
    parser.add_argument("--det", default="v(det_out)", help="detector vector")
    parser.add_argument("--average", type=float, default=AVERAGE,
                        help="span at the end of each code's step that its level averages (s)")
    parser.add_argument("--smooth", type=float,
                        help="boxcar length (s); when given, the settling of the code jumps is reported too")
    args = parser.parse_args(argv)

    try:
        table = read_table(args.table, ["time", *PINS, args.det])
        time, det = table["time"], table[args.det]
        codes = decode_codes([table[pin] for pin in PINS], args.vdd)
        windows = code_windows(time, codes, shortest=args.step / 10)
        levels = sweep_levels(time, det, windows, args.step, args.average)
        code = pick(levels)
        if args.smooth is not None:
            settling = settle_time(time, det, windows, levels, code, args.smooth)
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    for index, level in enumerate(levels):
        print(f"level_{index} = {level:.9g}")
    if args.smooth is not None:
        print(f"settle_ns = {settling.time * 1e9:.4g}")
        print(f"settle_from = {settling.start_code}")
        print(f"settle_to = {settling.end_code}")
        print(f"settled = {int(settling.settled)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
