"""Generator of doc/model_sweep.csv and the model's plots, from a run of `signoff sim benches/sweep.toml model_sweep`.

    python3 doc/plot_sweep.py build/sweep doc

The CSV and PNGs are generated files: remake them with `make sweep` and commit them with this script.
Every figure in them comes from the model, fitted at each setting and temperature from block AC benches
on the extracted core. A run that failed is recorded in the CSV with its reason, and makes the script
exit non-zero after writing.
"""

import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot as plt

# slow_cold and slow_hot share ss, 1.62 V and high passives, so one temperature sweep serves both
SETTINGS = {"tt": "tt, 1.80 V", "slow_hot": "ss, 1.62 V, high passives", "fast_cold": "ff, 1.98 V, low passives"}
CORNERS = {"tt": ("tt", 27), "slow_cold": ("slow_hot", -40), "slow_hot": ("slow_hot", 85),
           "fast_cold": ("fast_cold", -40)}
TRIM_TEMPERATURE = 27
TEMPERATURES = sorted(set(range(-40, 90, 5)) | {TRIM_TEMPERATURE})
FIXED_CODE = 15
CODES = 32
COLUMNS = ["commit", "code", "centre_ghz", "q", "l_nh", "rs_ohm", "gp_ms", "cp_ff", "s21_db", "nf_db", "s11_max_db"]
FIGURES = COLUMNS[2:]
COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:purple"}
SIZE = (6, 4.2)
DPI = 100


class SweepError(Exception):
    """A run that can't be read."""


def folder(run, setting, temperature):
    return Path(run) / "spec" / "model_sweep" / f"{setting}_temp_{float(temperature)}"


def read_point(run, setting, temperature):
    """One setting and temperature: its commit and a table of figures by code."""
    path = folder(run, setting, temperature) / "model_sweep.csv"
    if not path.is_file():
        raise SweepError(f"no {path}")
    with open(path, newline="") as file:
        rows = [row for row in csv.reader(file) if row]
    if not rows or rows[0] != COLUMNS:
        raise SweepError(f"{path} does not start with the header {','.join(COLUMNS)}")
    rows = rows[1:]
    if len(rows) != CODES or any(len(row) != len(COLUMNS) for row in rows):
        raise SweepError(f"{path} does not hold {CODES} full rows")
    commits = {row[0] for row in rows}
    if len(commits) != 1:
        raise SweepError(f"{path} names more than one commit")
    try:
        values = np.array([[float(field) for field in row[1:]] for row in rows])
    except ValueError:
        raise SweepError(f"{path} holds a field that is not a number") from None
    if not np.isfinite(values).all():
        raise SweepError(f"{path} holds NaN or inf")
    if not np.array_equal(values[:, 0], np.arange(CODES)):
        raise SweepError(f"{path}: the codes are not 0 to {CODES - 1} in order")
    return commits.pop(), {name: values[:, index + 1] for index, name in enumerate(FIGURES)}


def failure_reason(run, setting, temperature, error):
    log = folder(run, setting, temperature) / "command.log"
    if log.is_file():
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
        if lines:
            return f"{error}; the bench's last line: {lines[-1]}"
    return str(error)


def read_run(run):
    """Every setting and temperature: the tables that were read and the failures with their reasons."""
    points, failures, commits = {}, {}, set()
    for setting in SETTINGS:
        for temperature in TEMPERATURES:
            try:
                commit, table = read_point(run, setting, temperature)
            except SweepError as error:
                failures[(setting, temperature)] = failure_reason(run, setting, temperature, error)
                continue
            points[(setting, temperature)] = table
            commits.add(commit)
    if len(commits) > 1:
        raise SweepError(f"the runs come from the commits {', '.join(sorted(commits))}")
    if not points:
        raise SweepError(f"no run of {run} could be read")
    return points, failures, commits.pop()


def write_csv(path, points, failures, commit):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["setting", "temp_c", "code", *FIGURES, "commit", "failure"])
        for setting in SETTINGS:
            for temperature in TEMPERATURES:
                key = (setting, temperature)
                if key in failures:
                    writer.writerow([setting, temperature, "", *[""] * len(FIGURES), commit, failures[key]])
                    continue
                table = points[key]
                for code in range(CODES):
                    writer.writerow([setting, temperature, code, *(f"{table[name][code]:.4f}" for name in FIGURES),
                                     commit, ""])


def trimmed_code(table):
    """The model's S21 peak at 2.44 GHz, which stands in for the test-mode trim."""
    return int(np.argmax(table["s21_db"]))


def finish(figure, path, commit):
    figure.text(0.99, 0.01, f"model fitted on the extracted core, make sweep at commit {commit}, "
                            f"drawn by doc/plot_sweep.py", ha="right", va="bottom", fontsize=6.5, color="0.35")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_codes(points, commit, path):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner, (setting, temperature) in CORNERS.items():
        table = points.get((setting, temperature))
        if table is None:
            continue
        label = f"{corner} ({temperature} C)"
        top.plot(range(CODES), table["s21_db"], color=COLOURS[corner], marker=".", markersize=4, label=label)
        bottom.plot(range(CODES), table["nf_db"], color=COLOURS[corner], marker=".", markersize=4)
    for axes in (top, bottom):
        axes.grid(True, color="0.9")
    top.set_ylabel("S21 (dB)")
    bottom.set_ylabel("NF (dB)")
    bottom.set_xlabel("code")
    top.set_title("Model S21 and noise figure at 2.44 GHz against code", fontsize=10)
    top.legend(fontsize=7, ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, path, commit)


def plot_temperature(points, commit, path):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for setting, name in SETTINGS.items():
        colour = COLOURS[setting]
        temperatures = [t for t in TEMPERATURES if (setting, t) in points]
        centre = [points[(setting, t)]["centre_ghz"][FIXED_CODE] for t in temperatures]
        top.plot(temperatures, centre, color=colour, marker=".", label=name)
        trimmed = points.get((setting, TRIM_TEMPERATURE))
        if trimmed is None:
            continue
        code = trimmed_code(trimmed)
        held = [points[(setting, t)]["s21_db"][code] for t in temperatures]
        retrimmed = [points[(setting, t)]["s21_db"].max() for t in temperatures]
        bottom.plot(temperatures, held, color=colour, marker=".", label=f"code {code} held")
        bottom.plot(temperatures, retrimmed, color=colour, linestyle=":", linewidth=1)
    for axes in (top, bottom):
        axes.grid(True, color="0.9")
    top.set_ylabel(f"centre, code {FIXED_CODE} (GHz)")
    bottom.set_ylabel("S21 at 2.44 GHz (dB)")
    bottom.set_xlabel(f"temperature (C); dotted: the best code at each temperature")
    top.set_title(f"Model centre at a fixed code, and S21 after one trim at {TRIM_TEMPERATURE} C", fontsize=10)
    top.legend(fontsize=7)
    bottom.legend(fontsize=7, ncol=3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, path, commit)


def main(argv):
    if len(argv) != 2:
        raise SweepError("usage: plot_sweep.py RUN_FOLDER DOC_FOLDER")
    run, doc = (Path(arg) for arg in argv)
    points, failures, commit = read_run(run)
    doc.mkdir(parents=True, exist_ok=True)
    write_csv(doc / "model_sweep.csv", points, failures, commit)
    plot_codes(points, commit, doc / "model_code.png")
    plot_temperature(points, commit, doc / "model_temperature.png")
    for (setting, temperature), reason in failures.items():
        print(f"plot_sweep: {setting} at {temperature} C failed: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except SweepError as error:
        print(f"plot_sweep: {error}", file=sys.stderr)
        sys.exit(1)
