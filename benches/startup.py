"""Post-processing of the startup deck: settling to the full-supply operating point."""

import os
from pathlib import Path

from benches.fixture import run_bench
from prelna import measure
from prelna.table import read_table, read_values

RAMP = 1e-6
LOAD_BAND = 0.02
CURRENT_BAND = 0.05


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    entries = []
    for code in (0, 31):
        target = read_values(folder / f"startup_op_{code}.txt", ["load_op", "idd_op"])
        data = read_table(folder / f"startup_{code}.txt", ["v(xdut.load)", "i(vsupply)"])
        load = measure.settle_to(data["time"], data["v(xdut.load)"], target["load_op"], LOAD_BAND, RAMP)
        current = measure.settle_to(data["time"], data["i(vsupply)"], target["idd_op"],
                                    CURRENT_BAND * abs(target["idd_op"]), RAMP)
        for what, (settle, settled) in (("load", load), ("current", current)):
            print(f"{what}_code{code}_ns = {settle * 1e9:.1f}")
            if not settled:
                print(f"the {what} never reached the operating point at code {code}; its time is the watch window")
        entries += [(f"load at code {code}", *load), (f"current at code {code}", *current)]
    _, settle, _ = measure.worst_time(entries)
    print(f"settle_ns = {settle * 1e9:.1f}")


if __name__ == "__main__":
    run_bench("startup", main)
