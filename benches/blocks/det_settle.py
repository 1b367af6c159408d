#!/usr/bin/env python3
"""Detector levels, 2% sensitivity, settling and chain amplitude from det_step's trace."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from prelna.measure import boxcar, exit_time, mean_over, sine_fit  # noqa: E402
from prelna.table import MeasurementError, read_table  # noqa: E402

F0 = 2.44e9
WINDOW = 20e-9
SMOOTH = 4 / F0
TAIL = 10 / F0
PROBES = ["v(det_out)", "v(rfout)", "v(xdet.pk)"]

# envelope windows of det_step, each 20 ns: off, A, 1.02 A, 0.3 A, A, per level
GROUPS = {4: 1, 10: 6, 20: 11}
FIVE_MV = 16


def main():
    table = read_table(sys.argv[1], ["time", *PROBES])
    time, det = table["time"], table["v(det_out)"]
    if time[-1] < (FIVE_MV + 1) * WINDOW - 1e-12:
        raise MeasurementError(f"the trace ends at {time[-1] * 1e9:.1f} ns")
    smoothed = boxcar(time, det, SMOOTH)

    def level(window):
        end = (window + 1) * WINDOW
        return mean_over(time, det, end - TAIL, end)

    def amplitude(probe, window):
        end = (window + 1) * WINDOW
        return sine_fit(time, table[probe], F0, end - TAIL, end).amplitude

    def settle(window, band):
        start, end = window * WINDOW, (window + 1) * WINDOW
        final = level(window)
        inside = (time >= start) & (time <= end)
        excess = np.abs(smoothed[inside] - final) - band
        if (excess[time[inside] >= end - TAIL] > 0).any():
            return WINDOW
        return exit_time(time[inside], excess) - start

    # ngspice leaves its progress line open
    print()
    worst = 0.0
    for millivolts, first in GROUPS.items():
        off, working, raised = level(first - 1), level(first), level(first + 1)
        sensitivity = raised - working
        if not sensitivity > 0:
            raise MeasurementError(f"DET_OUT falls by {-sensitivity * 1e3:.4f} mV for 2% more than {millivolts} mV")
        band = sensitivity / 2
        rise = settle(first, band)
        fall = settle(first + 2, band)
        back = settle(first + 3, band)
        off_again = settle(first + 4, band)
        worst = max(worst, rise, fall, back, off_again)
        print(f"rfout_{millivolts}mv_mv = {amplitude('v(rfout)', first) * 1e3:.4f}")
        print(f"det_rise_{millivolts}mv_mv = {(working - off) * 1e3:.4f}")
        print(f"det_2pct_{millivolts}mv_mv = {sensitivity * 1e3:.4f}")
        print(f"settle_up_{millivolts}mv_ns = {max(rise, back) * 1e9:.3f}")
        print(f"settle_down_{millivolts}mv_ns = {max(fall, off_again) * 1e9:.3f}")
        # the same amplitude reached from off and from 30% must give the same level
        print(f"det_repeat_{millivolts}mv_mv = {abs(level(first + 3) - working) * 1e3:.4f}")
    print(f"settle_worst_ns = {worst * 1e9:.3f}")
    print(f"det_off_v = {level(0):.5f}")

    # amplitude into the peak detector, and its compression from 5 to 20 mV
    small = amplitude("v(xdet.pk)", FIVE_MV) / amplitude("v(rfout)", FIVE_MV)
    large = amplitude("v(xdet.pk)", GROUPS[20]) / amplitude("v(rfout)", GROUPS[20])
    print(f"pk_5mv_mv = {amplitude('v(xdet.pk)', FIVE_MV) * 5e-3 / amplitude('v(rfout)', FIVE_MV) * 1e3:.3f}")
    print(f"pk_20mv_mv = {amplitude('v(xdet.pk)', GROUPS[20]) * 1e3:.3f}")
    print(f"comp_20mv_db = {20 * np.log10(small / large):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
