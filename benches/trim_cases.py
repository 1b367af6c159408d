"""Trims that a careless tester could run: RFOUT open, RFIN open, and the tone 6 dB low."""

import re

from benches.fixture import Corner, run_bench
from benches.testmode import TONE, sweep

OPEN = "1e9"


def open_rfout(body):
    changed = body.replace("RLOAD OUT 0 50", f"RLOAD OUT 0 {OPEN}")
    if changed == body:
        raise KeyError("no RLOAD line to open in the surroundings")
    return changed


def open_rfin(body):
    changed, count = re.subn(r"^RRF RF_SRC RFIN 50\b", f"RRF RF_SRC RFIN {OPEN}", body, flags=re.MULTILINE)
    if count != 1:
        raise KeyError("no RRF line to open in the surroundings")
    return changed


CASES = {
    "nominal": {},
    "rfout_open": {"ports": open_rfout},
    "rfin_open": {"ports": open_rfin},
    "tone_6db_low": {"tone": TONE / 2},
}


def main():
    corner = Corner()
    for case, options in CASES.items():
        levels, code, _ = sweep(corner, name=f"sweep_{case}", **options)
        print(f"code_{case} = {code}")
        print(f"swing_{case}_mv = {(levels.max() - levels.min()) * 1e3:.3f}")


if __name__ == "__main__":
    run_bench("trim_cases", main)
