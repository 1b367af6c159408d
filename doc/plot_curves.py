"""Generator of the datasheet's curves, doc/*.png, from a run of `signoff sim benches/curves.toml curves`.

    python3 doc/plot_curves.py build/curves doc

The PNGs are generated files: redraw them with this script and commit them with it."""

import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot as plt

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]
COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:purple"}
BAND = (2.40e9, 2.48e9)
P1DB_LIMIT = -30.0
CODES = 32
SIZE = (6, 3.5)
DPI = 100
FILES = {
    "frequency.csv": ["frequency_hz", "s11_db", "s21_db", "nf_db"],
    "codes.csv": ["code", "s21_db", "detector_v"],
    "compression.csv": ["input_dbm", "output_dbm", "gain_db"],
    "summary.csv": ["commit", "code", "s11_max_db", "s21_db", "nf_db", "ip1db_dbm", "compressed"],
}


class CurvesError(Exception):
    """A run folder that lacks a corner or holds a file that can't be read."""


def read_csv(path, names):
    """Columns of a CSV file whose header row is exactly names, as lists of strings."""
    path = Path(path)
    if not path.is_file():
        raise CurvesError(f"missing {path}")
    with open(path, newline="") as file:
        rows = [row for row in csv.reader(file) if row]
    if not rows:
        raise CurvesError(f"{path} is empty")
    header, *rows = rows
    if [name.strip() for name in header] != names:
        raise CurvesError(f"{path} has the header {','.join(header)}, not {','.join(names)}")
    if not rows:
        raise CurvesError(f"{path} has a header but no data")
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise CurvesError(f"{path} line {number}: {len(row)} fields where the header names {len(names)}")
    return {name: [row[index].strip() for row in rows] for index, name in enumerate(names)}


def numbers(path, columns, name):
    """One column as finite floats."""
    try:
        values = np.array([float(text) for text in columns[name]])
    except ValueError:
        raise CurvesError(f"{path}: {name} holds a field that is not a number") from None
    if not np.isfinite(values).all():
        raise CurvesError(f"{path}: {name} holds NaN or inf")
    return values


def increasing(path, values, name):
    if values.size < 2 or (np.diff(values) <= 0).any():
        raise CurvesError(f"{path}: {name} does not increase over two or more rows")
    return values


def corner_folder(run, corner):
    return Path(run) / "spec" / "curves" / corner


def read_corner(run, corner):
    """Every table of one corner's bench folder, checked."""
    folder = corner_folder(run, corner)
    if not folder.is_dir():
        raise CurvesError(f"no folder for the corner {corner}: {folder}")
    data = {}
    for file, names in FILES.items():
        path = folder / file
        columns = read_csv(path, names)
        if file == "summary.csv":
            if len(columns["commit"]) != 1 or not columns["commit"][0]:
                raise CurvesError(f"{path} must hold one row with a commit")
            data["commit"] = columns["commit"][0]
            names = names[1:]
        data[file] = {name: numbers(path, columns, name) for name in names}

    frequency = data["frequency.csv"]
    increasing(folder / "frequency.csv", frequency["frequency_hz"], "frequency_hz")
    codes = data["codes.csv"]["code"]
    if not np.array_equal(codes, np.arange(CODES)):
        raise CurvesError(f"{folder / 'codes.csv'}: the codes are not 0 to {CODES - 1} in order")
    increasing(folder / "compression.csv", data["compression.csv"]["input_dbm"], "input_dbm")
    code = data["summary.csv"]["code"][0]
    if code != int(code) or not 0 <= code < CODES:
        raise CurvesError(f"{folder / 'summary.csv'}: the code {code:g} is not one of 0 to {CODES - 1}")
    data["code"] = int(code)
    return data


def read_run(run):
    """All four corners, which must come from one commit."""
    corners = {corner: read_corner(run, corner) for corner in CORNERS}
    commits = sorted({data["commit"] for data in corners.values()})
    if len(commits) != 1:
        raise CurvesError(f"the corners of {run} come from the commits {', '.join(commits)}")
    return corners, commits[0]


def source(commit):
    return f"extracted core, signoff sim curves at commit {commit}, drawn by doc/plot_curves.py"


def finish(figure, path, commit):
    figure.text(0.99, 0.01, source(commit), ha="right", va="bottom", fontsize=6.5, color="0.35")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def label(corner, data):
    return f"{corner} (code {data['code']})"


def plot_frequency(corners, commit, path):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], 4.2))
    for corner, data in corners.items():
        table = data["frequency.csv"]
        ghz = table["frequency_hz"] / 1e9
        top.plot(ghz, table["s21_db"], color=COLOURS[corner], label=label(corner, data))
        bottom.plot(ghz, table["nf_db"], color=COLOURS[corner])
    for axes in (top, bottom):
        axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.88", zorder=0)
        axes.grid(True, color="0.9")
    top.set_ylabel("S21 (dB)")
    bottom.set_ylabel("NF (dB)")
    bottom.set_xlabel("frequency (GHz)")
    top.set_title("S21 and noise figure at the trimmed code", fontsize=10)
    top.legend(fontsize=7, ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, path, commit)


def plot_by_code(corners, commit, path, column, ylabel, title):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, data in corners.items():
        table = data["codes.csv"]
        code = data["code"]
        axes.plot(table["code"], table[column], color=COLOURS[corner], marker=".", markersize=4,
                  label=label(corner, data))
        axes.plot(code, table[column][code], color=COLOURS[corner], marker="o", markersize=8, fillstyle="none")
    axes.set_xlim(-0.5, CODES - 0.5)
    axes.margins(y=0.2)
    axes.set_xlabel("code (circle: trimmed code)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, color="0.9")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, path, commit)


def plot_compression(corners, commit, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, data in corners.items():
        table = data["compression.csv"]
        ip1db = data["summary.csv"]["ip1db_dbm"][0]
        axes.plot(table["input_dbm"], table["gain_db"], color=COLOURS[corner], marker=".", markersize=4,
                  label=f"{label(corner, data)}, P1dB {ip1db:.1f} dBm")
        axes.plot(ip1db, np.interp(ip1db, table["input_dbm"], table["gain_db"]), color=COLOURS[corner],
                  marker="x", markersize=8)
    axes.axvline(P1DB_LIMIT, color="0.3", linestyle="--", linewidth=1)
    axes.text(P1DB_LIMIT + 0.3, 0.04, "P1dB limit", transform=axes.get_xaxis_transform(), fontsize=7, color="0.3")
    axes.set_xlabel("available input power (dBm), cross: P1dB")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Gain at 2.44 GHz against input power, trimmed code", fontsize=10)
    axes.grid(True, color="0.9")
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, path, commit)


def main(argv):
    if len(argv) != 2:
        raise CurvesError("usage: plot_curves.py RUN_FOLDER DOC_FOLDER")
    run, doc = (Path(arg) for arg in argv)
    corners, commit = read_run(run)
    doc.mkdir(parents=True, exist_ok=True)
    plot_frequency(corners, commit, doc / "s21_nf_frequency.png")
    plot_by_code(corners, commit, doc / "s21_code.png", "s21_db", "S21 at 2.44 GHz (dB)",
                 "S21 at 2.44 GHz against code")
    plot_by_code(corners, commit, doc / "detector_code.png", "detector_v", "DET_OUT (V)",
                 "Test-mode detector level against code")
    plot_compression(corners, commit, doc / "compression.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CurvesError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        sys.exit(1)
