"""curves bench: the datasheet's curves at the trimmed code, written as CSV for doc/plot_curves.py."""

import csv
import subprocess

import numpy as np

from benches.fixture import F0, ROOT, Corner, deck, run, run_bench, table
from benches.rf import BAND, POWERS, compression, noise_mode
from benches.testmode import s21_by_code, sweep
from prelna import measure
from prelna.table import MeasurementError

START = 1.6e9
STOP = 3.4e9
POINTS = 181


def commit():
    """The project's commit, marked dirty where tracked files differ from it."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=7", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasurementError(f"cannot name the run's commit: {error}") from None
    return head + ("-dirty" if changes else "")


def write_csv(corner, name, header, rows):
    with open(corner.folder / name, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(header)
        writer.writerows(rows)


def frequency_sweep(corner, code):
    """S11, S21 and NF from 1.6 to 3.4 GHz, with the source at 290 K and a noiseless load."""
    control = f"""ac lin {POINTS} {START:.6g} {STOP:.6g}
set wr_singlescale
set wr_vecnames
wrdata curves_ac.txt v(rfin) v(out)
noise v(out) VRF lin {POINTS} {START:.6g} {STOP:.6g}
setplot noise1
wrdata curves_noise.txt onoise_spectrum"""
    run(corner, "curves_ac", deck(corner, "prelna S-parameters and noise over frequency", noise_mode(corner, code),
                                  control), ["curves_ac.txt", "curves_noise.txt"])
    data = table(corner, "curves_ac.txt", ["v(rfin)", "v(out)"])
    noise = table(corner, "curves_noise.txt", ["onoise_spectrum"])
    freq = data["frequency"]
    if freq.shape != noise["frequency"].shape or not np.allclose(freq, noise["frequency"], rtol=1e-9):
        raise MeasurementError("the AC and noise runs do not share their frequencies")
    s11 = measure.s11(data["v(rfin)"], np.ones_like(freq))
    s21 = measure.s21(data["v(out)"], np.ones_like(freq))
    gain = np.abs(data["v(out)"])
    nf = measure.nf_db(noise["onoise_spectrum"], gain)
    nf_f0 = measure.nf_db(np.interp(F0, freq, noise["onoise_spectrum"]), np.interp(F0, freq, gain))
    figures = {
        "s11_max_db": measure.band_max_db(freq, s11, *BAND),
        "s21_db": measure.value_at_db(freq, s21, F0),
        "nf_db": nf_f0,
    }
    return freq, measure.magnitude_db(s11), measure.magnitude_db(s21), nf, figures


def main():
    corner = Corner()
    run_name = commit()
    levels, code, _ = sweep(corner)

    freq, s11_db, s21_db, nf_db, figures = frequency_sweep(corner, code)
    write_csv(corner, "frequency.csv", ["frequency_hz", "s11_db", "s21_db", "nf_db"],
              ([f"{f:.6e}", f"{a:.4f}", f"{b:.4f}", f"{c:.4f}"] for f, a, b, c in zip(freq, s11_db, s21_db, nf_db)))

    s21_codes = s21_by_code(corner)
    write_csv(corner, "codes.csv", ["code", "s21_db", "detector_v"],
              ([index, f"{s21:.4f}", f"{level:.6f}"] for index, (s21, level) in enumerate(zip(s21_codes, levels,
                                                                                                strict=True))))

    ip1db, reached, amplitudes = compression(corner, code)
    output_dbm = measure.sine_dbm(amplitudes)
    write_csv(corner, "compression.csv", ["input_dbm", "output_dbm", "gain_db"],
              ([f"{p:.2f}", f"{out:.4f}", f"{out - p:.4f}"] for p, out in zip(POWERS, output_dbm)))

    write_csv(corner, "summary.csv", ["commit", "code", "s11_max_db", "s21_db", "nf_db", "ip1db_dbm", "compressed"],
              [[run_name, code, f"{figures['s11_max_db']:.3f}", f"{figures['s21_db']:.3f}",
                f"{figures['nf_db']:.3f}", f"{ip1db:.3f}", int(reached)]])

    if not reached:
        print(f"no 1 dB compression up to {POWERS[-1]:.0f} dBm; ip1db_dbm is that input power")
    print(f"run at commit {run_name}")
    print(f"code = {code}")
    print(f"s11_max_db = {figures['s11_max_db']:.3f}")
    print(f"s21_db = {figures['s21_db']:.3f}")
    print(f"nf_db = {figures['nf_db']:.3f}")
    print(f"ip1db_dbm = {ip1db:.3f}")


if __name__ == "__main__":
    run_bench("curves", main)
