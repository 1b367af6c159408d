"""model_sweep bench: the model fitted at one corner and temperature, written out at every code."""

import numpy as np

from benches.curves import commit, write_csv
from benches.fixture import F0, Corner, run_bench
from benches.model import BAND, fit
from prelna import model

NOISE_CODES = (0, 15, 31)
HEADER = ["commit", "code", "centre_ghz", "q", "l_nh", "rs_ohm", "gp_ms", "cp_ff", "s21_db", "nf_db", "s11_max_db"]


def main():
    corner = Corner()
    run_name = commit()
    amplifier = fit(corner, NOISE_CODES)
    band = np.linspace(*BAND, 17)
    s11 = float(max(model.db(amplifier.s11(band))))
    rows = []
    for code, tank in enumerate(amplifier.tanks):
        rows.append([run_name, code, f"{tank.centre() / 1e9:.5f}", f"{tank.quality():.4f}", f"{tank.L * 1e9:.4f}",
                     f"{tank.Rs:.4f}", f"{tank.Gp * 1e3:.5f}", f"{tank.Cp * 1e15:.3f}",
                     f"{float(model.db(amplifier.s21(F0, code))):.4f}", f"{float(amplifier.nf_db(F0, code)):.4f}",
                     f"{s11:.4f}"])
    write_csv(corner, "model_sweep.csv", HEADER, rows)

    best = amplifier.best_code(F0)
    print(f"best_code = {best}")
    print(f"s21_db = {float(model.db(amplifier.s21(F0, best))):.3f}")
    print(f"nf_db = {float(amplifier.nf_db(F0, best)):.3f}")


if __name__ == "__main__":
    run_bench("model_sweep", main)
