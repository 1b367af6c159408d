"""trim bench: the test-mode sweep, the trim, detector settling and S21 at every code."""

import numpy as np

from benches.fixture import Corner, run_bench
from benches.testmode import jumps, s21_by_code, sweep


def main():
    corner = Corner()
    levels, code, windows = sweep(corner)
    settling, swing = jumps(corner, levels, code, windows)
    s21 = s21_by_code(corner)
    peak = int(np.argmax(s21))

    for index, level in enumerate(levels):
        print(f"level_{index} = {level:.6f}")
    for index, value in enumerate(s21):
        print(f"s21_{index}_db = {value:.3f}")
    if not settling.settled:
        print(f"detector never settled on the jump from code {settling.start_code} to {settling.end_code}; "
              "settle_ns is the window length")
    print(f"code = {code}")
    print(f"s21_peak_code = {peak}")
    print(f"code_error = {abs(code - peak)}")
    print(f"settle_ns = {settling.time * 1e9:.3f}")
    print(f"det_swing_mv = {swing * 1e3:.3f}")


if __name__ == "__main__":
    run_bench("trim", main)
