"""Testbench surroundings of prelna and the ngspice runs of the command benches."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from prelna.table import MeasurementError, read_table, read_values

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "prelna.spice"
F0 = 2.44e9
CODE_PINS = ["CODE4", "CODE3", "CODE2", "CODE1", "CODE0"]
EDGE = 100e-12
PIN_RESISTANCE = 1e3
REFERENCE_KELVIN = 290.0


class Corner:
    """The run's corner, header and netlist as signoff hands them to a command."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(name)]
        if missing:
            raise MeasurementError("not run by signoff: " + ", ".join(missing) + " unset")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist, TOP):
            if not path.is_file():
                raise MeasurementError(f"missing {path}")


def run_bench(name, main):
    """Runs a bench's main; a measurement that can't be made exits non-zero with its reason."""
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def bits(code):
    return [(code >> (4 - index)) & 1 for index in range(5)]


def pin_pwl(levels, times, vdd):
    """PWL text of a pin that takes levels[k] (0 or 1) from times[k] on, with 100 ps edges."""
    points = [(0.0, levels[0] * vdd)]
    for level, before, start in zip(levels[1:], levels, times[1:]):
        if level != before:
            points.append((start, before * vdd))
            points.append((start + EDGE, level * vdd))
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def driven_pins(waves):
    """Each code pin driven through 1 kohm by its source, waves[k] for CODE_PINS[k]."""
    lines = []
    for pin, wave in zip(CODE_PINS, waves, strict=True):
        lines.append(f"V{pin} {pin}_SRC 0 {wave}")
        lines.append(f"R{pin} {pin}_SRC {pin} {PIN_RESISTANCE:g}")
    return "\n".join(lines)


def code_sources(schedule, vdd):
    """Code pins driven through 1 kohm; schedule is a list of (start time, code)."""
    times = [start for start, _ in schedule]
    return driven_pins(pin_pwl([bits(code)[index] for _, code in schedule], times, vdd)
                       for index in range(len(CODE_PINS)))


def static_code(code, vdd):
    """Code pins held at one code through 1 kohm, as DC sources that an AC run can alter."""
    return driven_pins(f"dc {bit * vdd}" for bit in bits(code))


def rf_port(rf_source, temp):
    """The 50 ohm RF source, its resistor held at 290 K whatever the circuit's temperature.

    ngspice 45 takes a resistor's instance temp= as 317 K at every circuit
    temperature, so the offset dtemp is used instead."""
    offset = REFERENCE_KELVIN - 273.15 - temp
    return f"""VRF RF_SRC 0 {rf_source}
RRF RF_SRC RFIN 50 dtemp={offset:.4f}"""


def surroundings(corner, rf_source, test_enable, test_tone, code_lines):
    """Everything around the chip: supply, IREF, pads, ports, pins and the voltmeter."""
    vdd = corner.vdd
    return f"""
* supply and reference
VSUPPLY VDD_SRC 0 {vdd}
RSUPPLY VDD_SRC VDD 0.1
IIREF VDD IREF 10u
RIREF VDD IREF 10meg

* RF input port
{rf_port(rf_source, corner.temp)}
CPADIN RFIN 0 200f

* RF output port through a bench DC block
CPADOUT RFOUT 0 200f
CBLOCK RFOUT OUT 100p
RLOAD OUT 0 50

* test pins
VTESTEN TEST_EN_SRC 0 {test_enable}
RTESTEN TEST_EN_SRC TEST_EN {PIN_RESISTANCE:g}
VTESTIN TEST_SRC 0 {test_tone}
RTESTIN TEST_SRC TEST_IN 50

* voltmeter on DET_OUT
CDET DET_OUT 0 1p
RDET DET_OUT 0 1meg

{code_lines}

XDUT VDD 0 RFIN RFOUT IREF CODE4 CODE3 CODE2 CODE1 CODE0 TEST_EN TEST_IN DET_OUT prelna
"""


def deck(corner, title, body, control):
    return f"""{title}
.include {corner.header}
.include {corner.netlist}
.include {TOP}
{body}
.control
set num_threads=1
set numdgt=15
{control}
.endc
.end
"""


def faults(log):
    """Lines of an ngspice log that void its run.

    Dynamic gmin stepping that fails and hands over to true gmin stepping,
    which then completes, still ends on the operating point, so that pair of
    notes is no fault. A hand-over that does not complete is one.
    """
    lines = [line.strip() for line in log.splitlines()]
    bad = []
    for index, line in enumerate(lines):
        lower = line.lower()
        if not (lower.startswith("error") or "failed" in lower or "singular" in lower):
            continue
        if lower == "warning: dynamic gmin stepping failed" and _recovered(lines[index + 1:]):
            continue
        bad.append(line)
    return bad


def _recovered(after):
    for line in after:
        lower = line.lower()
        if lower == "note: true gmin stepping completed":
            return True
        if "failed" in lower or "stepping" in lower and lower != "note: starting true gmin stepping":
            return False
    return False


def run(corner, name, text, outputs):
    """Runs one deck in the bench folder; any error, or an output not written, fails."""
    path = corner.folder / f"{name}.spice"
    log = corner.folder / f"{name}.log"
    path.write_text(text)
    for output in outputs:
        (corner.folder / output).unlink(missing_ok=True)
    # stderr apart, so that ngspice's notes can't split a printed value
    result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    log.write_text(result.stdout + "\n* stderr\n" + result.stderr)
    bad = faults(result.stdout + "\n" + result.stderr)
    if result.returncode != 0 or bad:
        raise MeasurementError(f"ngspice failed in {log}: " + ("; ".join(bad[:3]) or f"exit {result.returncode}"))
    for output in outputs:
        if not (corner.folder / output).is_file():
            raise MeasurementError(f"{name} wrote no {output}; see {log}")
    return result.stdout


def table(corner, output, names):
    return read_table(corner.folder / output, names)


def values(corner, output, names):
    return read_values(corner.folder / output, names)
