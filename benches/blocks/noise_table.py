"""Noise factor shares by device from a core_noise run, from the project's root:
python3 -m benches.blocks.noise_table RUN_LOG"""

import re
import sys

from prelna.measure import BOLTZMANN, nf_db

BANDWIDTH = 2e6  # the core_noise deck integrates over 2 MHz around 2.44 GHz
T0 = 290.0
RS = 50.0

log = open(sys.argv[1]).read()
gain = float(re.search(r"^gain_db\s*=\s*(\S+)", log, re.M).group(1))
totals = {name: float(value) for name, value in re.findall(r"^onoise_total(\S*) = (\S+)", log, re.M)}
if "" not in totals:
    sys.exit("no onoise_total in the log")
voltage_gain = 10 ** (gain / 20)
print(f"noise figure {nf_db(totals[''] / BANDWIDTH ** 0.5, voltage_gain, RS, T0):.2f} dB, "
      f"gain from EMF to OUT {gain:.2f} dB")
# each device's share of the noise factor: its output noise over the source's
source = 4 * BOLTZMANN * T0 * RS * voltage_gain ** 2 * BANDWIDTH
devices = {name.lstrip("._"): value for name, value in totals.items()
           if name and not re.search(r"\.(id|rd|rs|1overf|thermal|flicker|igs|igd|igb)$|_thermal$", name)}
for name, value in sorted(devices.items(), key=lambda item: -item[1])[:15]:
    print(f"{value ** 2 / source:7.3f}  {name}")
