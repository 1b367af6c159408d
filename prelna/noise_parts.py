"""Output noise of an ngspice .noise run, summed by the part of the amplifier where it enters."""

import re
from collections import defaultdict

import numpy as np

from prelna.table import MeasurementError

TOTAL = "onoise_total"
SOURCE = "rrf"
# leaves and bench elements by the node where their noise enters
LEAF_PARTS = {"xbuf": "buffer", "xdet": "buffer", "xinj": "input", "xcin": "cg", "xbias": "load", "xdac": "load"}
BENCH_PARTS = {"rtestin": "input", "rtesten": "input"}
SINK_NETS = {"in", "ssink"}
CG_GATE = "vg"
CASCODE_GATE = "vcas"
SUPPLY_NETS = {"vdd", "vss"}
# the load node's lines, each by the core's nets that its devices touch, in
# the order they are tried; the bias and DAC leaves and the bench's code pins
# feed the load node as bias lines
LOAD_LINES = (
    ("pair", {"g1", "sa", "sb", "tail"}),
    ("follower", {"sf", "gf", "fss"}),
    ("x", {"x", "g3", "pxg", "pxs", "do", "d0", "d1", "d2", "d3", "d4"}),
    ("feeds", {"dcg", "load"}),
)
LINES = ("follower", "x", "pair", "cascode", "feeds")


def read_totals(text):
    """'onoise_total... = value' lines of ngspice's noise2 plot, as printed by 'print all'."""
    totals = {}
    for line in text.splitlines():
        match = re.match(rf"^({TOTAL}\S*)\s*=\s*(\S+)\s*$", line.strip())
        if not match:
            continue
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise MeasurementError(f"the noise total {name} is '{text_value}', not a number") from None
        if not np.isfinite(value) or value < 0:
            raise MeasurementError(f"the noise total {name} is {value}")
        if name in totals:
            raise MeasurementError(f"the noise total {name} is given twice")
        totals[name] = value
    if TOTAL not in totals:
        raise MeasurementError(f"no {TOTAL} in the noise run's output")
    return totals


def leaves(totals):
    """The totals that no other total breaks down further, each a single noise generator."""
    names = sorted(name for name in totals if name != TOTAL)
    found = {}
    for index, name in enumerate(names):
        following = names[index + 1] if index + 1 < len(names) else ""
        if not (following.startswith(name + ".") or following.startswith(name + "_")):
            found[name] = totals[name]
    # every generator's own total is the root sum of its parts, so the leaves add up
    whole = np.sqrt(sum(value ** 2 for value in found.values()))
    if not np.isclose(whole, totals[TOTAL], rtol=1e-3):
        raise MeasurementError(f"the noise generators add to {whole:.6g} V, not the total {totals[TOTAL]:.6g} V")
    return found


def element_path(name):
    """The instance path of a generator: 'onoise_total.m.xdut.xcore.x23.msky...id' -> ['xdut', 'xcore', 'x23', ...]."""
    rest = name[len(TOTAL):].lstrip("._")
    if re.match(r"^[a-z]\.", rest):
        return rest[2:].split(".")
    return [re.split(r"[._]", rest)[0]]


def core_devices(netlist):
    """prelna_core's instances with the named nets each reaches, through chains of resistor pieces over unnamed nets."""
    body = re.search(r"^\.subckt\s+prelna_core\b.*?$(.*?)^\.ends\b", netlist, re.M | re.S | re.I)
    if not body:
        raise MeasurementError("the netlist holds no prelna_core")
    devices = {}
    capacitors = set()
    for line in body.group(1).splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*+.":
            continue
        nets = [field.lower() for field in fields[1:] if "=" not in field]
        name = fields[0].lower()
        if name.startswith("x") and len(nets) >= 3:
            devices[name] = nets[:-1]
            if "cap_" in nets[-1]:
                capacitors.add(name)
        elif name[0] in "rc" and len(nets) >= 2:
            devices[name] = nets[:2]
            if name[0] == "c":
                capacitors.add(name)
    if not devices:
        raise MeasurementError("prelna_core holds no devices")

    unnamed = defaultdict(set)
    for name, nets in devices.items():
        for net in nets:
            if net.startswith("net_"):
                unnamed[net].add(name)

    def reach(name, seen):
        seen.add(name)
        ends = set()
        for net in devices[name]:
            if not net.startswith("net_"):
                ends.add(net)
                continue
            for other in unnamed[net] - seen:
                ends |= reach(other, seen)
        return ends

    return {name: (nets, reach(name, set()), name in capacitors) for name, nets in devices.items()}


