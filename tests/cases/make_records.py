"""Writes the test-mode records that tests/test_make_trim.py feeds to make trim."""

import sys
from pathlib import Path

import numpy as np

SEED = 2440
VDD = 1.8
STEP = 20e-9
SAMPLE = 0.5e-9
EDGE = 100e-12
TAU = 2e-9
F0 = 2.44e9
RIPPLE = 0.5e-3
NOISE = 0.1e-3
PEAK = 19
SWAPPED = (22, 23)
MISSING = 7
LAST_KEPT = 20
GARBLED_ROW = 600
NAMES = ["time", "v(det_out)", *(f"v(code{bit})" for bit in range(4, -1, -1))]
REORDERED = ["time", *(f"v(code{bit})" for bit in range(5)), "v(det_out)"]


def levels():
    """Detector level of every code: a resonance peaked at code 19 on a gentle slope.

    The centre sits a little above 19 and the slope rises with the code, so
    code 20 is above code 18 and adjacent codes differ by at least 1.3 mV.
    """
    codes = np.arange(32)
    return 0.40 + 0.12 / (1 + ((codes - PEAK - 0.2) / 4) ** 2) + 0.8e-3 * codes


def sweep(order, rng):
    """Time, detector and pins of a sweep holding each code of order for one step."""
    order = np.asarray(order)
    starts = np.arange(1, order.size) * STEP
    grid = np.arange(round(order.size * STEP / SAMPLE) + 1) * SAMPLE
    time = np.unique(np.concatenate((grid, starts + EDGE / 2, starts + EDGE)))

    # pins, each bit 5 ps behind the one below it, so a change passes through other codes
    columns = {}
    for bit in range(4, -1, -1):
        high = VDD * ((order >> bit) & 1)
        skew = 5e-12 * bit
        knots = [0.0] + [start + skew + offset for start in starts for offset in (0.0, EDGE)]
        values = [high[0]] + [value for pair in zip(high[:-1], high[1:]) for value in pair]
        columns[f"v(code{bit})"] = np.interp(time, knots, values)

    # detector lagging each code change from mid-edge, with RF ripple and noise
    target = levels()[order]
    bounds = np.concatenate(([0.0], starts + EDGE / 2, [np.inf]))
    det = np.empty_like(time)
    value = target[0]
    for level, start, stop in zip(target, bounds[:-1], bounds[1:]):
        inside = (time >= start) & (time < stop)
        det[inside] = level + (value - level) * np.exp(-(time[inside] - start) / TAU)
        value = level + (value - level) * np.exp(-(stop - start) / TAU)
    det += RIPPLE * np.sin(2 * np.pi * F0 * time) + rng.normal(0.0, NOISE, time.size)

    columns["time"] = time
    columns["v(det_out)"] = det
    return columns


def text(columns, names):
    """The table as ngspice wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in np.column_stack([columns[name] for name in names]):
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


def records():
    rng = np.random.default_rng(SEED)
    good = sweep(range(32), rng)
    order = list(range(32))
    order[SWAPPED[0]], order[SWAPPED[1]] = order[SWAPPED[1]], order[SWAPPED[0]]
    swapped = sweep(order, rng)
    missing = sweep([code for code in range(32) if code != MISSING], rng)

    whole = text(good, NAMES)
    lines = whole.splitlines(keepends=True)
    kept = good["time"] < (LAST_KEPT + 1) * STEP + EDGE / 4
    fields = lines[GARBLED_ROW].split()
    detector = NAMES.index("v(det_out)")
    fields[detector] = fields[detector].replace("e-0", "e-O")
    garbled = "".join(f"{field:>15} " for field in fields) + "\n"

    return {
        "sweep_good.txt": whole,
        "sweep_reordered.txt": text(good, REORDERED),
        "sweep_truncated.txt": text({name: good[name][kept] for name in NAMES}, NAMES),
        "sweep_cut_line.txt": "".join(lines[:-1]) + lines[-1][:len(lines[-1]) // 2],
        "sweep_garbled.txt": "".join(lines[:GARBLED_ROW] + [garbled] + lines[GARBLED_ROW + 1:]),
        "sweep_no_detector.txt": text(good, [name for name in NAMES if name != "v(det_out)"]),
        "sweep_swapped.txt": text(swapped, NAMES),
        "sweep_missing_code.txt": text(missing, NAMES),
    }


def main(folder):
    folder = Path(folder)
    for name, content in records().items():
        (folder / name).write_text(content, encoding="ascii", newline="\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
