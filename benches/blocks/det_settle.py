#!/usr/bin/env python3
"""DET_OUT settling, ripple and level order from det_step's wrdata, after a 1.64 ns trailing boxcar."""
import sys

import numpy as np

BOXCAR = 1.64e-9
GRID = 1e-12
PLATEAU = 20e-9
STEPS = {"settle_0_to_10mv_ns": 20e-9, "settle_10_to_5mv_ns": 40e-9,
         "settle_5_to_10mv_ns": 60e-9, "settle_10_to_0mv_ns": 80e-9}


def boxcar(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 1000:
        sys.exit(f"error: {path} holds no waveform")
    time = np.arange(0.0, data[-1, 0], GRID)
    value = np.interp(time, data[:, 0], data[:, 1])
    width = int(round(BOXCAR / GRID))
    total = np.concatenate(([0.0], np.cumsum(value)))
    return time[width - 1:], (total[width:] - total[:-width]) / width


def main():
    time, smooth = boxcar(sys.argv[1])
    # ngspice leaves its progress line open
    print()
    at = lambda t: smooth[np.searchsorted(time, t)]
    ripple = 0.0
    for name, start in STEPS.items():
        end = start + PLATEAU - GRID
        if end > time[-1]:
            sys.exit(f"error: waveform ends before {end * 1e9:.0f} ns")
        final = at(end)
        tolerance = 0.01 * abs(final - at(start))
        window = (time >= start) & (time <= end)
        outside = np.nonzero(np.abs(smooth[window] - final) > tolerance)[0]
        settle = time[window][outside[-1]] - start if outside.size else 0.0
        print(f"{name} = {settle * 1e9:.3f}")
        tail = (time >= end - 4e-9) & (time <= end)
        ripple = max(ripple, np.ptp(smooth[tail]))
    print(f"ripple_mv = {ripple * 1e3:.4f}")

    # plateau ends in order of amplitude: 0, 5, 10, 20, 30 and 40 mV
    levels = [at(t - GRID) for t in (20e-9, 60e-9, 40e-9, 140e-9, 160e-9, 180e-9)]
    print(f"det_rise_min_mv = {min(np.diff(levels)) * 1e3:.3f}")


if __name__ == "__main__":
    main()