def _part(nets, ends):
    if len(nets) == 4 and nets[1] == CG_GATE:
        return "cg"
    if ends & SINK_NETS:
        return "input"
    return "load"


def core_parts(netlist, devices=None):
    """Each prelna_core instance's part, from the nets it touches in the netlist.

    A device with its gate on VG is the CG device. A device on IN or SSINK
    (also through a chain of resistor pieces over unnamed nets) is the sink.
    Everything else feeds the load node.
    """
    devices = devices or core_devices(netlist)
    return {name: _part(nets, ends) for name, (nets, ends, _) in devices.items()}


def core_lines(netlist, devices=None):
    """The load line of each prelna_core instance that feeds the load node.

    The cascode is the device with its gate on VCAS; the others go to the
    first line of LOAD_LINES whose nets they touch. A load device that
    touches none of them fails, since its noise would go unaccounted;
    capacitors make no noise and are left out.
    """
    devices = devices or core_devices(netlist)
    lines = {}
    for name, (nets, ends, noiseless) in devices.items():
        if _part(nets, ends) != "load" or noiseless:
            continue
        if len(nets) == 4 and nets[1] == CASCODE_GATE:
            lines[name] = "cascode"
            continue
        # dummy fingers tied to a ring carry no current
        if ends <= SUPPLY_NETS:
            lines[name] = "feeds"
            continue
        line = next((line for line, line_nets in LOAD_LINES if ends & line_nets), None)
        if line is None:
            raise MeasurementError(f"prelna_core's {name} on {', '.join(sorted(ends))} is on no load line")
        lines[name] = line
    return lines


def part_of(path, core):
    if path[0] == SOURCE:
        return "source"
    if path[0] != "xdut":
        return BENCH_PARTS.get(path[0], "load")
    if len(path) < 2:
        raise MeasurementError(f"no leaf in the noise generator path {'.'.join(path)}")
    if path[1] == "xcore":
        if len(path) < 3 or path[2] not in core:
            raise MeasurementError(f"prelna_core has no instance for the noise generator {'.'.join(path)}")
        return core[path[2]]
    if path[1] not in LEAF_PARTS:
        raise MeasurementError(f"no part for the leaf {path[1]}")
    return LEAF_PARTS[path[1]]


def line_of(path, lines):
    """The load line of a generator that part_of puts on the load node."""
    if len(path) >= 3 and path[:2] == ["xdut", "xcore"]:
        if path[2] not in lines:
            raise MeasurementError(f"prelna_core's {path[2]} makes noise but is on no load line")
        return lines[path[2]]
    return "feeds"


def part_densities(text, netlist, bandwidth):
    """Output noise density (V/rtHz) of the source and of each part, from a run over bandwidth Hz."""
    densities, _ = part_and_line_densities(text, netlist, bandwidth)
    return densities


def part_and_line_densities(text, netlist, bandwidth):
    """part_densities, and the load part's density split by its lines (LINES)."""
    if not bandwidth > 0:
        raise MeasurementError(f"the noise bandwidth {bandwidth:g} Hz is not positive")
    devices = core_devices(netlist)
    core = core_parts(netlist, devices)
    lines = core_lines(netlist, devices)
    power = defaultdict(float)
    line_power = dict.fromkeys(LINES, 0.0)
    for name, value in leaves(read_totals(text)).items():
        path = element_path(name)
        part = part_of(path, core)
        power[part] += value ** 2
        if part == "load":
            line_power[line_of(path, lines)] += value ** 2
    if power["source"] == 0:
        raise MeasurementError(f"the noise run holds no source resistor {SOURCE}")
    return ({part: float(np.sqrt(value / bandwidth)) for part, value in power.items()},
            {line: float(np.sqrt(value / bandwidth)) for line, value in line_power.items()})
