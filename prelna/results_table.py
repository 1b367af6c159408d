"""Prints the results table of the README and the datasheet from a schematic run and an extracted run of signoff.

Each cell is the worst figure of a row at one corner (samples and source
resistances folded in), schematic first, then extracted, and with --model the
model's figure third where the model gives one. A row or corner that a run
does not hold prints as a dash.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

from prelna.table import MeasurementError, parse_values

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]


def limits(path):
    specs = tomllib.loads(Path(path).read_text())["spec"]
    return {spec["name"]: spec for spec in specs}


def corner_of(where):
    for corner in sorted(CORNERS, key=len, reverse=True):
        if where == corner or any(where.startswith(corner + mark) for mark in ("_", "/", " ")):
            return corner
    raise ValueError(f"no corner in '{where}'")


def worst_by_corner(path, specs):
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            spec = specs.get(record["row"])
            if spec is None:
                continue
            key = (record["row"], corner_of(record["where"]))
            value = float(record["value"])
            found[key] = worse(spec, found[key], value) if key in found else value
    return found


def margin(spec, value):
    """How far inside its limits a figure lies; the smaller, the worse."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    return min(sides)


def worse(spec, first, second):
    return first if margin(spec, first) <= margin(spec, second) else second


# rows that the model bench gives a figure for, and the figure's name
MODEL_FIGURES = {"s11": "model_s11_max_db", "s21": "model_s21_db", "nf": "model_nf_db",
                 "s21_stretch": "model_s21_db", "nf_stretch": "model_nf_db"}


def model_by_corner(run):
    """The model bench's figures at each corner, from its command.log in a signoff run's folder."""
    found = {}
    names = sorted(set(MODEL_FIGURES.values()))
    for corner in CORNERS:
        log = Path(run) / "spec" / "model" / corner / "command.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise ValueError(f"cannot read {log}: {error.strerror}") from None
        # the bench prints only 'name = number' lines; signoff's notes around them have no ' = '
        lines = [line for line in text.splitlines() if " = " in line]
        try:
            figures = parse_values(lines, names, log)
        except MeasurementError as error:
            raise ValueError(str(error)) from None
        for row, name in MODEL_FIGURES.items():
            found[(row, corner)] = figures[name]
    return found


def cell(value):
    return "-" if value is None else f"{value:.4g}"


def markdown_table(rows):
    header, *body = rows
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + \
        ["| " + " | ".join(row) + " |" for row in body]


def rst_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("schematic", help="values.csv of the schematic run")
    parser.add_argument("extracted", help="values.csv of the run on the extracted core")
    parser.add_argument("--model", help="folder of a signoff run that holds the model bench, for a third figure")
    parser.add_argument("--limits", default="signoff/prelna.limits.toml")
    parser.add_argument("--rst", action="store_true", help="a reStructuredText list-table, for the datasheet")
    args = parser.parse_args(argv)

    specs = limits(args.limits)
    try:
        runs = [worst_by_corner(path, specs) for path in (args.schematic, args.extracted)]
        model = model_by_corner(args.model) if args.model else {}
    except (OSError, KeyError, ValueError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1

    rows = [["Row", "Limit", *CORNERS]]
    for name, spec in specs.items():
        bound = (f"at least {spec['min']:g}" if "min" in spec else "") + \
                (" and " if "min" in spec and "max" in spec else "") + \
                (f"at most {spec['max']:g}" if "max" in spec else "")
        unit = spec.get("unit", "")
        cells = [f"{cell(runs[0].get((name, corner)))} / {cell(runs[1].get((name, corner)))}"
                 + (f" / {cell(model[(name, corner)])}" if (name, corner) in model else "")
                 for corner in CORNERS]
        rows.append([name, f"{bound} {unit}".strip(), *cells])
    print("\n".join(rst_table(rows) if args.rst else markdown_table(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
