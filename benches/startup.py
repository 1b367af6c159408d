"""Post-processing of the startup deck: settling to the full-supply operating point."""

import os
import sys
from pathlib import Path

from prelna import measure
from prelna.table import MeasurementError, read_table, read_values

RAMP = 1e-6
LOAD_BAND = 0.02
CURRENT_BAND = 0.05


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    worst = None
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
        candidate = max(load, current, key=lambda result: (not result[1], result[0]))
        worst = candidate if worst is None else max(worst, candidate, key=lambda result: (not result[1], result[0]))
    print(f"settle_ns = {worst[0] * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
