"""prelna_core drawn on SKY130 layers from its netlist: two rows of devices about a routing channel."""
import math
import sys
from pathlib import Path

import klayout.db as db

NETLIST = Path(__file__).resolve().parent.parent / "spice" / "prelna_core.spice"
CELL = "prelna_core"

# the kit's devices drawn here, with their terminal count and the sizes read
MODELS = {
    "sky130_fd_pr__nfet_01v8": ("nfet", 4, ("w", "l", "nf")),
    "sky130_fd_pr__pfet_01v8": ("pfet", 4, ("w", "l", "nf")),
    "sky130_fd_pr__res_generic_po": ("res_generic_po", 2, ("w", "l")),
    "sky130_fd_pr__res_high_po_0p35": ("res_high_po_0p35", 3, ("w", "l")),
    "sky130_fd_pr__res_high_po_1p41": ("res_high_po_1p41", 3, ("w", "l")),
    "sky130_fd_pr__cap_mim_m3_1": ("cap_mim_m3_1", 2, ("w", "l")),
}
# the high-value poly resistors have their width in their name, so a card may
# leave w out
FIXED_WIDTH = {"res_high_po_0p35": 0.35, "res_high_po_1p41": 1.41}
# shortest body that the kit's device generator draws, um
MIN_LENGTH = {"res_high_po_0p35": 0.5, "res_high_po_1p41": 0.5}
# junction areas and perimeters are only for simulation
IGNORED = ("ad", "as", "pd", "ps")


class Device:
    def __init__(self, name, kind, nets, size):
        self.name, self.kind, self.nets, self.size = name, kind, nets, size


# filled from the netlist by main
DEVICES = {}
PORTS = []


