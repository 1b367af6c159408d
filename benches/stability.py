"""Post-processing of the stability deck: the worst decay over the 32 kicks."""

import os
from pathlib import Path

from benches.fixture import run_bench
from prelna import measure
from prelna.table import read_table

HOLD = 30e-9
KICK = 3e-9


def main():
    data = read_table(Path(os.environ["SIGNOFF_DIR"]) / "stability.txt", ["v(xdut.load)"])
    time, load = data["time"], data["v(xdut.load)"]
    entries = []
    for code in range(32):
        start = code * HOLD + KICK
        decay, decayed = measure.decay_time(time, load, start, (code + 1) * HOLD)
        entries.append((code, decay, decayed))
        print(f"decay_code{code}_ns = {decay * 1e9:.3f}")
    code, decay, decayed = measure.worst_time(entries)
    if not decayed:
        print(f"code {code} never decayed; decay_ns is its watch window")
    print(f"worst_code = {code}")
    print(f"decay_ns = {decay * 1e9:.3f}")


if __name__ == "__main__":
    run_bench("stability", main)
