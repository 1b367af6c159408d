"""Noise factor shares by device from a core_noise run: benches/blocks/noise_table.py RUN_LOG"""

import math
import re
import sys

BOLTZMANN = 1.380649e-23
BANDWIDTH = 2e6

log = open(sys.argv[1]).read()
gain = float(re.search(r"^gain_db\s*=\s*(\S+)", log, re.M).group(1))
totals = {name: float(value) for name, value in re.findall(r"^onoise_total(\S*) = (\S+)", log, re.M)}
if "" not in totals:
    sys.exit("no onoise_total in the log")
source = 4 * BOLTZMANN * 290 * 50 * 10 ** (gain / 10) * BANDWIDTH
print(f"noise figure {10 * math.log10(totals[''] ** 2 / source):.2f} dB, gain from EMF to OUT {gain:.2f} dB")
devices = {name.lstrip("._"): value for name, value in totals.items()
           if name and not re.search(r"\.(id|rd|rs|1overf|thermal|flicker|igs|igd|igb)$|_thermal$", name)}
for name, value in sorted(devices.items(), key=lambda item: -item[1])[:15]:
    print(f"{value ** 2 / source:7.3f}  {name}")