def read_netlist(path, cell=CELL):
    """The cell's ports and its devices, by instance name. A card that this
    script cannot draw stops it, so nothing in the netlist goes undrawn."""
    cards = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("$")[0].split(";")[0].rstrip()
        if line.startswith("+") and cards:
            cards[-1][1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append([number, line.strip()])

    ports, devices, inside, ended = None, {}, False, False
    for number, card in cards:
        words = card.split()
        where = f"{path}:{number}"
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            ended = True
            break
        if words[0][0] not in "xX":
            sys.exit(f"{where}: no drawing for the card '{card}'")
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(words) - 1 - len(positional) != len(params) or not positional:
            sys.exit(f"{where}: cannot read the card '{card}'")
        model = positional[-1].lower()
        if model not in MODELS:
            sys.exit(f"{where}: {words[0]} is a {model}, which this script does not draw")
        kind, count, wanted = MODELS[model]
        nets = positional[:-1]
        if len(nets) != count:
            sys.exit(f"{where}: {words[0]} has {len(nets)} terminals, a {kind} has {count}")
        size = {}
        for key, value in params.items():
            try:
                size[key] = float(value)
            except ValueError:
                sys.exit(f"{where}: {words[0]} has {key}={value}, which is not a number in um")
        if size.pop("m", 1) != 1 or size.pop("mult", 1) != 1:
            sys.exit(f"{where}: {words[0]} has a multiplier, which this script does not draw")
        unknown = set(size) - set(wanted) - set(IGNORED)
        if unknown:
            sys.exit(f"{where}: {words[0]} has {' '.join(sorted(unknown))}, which this script does not draw")
        if kind in FIXED_WIDTH:
            fixed = FIXED_WIDTH[kind]
            if size.setdefault("w", fixed) != fixed:
                sys.exit(f"{where}: {words[0]} is {size['w']} um wide, a {kind} is {fixed} um")
        missing = [key for key in wanted if key not in size]
        if missing:
            sys.exit(f"{where}: {words[0]} gives no {' '.join(missing)}")
        if size["l"] < MIN_LENGTH.get(kind, 0):
            sys.exit(f"{where}: {words[0]} is {size['l']:g} um long, a {kind} at least {MIN_LENGTH[kind]:g} um")
        if "nf" in size:
            if size["nf"] != int(size["nf"]) or size["nf"] < 1:
                sys.exit(f"{where}: {words[0]} has nf={size['nf']:g}")
            size["nf"] = int(size["nf"])
        name = words[0].upper()
        if name in devices:
            sys.exit(f"{where}: {name} is given twice")
        devices[name] = Device(name, kind, nets, {key: size[key] for key in wanted})
    if ports is None:
        sys.exit(f"{path}: no subcircuit {cell}")
    if not ended:
        sys.exit(f"{path}: {cell} has no .ends")
    if not devices:
        sys.exit(f"{path}: {cell} holds no devices")
    return ports, devices


class Group:
    """Devices drawn finger by finger in one diffusion row. Each letter of the
    pattern is one finger of that member, and D is a dummy tied to the ring.
    Without a pattern, two members of equal nf alternate in pairs about the
    net they share."""

    def __init__(self, name, members, pattern=None):
        self.name, self.members, self.given = name, members, pattern

    def pattern(self):
        if self.given:
            return self.given
        counts = {finger_count(name) for name in self.members.values()}
        if len(self.members) != 2 or len(counts) != 1:
            sys.exit(f"{self.name}: alternating members must be two of equal nf")
        first, second = self.members
        count = counts.pop()
        if count == 1:
            return first + second
        if count % 2:
            sys.exit(f"{self.name}: alternating members need an even nf, not {count}")
        return (first + second * 2 + first) * (count // 2)


# Placement, left to right. The lower row's pins rise to the channel and the
# upper row's fall to it. Every device of the netlist is placed exactly once,
# alone or in a group.

# The slices mirror about the unit-1 pair (two single fingers) and the
# single unit-0 finger.
SLICE_HALF = "OO 44 33 44 OO 22 44 33 44 OO"
SLICES = Group("slices", {"O": "XM3O", "0": "XM30", "a": "XM31A", "b": "XM31B", "2": "XM32", "3": "XM33",
                          "4": "XM34"},
               f"D {SLICE_HALF} ab 0 {SLICE_HALF} D")
PAIR = Group("pair", {"A": "XM1A", "B": "XM1B"}, "D ABBA D")

UPPER_ROW = [
    "XRSINK", "XMCG", "XMCAS", "XRBL", "XCC3", "XRG3", SLICES, "XMSO",
    # each slice's two switches share its drain in one row
    Group("steer0", {"x": "XMX0", "d": "XMD0"}),
    Group("steer1", {"x": "XMX1", "d": "XMD1"}),
    Group("steer2", {"x": "XMX2", "d": "XMD2"}),
    Group("steer3", {"x": "XMX3", "d": "XMD3"}),
    Group("steer4", {"x": "XMX4", "d": "XMD4"}),
    "XRXF", "XMPX", "XRPX", "XMXS",
]
LOWER_ROW = [
    "XRT", "XRSA", "XRSB", "XRLF", "XRG1", PAIR, "XCC1",
    "XRDEGA", "XRDEGB", "XRFS", "XMFS", "XMF", "XRGF", "XCCF", "XCXF",
]


def entry_name(entry):
    return entry.name if isinstance(entry, Group) else entry


def check_placement(devices):
    """Every device placed once, and nothing placed that the netlist lacks."""
    placed = []
    for entry in UPPER_ROW + LOWER_ROW:
        placed += entry.members.values() if isinstance(entry, Group) else [entry]
    twice = sorted({name for name in placed if placed.count(name) > 1})
    unplaced = sorted(set(devices) - set(placed))
    absent = sorted(set(placed) - set(devices))
    problems = []
    if unplaced:
        problems.append(f"devices in the netlist with no place: {' '.join(unplaced)}")
    if absent:
        problems.append(f"places for devices that the netlist lacks: {' '.join(absent)}")
    if twice:
        problems.append(f"devices placed more than once: {' '.join(twice)}")
    if problems:
        sys.exit("prelna_core: " + "; ".join(problems))


# tallest resistor segment before a resistor is split into series pieces
MAX_SEGMENT = 18.0

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "met4_label": (71, 5), "met4_pin": (71, 16),
    "capm": (89, 44),
}

GRID = 0.005

# MOS row geometry, um
SD = 0.33          # source or drain between gates
BREAK = 0.40       # diffusion break between islands
BAR_GAP = 0.35     # diffusion to gate bar
BAR = 0.33         # gate bar height
RING = 0.41        # guard ring tap width
RING_GAP = 0.45    # device to guard ring
MARGIN = 0.8       # guard ring to cell edge
NWELL_OVER = 0.18  # n-well beyond the n-tap ring

# routing
PITCH = 0.8        # riser and track pitch
WIRE = 0.4         # riser and track width
POWER_WIRE = 1.0
POWER = ("VDD", "VSS")
# Nets of the tank and its gyrator keep a free riser place on each side and a
# track of their own or on a channel edge, since much of their wiring
# capacitance is to neighbouring wires.
QUIET = ("LOAD", "X", "G3", "GF", "G1", "IN")
# Nets whose track lies at one edge of the channel, next to the row that holds
# most of their pins, with a free track between it and the rest. Nets on the
# same edge share the track where their pins lie apart.
EDGE = {"X": "top", "G3": "top", "IN": "top", "GF": "bottom", "G1": "bottom", "LOAD": "bottom"}
# VSW's pins lie under X's, so its track goes low in the channel rather than
# along X's.
LOW = ("VSW",)
# Rows that carry one of these nets leave met1 off their source and drain
# strips. Opposite met1 strips 0.22 um apart couple about 94 aF per um of
# finger, against 57 aF for the li strips alone.
BARE = ("X", "LOAD", "IN", "DCG", "SF", "PXS", "DO",
        "D0", "D1", "D2", "D3", "D4", "SB", "SA", "FSS")
# These nets keep met1 on the strips of the devices whose source they are,
# since their series resistance counts there. li runs at about 13 ohm per
# square, so a bare strip down a 10 um finger adds some 50 ohm, against the
# pair's 24 ohm of degeneration and the input's 38 ohm.
KEEP = ("SA", "SB", "IN")


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(
            db.Box(*(int(round(snap(v) * 1000)) for v in (x1, y1, x2, y2))))

    def text(self, layer, string, x, y):
        self.cell.shapes(self.index[layer]).insert(
            db.Text(string, db.Trans(int(round(x * 1000)), int(round(y * 1000)))))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Fill a box with as many square cuts as fit, centred."""
        count_x = max(1, int((x2 - x1 - size) // (size + space)) + 1)
        count_y = max(1, int((y2 - y1 - size) // (size + space)) + 1)
        start_x = snap((x1 + x2) / 2 - (count_x * size + (count_x - 1) * space) / 2)
        start_y = snap((y1 + y2) / 2 - (count_y * size + (count_y - 1) * space) / 2)
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.box(layer, x, y, x + size, y + size)


class Pin:
    """Where a net's riser may start, anywhere from x1 to x2: on a met2 strip
    (via2 up), a met4 arm from a MIM top plate (via3 down) or a met3 bottom
    plate. Strips and arms are drawn once the riser is placed, over their core
    (x from core[0] to core[1], half height half) and on to the riser."""

    def __init__(self, net, x1, x2, y, start="met2", core=None, half=0.0):
        self.net, self.x1, self.x2, self.y, self.start = net, x1, x2, y, start
        self.core, self.half = core, half
        self.riser = None

    def moved(self, dx, dy):
        core = None if self.core is None else (self.core[0] + dx, self.core[1] + dx)
        return Pin(self.net, self.x1 + dx, self.x2 + dx, self.y + dy, self.start, core, self.half)


# MOS devices

def terminals(name):
    """(gate, source, drain) of a MOS device."""
    drain, gate, source, _ = DEVICES[name].nets
    return gate, source, drain


def finger_count(name):
    return DEVICES[name].size["nf"]


def finger_list(name):
    """(gate, left, right) of each finger of a device, alternating to share diffusion."""
    gate, source, drain = terminals(name)
    return [(gate, source, drain) if i % 2 == 0 else (gate, drain, source)
            for i in range(finger_count(name))]


def finger_width(name):
    size = DEVICES[name].size
    return size["w"] / size["nf"]


def matched_fingers(group):
    members, pattern = group.members, group.pattern()
    used = {letter: 0 for letter in members}
    fingers, previous = [], None
    letters = pattern.replace(" ", "")
    strange = sorted(set(letters) - set(members) - {"D"})
    if strange:
        sys.exit(f"{group.name}: the pattern has letters for no member: {' '.join(strange)}")
    for position, letter in enumerate(letters):
        if letter == "D":
            fingers.append(None)
            previous = None
            continue
        name = members[letter]
        gate, source, drain = terminals(name)
        used[letter] += 1
        if previous == drain:
            finger = (gate, drain, source)
        elif previous == source:
            finger = (gate, source, drain)
        else:
            # starting an island: face the next finger with a net it shares
            following = letters[position + 1] if position + 1 < len(letters) else "D"
            shared = set(terminals(members[following])[1:]) if following != "D" else set()
            if drain in shared and source not in shared:
                finger = (gate, source, drain)
            elif source in shared and drain not in shared:
                finger = (gate, drain, source)
            else:
                finger = (gate, source, drain) if used[letter] % 2 else (gate, drain, source)
        fingers.append(finger)
        previous = finger[2]
    for letter, name in members.items():
        expected = finger_count(name)
        if used[letter] != expected:
            sys.exit(f"{group.name}: {name} has {used[letter]} fingers in the pattern, not {expected}")
    widths = {round(finger_width(name), 4) for name in members.values()}
    lengths = {DEVICES[name].size["l"] for name in members.values()}
    if len(widths) != 1 or len(lengths) != 1:
        sys.exit(f"{group.name}: members differ in finger width or length")
    kinds = {DEVICES[name].kind for name in members.values()}
    if len(kinds) != 1:
        sys.exit(f"{group.name}: members mix nfet and pfet")
    kind = kinds.pop()
    return kind, widths.pop(), lengths.pop(), fingers


def mos_row(canvas, kind, width, length, fingers, body, isolated=False, keep=()):
    """One diffusion row of fingers inside its guard ring. Origin at the cell's lower left."""
    pins = []
    pitch = SD + length
    nplus = kind == "nfet"
    implant, ring_implant = ("nsdm", "psdm") if nplus else ("psdm", "nsdm")

    gate_nets = []
    for finger in fingers:
        if finger and finger[0] not in gate_nets:
            gate_nets.append(finger[0])
    if len(gate_nets) > 2:
        sys.exit("a row takes at most two gate nets")
    bottom_bar = len(gate_nets) == 2

    # horizontal: islands of shared diffusion
    inset = MARGIN + (1.43 + 0.8 if isolated else 0) + (NWELL_OVER if not nplus else 0)
    x = inset + RING + RING_GAP + 0.2
    x_left = x
    strips = []      # (x_centre, net) of every source or drain
    gates = []       # (x_left, gate net) of every finger
    islands = []
    previous = "start"
    for finger in fingers:
        gate, left, right = finger if finger else ("dummy", "dummy", "dummy")
        if previous != left or finger is None or previous == "dummy":
            if previous != "start":
                x += SD + BREAK
            islands.append([x, None])
            strips.append((x + SD / 2, left))
        gates.append((x + SD, gate))
        strips.append((x + pitch + SD / 2, right))
        x += pitch
        islands[-1][1] = x + SD
        previous = right if finger else "dummy"
    x_right = x + SD
    ring_in_right = x_right + RING_GAP + 0.2

    # Source and drain buses run over the diffusion where they fit, otherwise
    # in a field below it, where the met1 strips reach down to them.
    bus_nets = []
    for _, net in strips:
        if net != "dummy" and net not in bus_nets:
            bus_nets.append(net)
    # A net with few strips lies between nets with more, whose signal it shares
    # (the slices' drains), rather than beside a supply bus: there its bus's
    # capacitance to ground per strip was largest, which gave bit 0 more phase
    # lag per unit than the other bits and a step in the tank's loss.
    plain = sorted((net for net in bus_nets if net not in POWER + QUIET),
                   key=lambda net: -sum(n == net for _, n in strips))
    middle = plain[0::2] + plain[1::2][::-1]
    # a tank or gyrator net takes the bus nearest the channel, which shortens its riser
    bus_nets = ([net for net in bus_nets if net in POWER] + middle
                + [net for net in bus_nets if net in QUIET])
    count = len(bus_nets)
    bare = any(net in BARE for net in bus_nets)
    bus_height = min(0.8, (width - 0.2 - 0.3 * (count - 1)) / count)
    field = bus_height < 0.28
    if bare:
        bus_height = min(bus_height, 0.3)
    if field and bottom_bar:
        sys.exit(f"fingers of {width} um with two gate nets are too narrow for {count} buses")
    field_height = 0.6 * count if field else 0.0

    # vertical stack: ring, bus field or bottom bar, diffusion, top bar, ring
    ring_in_bottom = inset + RING
    y_diff = ring_in_bottom + RING_GAP + (BAR_GAP + BAR if bottom_bar else 0.13) + field_height
    y_diff_top = y_diff + width
    y_top_bar = y_diff_top + BAR_GAP
    ring_in_top = y_top_bar + BAR + RING_GAP
    if field:
        bus_height = 0.3
        bus_y = {net: y_diff - 0.7 - 0.6 * i for i, net in enumerate(bus_nets)}
    else:
        # Spread over the fingers, which keeps opposite buses apart and every
        # point of a bare li strip near its bus.
        bus_y = {net: snap(y_diff + width * (i + 0.5) / count - bus_height / 2)
                 for i, net in enumerate(bus_nets)}

    for x1, x2 in islands:
        canvas.box("diff", x1, y_diff, x2, y_diff_top)
    canvas.box(implant, x_left - 0.125, y_diff - 0.125, x_right + 0.125, y_diff_top + 0.125)

    # gates and their bars
    top_gate = gate_nets[0] if gate_nets else None
    for x_gate, gate in gates:
        if gate == "dummy":
            canvas.box("poly", x_gate, y_diff - 0.13, x_gate + length, y_top_bar + BAR)
            pad = x_gate + length / 2
            canvas.box("poly", pad - 0.165, y_top_bar, pad + 0.165, y_top_bar + BAR)
            canvas.cuts("licon", pad - 0.085, y_top_bar + 0.08, pad + 0.085, y_top_bar + 0.25, 0.17, 0.17)
            canvas.box("npc", pad - 0.185, y_top_bar - 0.02, pad + 0.185, y_top_bar + BAR + 0.02)
        elif gate == top_gate:
            canvas.box("poly", x_gate, y_diff - 0.13, x_gate + length, y_top_bar)
        else:
            canvas.box("poly", x_gate, y_diff - BAR_GAP, x_gate + length, y_diff_top + 0.13)

    bars = [(top_gate, y_top_bar)]
    if bottom_bar:
        bars.append((gate_nets[1], y_diff - BAR_GAP - BAR))
    for net, y_bar in bars:
        if net is None:
            continue
        xs = [x_gate for x_gate, gate in gates if gate == net]
        x1, x2 = min(xs), max(xs) + length
        if x2 - x1 < 0.33:
            x1, x2 = (x1 + x2) / 2 - 0.165, (x1 + x2) / 2 + 0.165
        canvas.box("poly", x1, y_bar, x2, y_bar + BAR)
        canvas.cuts("licon", x1 + 0.08, y_bar + 0.08, x2 - 0.08, y_bar + 0.25, 0.17, 0.17)
        canvas.box("npc", x1 - 0.02, y_bar - 0.02, x2 + 0.02, y_bar + BAR + 0.02)
        canvas.box("li", min(x1, (x1 + x2) / 2 - 0.25), y_bar + 0.08, max(x2, (x1 + x2) / 2 + 0.25), y_bar + 0.25)
        canvas.cuts("mcon", x1 + 0.05, y_bar + 0.08, x2 - 0.05, y_bar + 0.25, 0.17, 0.19)
        canvas.box("met1", x1, y_bar + 0.02, x2, y_bar + 0.31)
        # met1 carries the gate along the bar, so met2 meets it only at the middle
        middle = (x1 + x2) / 2
        land = (max(x1, middle - 0.5), min(x2, middle + 0.5))
        canvas.cuts("via", land[0] + 0.085, y_bar + 0.02, land[1] - 0.085, y_bar + 0.31, 0.15, 0.17)
        pins.append((net, y_bar + 0.02, y_bar + 0.31, land))

    # sources and drains: li strips, met1 strips unless the row is bare, met2 buses
    for x_strip, net in strips:
        canvas.cuts("licon", x_strip - 0.085, y_diff + 0.1, x_strip + 0.085, y_diff_top - 0.1, 0.17, 0.17)
        if net == "dummy":
            canvas.box("li", x_strip - 0.085, y_diff, x_strip + 0.085, y_top_bar + 0.25)
            continue
        y_bus = bus_y[net]
        if bare and net not in keep:
            # li alone down the finger, with met1 only where the via lands
            canvas.box("li", x_strip - 0.085, min(y_diff, y_bus - 0.03), x_strip + 0.085, y_diff_top)
            canvas.cuts("mcon", x_strip - 0.085, y_bus, x_strip + 0.085, y_bus + bus_height, 0.17, 0.19)
            canvas.box("met1", x_strip - 0.13, y_bus - 0.03, x_strip + 0.13, y_bus + bus_height + 0.03)
        else:
            canvas.box("li", x_strip - 0.085, y_diff, x_strip + 0.085, y_diff_top)
            canvas.cuts("mcon", x_strip - 0.085, y_diff + 0.06, x_strip + 0.085, y_diff_top - 0.06, 0.17, 0.19)
            canvas.box("met1", x_strip - 0.13, min(y_diff, y_bus - 0.05), x_strip + 0.13, y_diff_top)
        canvas.cuts("via", x_strip - 0.075, y_bus + 0.055, x_strip + 0.075, y_bus + bus_height - 0.055, 0.15, 0.17)
    for net, y_bus in bus_y.items():
        pins.append((net, y_bus, y_bus + bus_height, (x_left, x_right)))

    # dummies: gate pad, both sides and the ring joined in li
    for x_gate, gate in gates:
        if gate != "dummy":
            continue
        left = max(s for s, _ in strips if s < x_gate)
        right = min(s for s, _ in strips if s > x_gate)
        outer_left = left < (x_left + x_right) / 2
        x1 = inset + RING - 0.1 if outer_left else left - 0.085
        x2 = right + 0.085 if outer_left else ring_in_right + 0.1
        canvas.box("li", x1, y_top_bar + 0.08, x2, y_top_bar + 0.25)

    # guard ring: the body tap
    ring_out_right = ring_in_right + RING
    ring_out_top = ring_in_top + RING
    for x1, y1, x2, y2 in ((inset, inset, ring_out_right, ring_in_bottom),
                           (inset, ring_in_top, ring_out_right, ring_out_top),
                           (inset, ring_in_bottom, inset + RING, ring_in_top),
                           (ring_in_right, ring_in_bottom, ring_out_right, ring_in_top)):
        canvas.box("tap", x1, y1, x2, y2)
        canvas.box("li", x1, y1, x2, y2)
        vertical = y2 - y1 > x2 - x1
        canvas.cuts("licon", x1 + 0.06, y1 + (0.2 if vertical else 0.06),
                    x2 - 0.06, y2 - (0.2 if vertical else 0.06), 0.17, 0.17)
    canvas.box(ring_implant, inset - 0.125, inset - 0.125, ring_out_right + 0.125, ring_in_bottom + 0.125)
    canvas.box(ring_implant, inset - 0.125, ring_in_top - 0.125, ring_out_right + 0.125, ring_out_top + 0.125)
    canvas.box(ring_implant, inset - 0.125, inset - 0.125, inset + RING + 0.125, ring_out_top + 0.125)
    canvas.box(ring_implant, ring_in_right - 0.125, inset - 0.125, ring_out_right + 0.125, ring_out_top + 0.125)
    canvas.cuts("mcon", inset + 0.1, inset + 0.12, ring_out_right - 0.1, ring_in_bottom - 0.12, 0.17, 0.19)
    canvas.box("met1", inset, inset + 0.06, ring_out_right, ring_in_bottom - 0.06)
    canvas.cuts("via", inset + 0.1, inset + 0.06, ring_out_right - 0.1, ring_in_bottom - 0.06, 0.15, 0.17)
    pins.append((body, inset + 0.06, ring_in_bottom - 0.06, (inset, ring_out_right)))
    if not nplus:
        canvas.box("nwell", inset - NWELL_OVER, inset - NWELL_OVER,
                   ring_out_right + NWELL_OVER, ring_out_top + NWELL_OVER)

    # isolated p-well: deep n-well under an n-well ring to VDD
    width_cell = ring_out_right + inset
    height_cell = ring_out_top + inset
    if isolated:
        outer = MARGIN
        x1, y1, x2, y2 = outer, outer, width_cell - outer, height_cell - outer
        canvas.box("dnwell", x1 + 0.4, y1 + 0.4, x2 - 0.4, y2 - 0.4)
        ring_w = 1.43
        for box in ((x1, y1, x2, y1 + ring_w), (x1, y2 - ring_w, x2, y2),
                    (x1, y1, x1 + ring_w, y2), (x2 - ring_w, y1, x2, y2)):
            canvas.box("nwell", *box)
        tap_in = 0.51
        for bx1, by1, bx2, by2 in ((x1 + tap_in, y1 + tap_in, x2 - tap_in, y1 + tap_in + RING),
                                   (x1 + tap_in, y2 - tap_in - RING, x2 - tap_in, y2 - tap_in),
                                   (x1 + tap_in, y1 + tap_in + RING, x1 + tap_in + RING, y2 - tap_in - RING),
                                   (x2 - tap_in - RING, y1 + tap_in + RING, x2 - tap_in, y2 - tap_in - RING)):
            canvas.box("tap", bx1, by1, bx2, by2)
            canvas.box("li", bx1, by1, bx2, by2)
            vertical = by2 - by1 > bx2 - bx1
            canvas.cuts("licon", bx1 + 0.06, by1 + (0.2 if vertical else 0.06),
                        bx2 - 0.06, by2 - (0.2 if vertical else 0.06), 0.17, 0.17)
            canvas.box("nsdm", bx1 - 0.125, by1 - 0.125, bx2 + 0.125, by2 + 0.125)
        by1, by2 = y2 - tap_in - RING, y2 - tap_in
        canvas.cuts("mcon", x1 + tap_in + 0.1, by1 + 0.12, x2 - tap_in - 0.1, by2 - 0.12, 0.17, 0.19)
        canvas.box("met1", x1 + tap_in, by1 + 0.06, x2 - tap_in, by2 - 0.06)
        canvas.cuts("via", x1 + tap_in + 0.1, by1 + 0.06, x2 - tap_in - 0.1, by2 - 0.06, 0.15, 0.17)
        pins.append(("VDD", by1 + 0.06, by2 - 0.06, (x1 + tap_in, x2 - tap_in)))

    quiet = sum(net in QUIET for net, _, _, _ in pins)
    width_cell = max(width_cell, PITCH * (len(pins) + 2 * quiet + 1) + 1.2)
    result = []
    for net, y1, y2, core in pins:
        result.append(Pin(net, 0.2, width_cell - 0.2, (y1 + y2) / 2, core=core, half=(y2 - y1) / 2))
    return width_cell, height_cell, result


# poly resistors

def resistor(canvas, kind, width, length, nets):
    """A poly resistor, split into series segments when long, with met2 pads at its ends."""
    high = kind.startswith("res_high_po")
    # an odd count puts the two terminals at opposite ends
    segments = max(1, math.ceil(length / MAX_SEGMENT))
    segments += 1 - segments % 2
    bodies = [snap(length / segments)] * (segments - 1)
    bodies.append(snap(length - sum(bodies)))
    body = max(bodies)
    head = 2.08 if high else 2.23      # contact end beyond the body
    pitch_x = max(width + 1.0, 1.6)
    x0 = MARGIN + 0.8
    y_body = MARGIN + 0.8 + head
    y_end = y_body + body
    ends = []
    for k in range(segments):
        x1 = x0 + k * pitch_x
        x2 = x1 + width
        # shorter segments keep their far end on the common line
        y_start = y_end - bodies[k] if k % 2 else y_body
        y_stop = y_start + bodies[k]
        canvas.box("poly", x1, y_start - head, x2, y_stop + head)
        canvas.box("polyres", x1, y_start, x2, y_stop)
        heads = ((y_start - head, y_start), (y_stop, y_stop + head))
        for y1, y2 in heads:
            low_end = y2 == y_start
            if high:
                # contact slots 0.19 by 2.0 from the body edge
                count = max(1, int((width - 0.16 + 0.35) // 0.54))
                span = count * 0.19 + (count - 1) * 0.35
                slot_y1, slot_y2 = (y1 + 0.08, y2) if low_end else (y1, y2 - 0.08)
                for s in range(count):
                    sx = snap((x1 + x2) / 2 - span / 2 + s * 0.54)
                    canvas.box("licon", sx, slot_y1, sx + 0.19, slot_y2)
                li_y1, li_y2 = slot_y1 - 0.08, slot_y2 + 0.08
            else:
                # one row of contacts at the far end, as the kit's own resistor
                row_y = y1 + 0.08 if low_end else y2 - 0.25
                canvas.cuts("licon", x1 + 0.08, row_y, x2 - 0.08, row_y + 0.17, 0.17, 0.17)
                canvas.box("npc", x1 - 0.02, row_y - 0.1, x2 + 0.02, row_y + 0.27)
                li_y1, li_y2 = (y1 + 0.08, y2 - 0.085) if low_end else (y1 + 0.085, y2 - 0.08)
            canvas.box("li", x1, li_y1, x2, li_y2)
            mx1, mx2 = (x1 + x2) / 2 - max(width, 0.4) / 2, (x1 + x2) / 2 + max(width, 0.4) / 2
            canvas.cuts("mcon", x1 + 0.03, li_y1 + 0.03, x2 - 0.03, li_y2 - 0.03, 0.17, 0.19)
            canvas.box("met1", mx1, li_y1 - 0.03, mx2, li_y2 + 0.03)
            ends.append((k, low_end, mx1, mx2, li_y1 - 0.03, li_y2 + 0.03))
    right = x0 + (segments - 1) * pitch_x + width
    if high:
        canvas.box("rpm", x0 - 0.2 - 0.3, y_body - head - 0.2, right + 0.2 + 0.3, y_end + head + 0.2)
        canvas.box("psdm", x0 - 0.11, y_body - head - 0.11, right + 0.11, y_end + head + 0.11)
        canvas.box("npc", x0 - 0.095, y_body - head - 0.095, right + 0.095, y_end + head + 0.095)

    # series bridges, then the two terminals
    def end(k, low):
        return next(e for e in ends if e[0] == k and e[1] == low)
    for k in range(segments - 1):
        low = k % 2 == 1
        a, b = end(k, low), end(k + 1, low)
        canvas.box("met1", a[2], a[4], b[3], a[5])
    terminal_a = end(0, True)
    terminal_b = end(segments - 1, segments % 2 == 0)
    width_cell = max(right + MARGIN + 0.8, 2 * PITCH + 1.6)
    height_cell = y_end + head + MARGIN + 0.8
    pins = []
    for net, terminal in zip(nets[:2], (terminal_a, terminal_b)):
        _, _, mx1, mx2, my1, my2 = terminal
        canvas.cuts("via", mx1 + 0.06, my1 + 0.06, mx2 - 0.06, my2 - 0.06, 0.15, 0.17)
        pins.append(Pin(net, min(0.2, mx1), max(width_cell - 0.2, mx2), (my1 + my2) / 2,
                        core=(mx1, mx2), half=(my2 - my1) / 2))
    return width_cell, height_cell, pins


# MIM capacitors

def mim(canvas, width, length, nets):
    """cap_mim_m3_1: top plate (capm, met4) on the first net, met3 bottom plate on the second."""
    top, bottom = nets
    x1 = 1.7
    y1 = MARGIN + 0.8
    x2, y2 = x1 + width, y1 + length
    canvas.box("capm", x1, y1, x2, y2)
    canvas.box("met3", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    # The top plate is reached by one column of via3 along its edge on the
    # riser's side, since Magic counts any met4 over the plate as met4 to met3
    # wiring capacitance.
    x_column, y_mid = x2 - 0.35, (y1 + y2) / 2
    canvas.cuts("via3", x_column - 0.1, y1 + 0.25, x_column + 0.1, y2 - 0.25, 0.2, 0.2)
    canvas.box("met4", x_column - 0.2, y1 + 0.15, x_column + 0.2, y2 - 0.15)
    # the top plate's riser keeps 1.34 um from capm (capm.11), the bottom
    # plate's may start anywhere over its own met3
    reach = x2 + 3.4
    # the top plate's arm leaves at the channel end of its column
    y_arm = y2 - 0.35
    pins = [Pin(top, x2 + 1.6 - WIRE, reach + WIRE, y_arm, "met4", core=(x_column, x_column), half=0.2),
            Pin(bottom, x1 - 0.2, x2 + 0.2, y_mid, "met3", core=(x1, x2))]
    return reach + 0.2 + MARGIN + 0.4, y2 + 0.2 + MARGIN + 0.6, pins


# placement and wiring

def draw_item(canvas, entry):
    if isinstance(entry, Group):
        kind, width, length, fingers = matched_fingers(entry)
        members = entry.members.values()
        bodies = {DEVICES[member].nets[3] for member in members}
        ring = "VSS" if kind == "nfet" else "VDD"
        if bodies != {ring}:
            sys.exit(f"{entry.name}: every member's body must be the ring's {ring}, not {' '.join(sorted(bodies))}")
        sources = {terminals(member)[1] for member in members}
        return mos_row(canvas, kind, width, length, fingers, bodies.pop(), keep=sources & set(KEEP))
    name = entry
    kind, nets, size = DEVICES[name].kind, DEVICES[name].nets, DEVICES[name].size
    if kind in ("nfet", "pfet"):
        isolated = kind == "nfet" and nets[3] != "VSS"
        keep = {terminals(name)[1]} & set(KEEP)
        return mos_row(canvas, kind, finger_width(name), size["l"], finger_list(name), nets[3], isolated,
                       keep)
    if kind.startswith("res_"):
        # a tank or gyrator net takes the end that faces the channel
        if nets[0] in QUIET and nets[1] not in QUIET:
            nets = [nets[1], nets[0]] + nets[2:]
        return resistor(canvas, kind, size["w"], size["l"], nets)
    if kind == "cap_mim_m3_1":
        return mim(canvas, size["w"], size["l"], nets)
    sys.exit(f"{name}: no drawing for {kind}")


def place_row(canvas, entries, y_edge, upward):
    """Draw each item in a scratch cell, then copy it into the row. The upper
    row is mirrored, so every gate bar faces the channel and gate risers stay short."""
    x = 0.0
    pins = []
    for entry in entries:
        scratch = Canvas(entry_name(entry))
        width, height, item_pins = draw_item(scratch, entry)
        x = snap(x)
        if upward:
            dy = snap(y_edge - height)
            trans = db.Trans(int(round(x * 1000)), int(round(dy * 1000)))
            pins += [p.moved(x, dy) for p in item_pins]
        else:
            top = snap(y_edge + height)
            trans = db.Trans(db.Trans.M0, int(round(x * 1000)), int(round(top * 1000)))
            for pin in item_pins:
                pin.y = -pin.y
            pins += [p.moved(x, top) for p in item_pins]
        for layer, index in scratch.index.items():
            for shape in scratch.cell.shapes(index).each():
                canvas.cell.shapes(canvas.index[layer]).insert(shape, trans)
        x += snap(width)
    return x, pins


def assign_risers(pins, track_y, upper):
    """Give every pin a riser x. Risers closer than a pitch may share an x only
    when one rises from the lower row to a track below the other's, which falls
    from the upper row."""
    def clash(x, y_track, from_upper, net, other):
        x_other, y_other, other_upper, other_net = other
        quiet = net != other_net and (net in QUIET or other_net in QUIET)
        apart = 2 * PITCH if quiet else PITCH
        if abs(x - x_other) >= apart:
            return False
        if from_upper == other_upper:
            return True
        below, above = (y_other, y_track) if from_upper else (y_track, y_other)
        return above - below < 2 * PITCH

    # the middle of each net's pins, which keeps its track short
    middles = {}
    for pin in pins:
        middles.setdefault(pin.net, []).append((pin.core[0] + pin.core[1]) / 2)
    middles = {net: sum(xs) / len(xs) for net, xs in middles.items()}

    # small pins first, each as near its own metal as a free place allows, a
    # MIM bottom plate's then as near the middle of its net
    used = []
    for pin in sorted(pins, key=lambda p: p.core[1] - p.core[0]):
        count = int((pin.x2 - pin.x1 - 2 * WIRE) / (GRID * 10)) + 1
        places = [snap(pin.x1 + WIRE + i * GRID * 10) for i in range(count)]
        toward = middles[pin.net] if pin.start == "met3" else pin.core[0]
        places.sort(key=lambda x: (round(max(0.0, pin.core[0] - x, x - pin.core[1]), 3),
                                   abs(x - toward)))
        entry = lambda x: (x, track_y[pin.net], id(pin) in upper, pin.net)
        free = next((x for x in places if not any(clash(*entry(x), u) for u in used)), None)
        if free is None:
            sys.exit(f"no room for a riser of {pin.net} between {pin.x1:.2f} and {pin.x2:.2f}")
        pin.riser = free
        used.append(entry(free))


def pack_tracks(nets, lower, upper):
    """Tracks from the bottom of the channel up. Nets used mostly by the lower
    row come first, and a net shares a recent track where its pins do not
    overlap those already on it along x."""
    def lean(net):
        ups = sum(p.net == net for p in upper)
        downs = sum(p.net == net for p in lower)
        edge = {"top": 2, "bottom": -2}.get(EDGE.get(net))
        if net in LOW:
            edge = -1
        return (edge if edge else (ups - downs) / max(1, ups + downs), net)

    spans, cores = {}, {}
    for pin in lower + upper:
        low, high = spans.get(pin.net, (pin.x1, pin.x2))
        spans[pin.net] = (min(low, pin.x1), max(high, pin.x2))
        low, high = cores.get(pin.net, pin.core)
        cores[pin.net] = (min(low, pin.core[0]), max(high, pin.core[1]))
    tracks = []
    for net in sorted(nets, key=lean):
        low, high = spans[net]
        for track in reversed(tracks[-6:]):
            if net in EDGE and all(EDGE.get(other) == EDGE[net] for other in track):
                if all(cores[net][1] + 2.0 < cores[other][0] or cores[net][0] > cores[other][1] + 2.0
                       for other in track):
                    track.append(net)
                    break
                continue
            if net in POWER + QUIET or track[0] in POWER + QUIET:
                continue
            if all(high + 1.0 < spans[other][0] or low > spans[other][1] + 1.0 for other in track):
                track.append(net)
                break
        else:
            tracks.append([net])
    return tracks


def main(path):
    ports, devices = read_netlist(NETLIST)
    check_placement(devices)
    DEVICES.update(devices)
    PORTS.extend(ports)
    nets = sorted({net for device in DEVICES.values() for net in device.nets})
    stale = sorted({net for net in QUIET + tuple(EDGE) + LOW + BARE + KEEP if net not in nets})
    if stale:
        print(f"prelna_core: note, net classes name nets that no device uses: {' '.join(stale)}")
    track_width = {net: POWER_WIRE if net in POWER else WIRE for net in nets}

    # a first placement gives the pins along x, which do not depend on the channel
    _, lower = place_row(Canvas("scratch"), LOWER_ROW, 0.0, True)
    _, upper = place_row(Canvas("scratch"), UPPER_ROW, 0.0, False)
    track_y, y = {}, 0.5
    for track in pack_tracks(nets, lower, upper):
        width = max(track_width[net] for net in track)
        space = PITCH - WIRE
        if any(EDGE.get(net) == "top" for net in track):
            y += PITCH
        for net in track:
            track_y[net] = snap(y + width / 2)
        y += width + space
        if any(EDGE.get(net) == "bottom" for net in track):
            y += PITCH
    channel_bottom, channel_top = 0.0, snap(y + 0.5)

    canvas = Canvas("prelna_core")
    _, lower = place_row(canvas, LOWER_ROW, channel_bottom, True)
    _, upper = place_row(canvas, UPPER_ROW, channel_top, False)
    pins = lower + upper
    assign_risers(pins, track_y, {id(p) for p in upper})

    spans = {}
    for pin in pins:
        x, y_track = pin.riser, snap(track_y[pin.net])
        pin.y = snap(pin.y)
        if pin.start == "met2":
            canvas.box("via2", x - 0.1, pin.y - 0.1, x + 0.1, pin.y + 0.1)
        if pin.start == "met4":
            canvas.box("via3", x - 0.1, pin.y - 0.1, x + 0.1, pin.y + 0.1)
        if pin.start in ("met2", "met4"):
            canvas.box(pin.start, min(pin.core[0], x - 0.2), pin.y - pin.half,
                       max(pin.core[1], x + 0.2), pin.y + pin.half)
        y_far = y_track + (track_width[pin.net] / 2 if pin.y < y_track else -track_width[pin.net] / 2)
        y_near = pin.y - 0.2 if pin.y < y_track else pin.y + 0.2
        canvas.box("met3", x - WIRE / 2, y_near, x + WIRE / 2, y_far)
        canvas.box("via3", x - 0.1, y_track - 0.1, x + 0.1, y_track + 0.1)
        low, high = spans.get(pin.net, (x, x))
        spans[pin.net] = (min(low, x), max(high, x))
    for net, (x1, x2) in spans.items():
        half = track_width[net] / 2
        canvas.box("met4", x1 - 0.3, track_y[net] - half, x2 + 0.3, track_y[net] + half)
        if net in PORTS:
            canvas.box("met4_pin", x1 - 0.3, track_y[net] - half, x2 + 0.3, track_y[net] + half)
            canvas.text("met4_label", net, x1, track_y[net])
    for net, (x1, x2) in spans.items():
        for other, (low, high) in spans.items():
            if other != net and track_y[other] == track_y[net] and low <= x2 + 1.0 and high >= x1 - 1.0:
                sys.exit(f"{net} and {other} meet on their shared track")
    missing = [net for net in PORTS if net not in spans]
    if missing:
        sys.exit(f"ports with no pin: {' '.join(missing)}")

    canvas.layout.write(path)
    bbox = canvas.cell.dbbox()
    print(f"prelna_core: {bbox.width():.1f} x {bbox.height():.1f} um, {len(pins)} risers")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/prelna_core.gds")
