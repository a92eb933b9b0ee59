# pa_cell, its binary cells and pa_array from the kit's PCells, into build/layout/ (make layout)

import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

# GDS layers of SG13G2
ACTIV, GATPOLY, CONT, PSD, NWELL, NBULAY = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (32, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
TEXT = {METAL2: (10, 25), METAL3: (30, 25), METAL5: (67, 25), TOPMETAL1: (126, 25)}

# Every pin leaves its part on a Metal3 column at a slot of the row's own phase, so the columns of the two
# rows never meet in the channel between them. All lengths are in nm.
SLOT = 1200
TRACK = 600
WIRE = 300
QUIET = 3000

# Nets that leave a cell have their own channel tracks, in this order from the lower row up. en and fl cross
# to the other side's cell, the rest leave towards the routing beside the column. A quiet net lies between the
# two LO phases and between en and fl, which otherwise couple by about 440 fF and 75 fF along an MSB row.
LANES = ["lon", "vss", "lop", "vdd", "vcasn", "vcasp", "vpb", "en", "vdd2", "fl"]
CROSSING = ["en", "fl"]

# The level shifters' latch nodes keep an empty track on either side. Packed next to the kick lines they
# took 14 fF from the other latch's kick, and the extracted latches then missed their kick.
LATCHES = ["h", "hb", "q", "qb"]
OUTER = [net for net in LANES if net not in CROSSING]


# Schematic

def number(text, units):
    """A SPICE value or a {expression} of units."""
    scaled = re.sub(r"(\d+(?:\.\d*)?)(meg|[fpnumk])", lambda m: f"({m[1]}*1e{ {'f': -15, 'p': -12, 'n': -9, 'u': -6, 'm': -3, 'k': 3, 'meg': 6}[m[2]]})", text.strip("{}"))
    return eval(scaled, {"sqrt": math.sqrt, "units": units})


def devices(path, name, units):
    """(name, nets, model, {parameter: value, lengths in um}) of each instance of one .subckt."""
    text = Path(path).read_text()
    body = re.search(rf"^\.subckt\s+{name}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)[1]
    found = []
    for line in body.splitlines():
        if not line.startswith("X"):
            continue
        words = [word for word in line.split() if "=" not in word]
        values = {key: number(value, units) * (1 if key in ("ng", "m") else 1e6) for key, value in re.findall(r"(\w+)=(\S+)", line)}
        found.append((words[0][1:], words[1:-1], words[-1], values))
    return found


def units_of(name):
    """A cell's scale: the default of pa_cell's units, or the value that a binary cell's file passes."""
    if name == "pa_cell":
        text = (ROOT / "circuits" / "pa_cell.spice").read_text()
        return int(re.search(r"^\.subckt\s+pa_cell\b.*\bunits=(\d+)", text, re.M | re.I)[1])
    text = (ROOT / "circuits" / f"{name}.spice").read_text()
    return int(re.search(r"^X.*\bpa_cell\s+units=(\d+)", text, re.M)[1])


# Parts: shapes, PCells and pins in their own frame, pins on the channel side (+y)

class Part:
    def __init__(self, name):
        self.name, self.shapes, self.cells, self.pins, self.labels = name, [], [], [], []
        self.width, self.bulk, self.active = 0, None, []

    def box(self, layer, left, bottom, right, top):
        self.shapes.append((layer, db.Box(*(5 * round(value / 5) for value in (left, bottom, right, top)))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def pcell(self, kind, params, trans):
        self.cells.append((kind, params, trans))

    def via(self, lower, x, y):
        """Cuts and pads from metal lower (1 to 4) up to Metal3 or Metal5 at (x, y)."""
        cuts, metals = [VIA1, VIA2, VIA3, VIA4], [METAL1, METAL2, METAL3, METAL4, METAL5]
        top = 3 if lower < 3 else 5
        for level in range(lower, top):
            self.square(cuts[level - 1], x, y, 190)
            self.square(metals[level], x, y, 400)

    def pin(self, net, x, y):
        self.pins.append((net, x, y))

    @property
    def top(self):
        return max(box.top for _, box in self.shapes)

    @property
    def bottom(self):
        return min(box.bottom for _, box in self.shapes)


def microns(value):
    return f"{round(value, 4):g}u"


def mos(name, nets, model, size):
    """A transistor with its source fingers strapped in Metal1 below, drains in Metal2, gates in poly above."""
    drain, gate, source, bulk = nets
    fingers = int(size.get("ng", 1))
    width, finger = round(size["w"] * 1000), round(size["w"] * 1000 / fingers)
    active = 510 * fingers + 300
    part = Part(name)
    part.width = max(3 * SLOT, SLOT * math.ceil((active + 1400) / SLOT))
    origin = 5 * round((part.width - active) / 10)
    kind = "pmos" if "pmos" in model else "nmos"
    part.pcell(kind, {"w": microns(width / 1000), "l": microns(size["l"]), "ng": str(fingers)}, db.Trans(origin, 0))
    part.bulk, part.finger = bulk, finger
    part.active.append(db.Box(origin, 0, origin + active, finger))
    stripes = [origin + 150 + 510 * k for k in range(fingers + 1)]
    gates = [origin + 405 + 510 * k for k in range(fingers)]
    at_source, at_gate, at_drain = SLOT // 2, SLOT // 2 + SLOT, SLOT // 2 + 2 * SLOT

    # source: even stripes down to a Metal1 bar
    sources = stripes[0::2]
    for x in sources:
        part.box(METAL1, x - 80, -600, x + 80, finger)
    part.box(METAL1, min(sources + [at_source]) - 200, -600, max(sources + [at_source]) + 200, -300)
    part.via(1, at_source, -450)
    part.pin(source, at_source, -450)

    # drain: odd stripes up to a Metal2 bar under the gate contact
    drains = stripes[1::2]
    for x in drains:
        part.box(METAL1, x - 160, finger - 295, x + 160, finger)
        part.square(VIA1, x, finger - 150, 190)
    left, right = min(drains + [at_drain]) - 200, max(drains + [at_drain]) + 200
    part.box(METAL2, min(left, right - 800), finger - 250, right, finger - 50)
    part.via(2, at_drain, finger - 150)
    part.pin(drain, at_drain, finger - 150)

    # gate: a poly bar over every finger, contacted at the gate's slot
    part.box(GATPOLY, min(gates[0] - 65, at_gate - 150), finger + 180, max(gates[-1] + 65, at_gate + 150), finger + 580)
    part.square(CONT, at_gate, finger + 430, 160)
    part.box(METAL1, at_gate - 160, finger + 270, at_gate + 160, finger + 590)
    part.via(1, at_gate, finger + 430)
    part.pin(gate, at_gate, finger + 430)
    return part


def tap(name, net, kind):
    """A substrate (ptap) or well (ntap) tie."""
    part = Part(name)
    part.width, part.bulk = 3 * SLOT, net
    x = SLOT + SLOT // 2
    part.box(ACTIV, x - 700, -700, x + 700, -200)
    part.active.append(db.Box(x - 700, -700, x + 700, -200))
    if kind == "ptap":
        part.box(PSD, x - 800, -800, x + 800, -100)
    for dx in (-450, 0, 450):
        part.square(CONT, x + dx, -450, 160)
    part.box(METAL1, x - 600, -600, x + 600, -300)
    part.via(1, x, -450)
    part.pin(net, x, -450)
    return part


def resistor(name, nets, model, size):
    """An rppd or rhigh laid along x, each end brought to a slot in Metal2."""
    part = Part(name)
    length = round(size["l"] * 1000)
    kind = "rppd" if "rppd" in model else "rhigh"
    origin = 1000
    part.pcell(kind, {"w": microns(size["w"]), "l": microns(length / 1000)}, db.Trans(db.Trans.R270, origin, 0))
    ends = [origin - 280, origin + length + 280]
    part.width = SLOT * math.ceil((ends[1] + 1500) / SLOT)
    for net, x in zip(nets[:2], ends):
        slot = SLOT * round((x - SLOT // 2) / SLOT) + SLOT // 2
        part.square(VIA1, x, -250, 190)
        part.box(METAL2, min(x, slot) - 200, -450, max(x, slot) + 200, -50)
        part.via(2, slot, -250)
        part.pin(net, slot, -250)
    part.bulk = nets[2]
    part.active.append(db.Box(origin - 700, -700, origin + length + 700, 200))
    return part


def capacitor(name, nets, size, keep_top=False):
    """A cap_cmim with its bottom plate (Metal5) and top plate (TopMetal1) brought down to Metal3 pins."""
    top_net, bottom_net = nets
    side = 5 * round(size["w"] * 200)
    part = Part(name)
    corner = SLOT + 20
    part.pcell("cmim", {"w": microns(side / 1000), "l": microns(side / 1000)}, db.Trans(corner, 0))
    part.box(METAL5, corner - 600, -600, corner + side + 600, side + 600)
    at_bottom = SLOT // 2
    part.box(METAL5, at_bottom - 300, side + 400, at_bottom + 300, side + 1500)
    part.via(3, at_bottom, side + 1100)
    part.pin(bottom_net, at_bottom, side + 1100)
    right = corner + side + 20
    if keep_top:
        part.labels.append((TOPMETAL1, top_net, corner + 5 * (side // 10), 5 * (side // 10)))
    else:
        # The tab stays 1 um inside the plate, whose TopMetal1 the PCell draws up to 0.5 um smaller on a large
        # cap, because a step narrower than 1.64 um fails TM1.a.
        via = corner + side - 1000 - 820 if side >= 5000 else corner + side // 2
        at_top = max(at_bottom + SLOT, SLOT * round((via - SLOT // 2) / SLOT) + SLOT // 2)
        part.box(TOPMETAL1, via - 820, side - 1000, via + 820, side + 2600)
        part.square(TOPVIA1, via, side + 1900, 420)
        part.box(METAL5, min(via, at_top) - 310, side + 1590, max(via, at_top) + 310, side + 2210)
        part.via(3, at_top, side + 1900)
        part.pin(top_net, at_top, side + 1900)
    part.width = SLOT * math.ceil((right + 1700) / SLOT)
    return part


def merged(name, placed):
    """One part from (part, displacement) pairs."""
    part = Part(name)
    for sub, (dx, dy) in placed:
        trans = db.Trans(dx, dy)
        part.shapes += [(layer, box.transformed(trans)) for layer, box in sub.shapes]
        part.cells += [(kind, params, trans * local) for kind, params, local in sub.cells]
        part.pins += [(net, x + dx, y + dy) for net, x, y in sub.pins]
        part.labels += [(layer, text, x + dx, y + dy) for layer, text, x, y in sub.labels]
        part.active += [box.transformed(trans) for box in sub.active]
    return part


def flipped(part):
    """The part mirrored about its own middle, so that its source pin comes last."""
    mirror = db.Trans(db.Trans.M90, part.width, 0)
    flip = Part(part.name)
    flip.width, flip.bulk, flip.finger = part.width, part.bulk, part.finger
    flip.shapes = [(layer, box.transformed(mirror)) for layer, box in part.shapes]
    flip.cells = [(kind, params, mirror * local) for kind, params, local in part.cells]
    flip.pins = [(net, part.width - x, y) for net, x, y in part.pins]
    flip.active = [box.transformed(mirror) for box in part.active]
    return flip


def output_stage(n1, n2, p2, p1, unit, keeper, well_tap):
    """N1, N2, P2 and P1 side by side with their drain bars in line, so that one Metal2 bar over N2 and P2 is
    the plate. A Metal2 strip between N2 and P2 takes the plate down to the unit capacitor, which hangs
    below P2, and on to the keeper, folded in two below the capacitor's tab, so the plate stays out of the
    channel."""
    lift = p2.finger - n2.finger
    p2 = flipped(p2)
    x, placed = 0, []
    for part in (n1, n2, p2, p1, well_tap):
        placed.append((part, (x, lift if part in (n1, n2) else 0)))
        x += part.width
    at = {part.name: dx for part, (dx, _) in placed}
    for part in (n2, p2):
        drain = next((x, y) for net, x, y in part.pins if net == "plate")
        part.shapes = [(layer, box) for layer, box in part.shapes if layer not in (VIA2, METAL3) or (box.center().x, box.center().y) != drain]
        part.pins = [pin for pin in part.pins if pin[0] != "plate"]
    strip = at[p2.name] - SLOT // 2
    bar = p2.finger - 150
    side = max(box.right - box.left for layer, box in unit.shapes if layer == METAL5) - 1200
    tab = -1000
    corner = (strip - SLOT // 2, tab - side - 1100)
    unit.pins = []

    # keeper: two halves in series, the upper from the plate, the lower to vdd next to the strip
    upper, lower = keeper
    halves = [(upper, (strip - SLOT // 2, tab - 2000)), (lower, (strip + SLOT // 2, tab - 4400))]
    links = [(net, x + dx, y + dy) for part, (dx, dy) in halves for net, x, y in part.pins]
    upper.pins, lower.pins = [], [pin for pin in lower.pins if pin[0] == "vdd"]
    stage = merged("output", placed + [(unit, corner)] + halves)
    stage.width = x
    (_, upper_x, upper_y), (_, lower_x, lower_y) = [pin for pin in links if pin[0] == "link"]
    stage.box(METAL2, upper_x - 150, lower_y - 150, upper_x + 150, upper_y + 150)
    stage.box(METAL2, upper_x - 150, lower_y - 150, lower_x + 150, lower_y + 150)

    # plate: drain bars joined, the strip down past the capacitor's tab to the keeper
    drains = [box for layer, box in stage.shapes if layer == METAL2 and box.bottom == bar - 100 and box.left >= at[n2.name] and box.right <= at[p1.name]]
    stage.box(METAL2, min(box.left for box in drains), bar - 100, max(box.right for box in drains), bar + 100)
    stage.box(METAL2, strip - 150, upper_y - 200, strip + 150, bar + 100)
    stage.square(VIA2, strip, tab, 190)
    stage.square(METAL3, strip, tab, 400)
    stage.labels.append((METAL2, "plate", strip, bar))

    # vdd2 well over P2, P1 and their tap
    wells = [box.moved(dx, dy) for part, (dx, dy) in placed if part in (p2, p1, well_tap) for box in part.active]
    stage.shapes.append((NWELL, db.Region(wells).bbox().enlarged(620, 620)))
    stage.plate = db.Trans(*corner)
    return stage


# Placement: NMOS, the output stage and the capacitors below the channel, the other PMOS and the isolated NMOS
# above

def parts_of(units):
    found = devices(ROOT / "circuits" / "pa_cell.spice", "pa_cell", units)
    below, wells = [], {"vdd": [], "vdd2": [], "iso": []}
    capacitors, resistors = [], []
    for name, nets, model, size in found:
        if model.endswith("nmos"):
            (below if nets[3] == "vss" else wells["iso"]).append(mos(name, nets, model, size))
        elif model.endswith("pmos"):
            wells[nets[3]].append(mos(name, nets, model, size))
        elif model == "cap_cmim":
            capacitors.append(capacitor(name, nets, size, keep_top=nets[0] == "rf"))
        else:
            resistors.append(resistor(name, nets, model, size))
    return below, wells, capacitors, resistors


def with_taps(parts, net, kind, every=6, lead=0):
    placed = []
    for index, part in enumerate(parts):
        if index % every == lead:
            placed.append(tap(f"tap{len(placed)}", net, kind))
        placed.append(part)
    return placed + [tap("tap_end", net, kind)]


class Row:
    """Parts side by side from x = 0, each at a multiple of SLOT plus the row's phase."""

    def __init__(self, phase):
        self.phase, self.x, self.placed = phase, 0, []

    def add(self, part, gap=0):
        self.x += gap
        self.placed.append((part, self.x + self.phase))
        self.x += part.width

    def group(self, parts, gap=0):
        start = self.x + gap
        for part in parts:
            self.add(part, gap if part is parts[0] else 0)
        return start + self.phase, self.x + self.phase


def first(parts, names):
    """The parts in their order, with those named moved to the front in the order given."""
    return [part for name in names for part in parts if part.name == name] + [part for part in parts if part.name not in names]


# The gates that take the LO sit at the cell's outer edge, so that its LO tracks stay short.
DRIVERS = ["gn_{}b", "gp_{}b", "gn_{}a", "gp_{}a", "gn_{}f", "gp_{}f", "gn_{}1", "gp_{}1", "gn_{}2", "gp_{}2"]


def rows(units):
    """The two rows."""
    below, wells, capacitors, resistors = parts_of(units)
    named = {part.name: part for part in capacitors + resistors}
    stage = {part.name: part for part in below + wells["vdd2"] if part.name in ("N1", "N2", "P1", "P2")}
    below = [part for part in below if part.name not in stage]
    wells["vdd2"] = [part for part in wells["vdd2"] if part.name not in stage]
    lower, upper = Row(0), Row(SLOT // 2)

    # lower row: substrate NMOS with ptaps, the output stage, the coupling capacitor and rppd, then the kick
    # and bias capacitors
    lower.group(with_taps(first(below, [name.format("n") for name in DRIVERS]), "vss", "ptap", lead=2), SLOT)

    # Rk is drawn as two halves in series, which LVS merges into the schematic's one; the extra pair of
    # contact heads puts the drawn keeper 0.2% above its schematic value.
    model, size = next((model, size) for name, _, model, size in devices(ROOT / "circuits" / "pa_cell.spice", "pa_cell", units) if name == "Rk")
    keeper = [resistor(f"Rk{half}", nets, model, {"w": size["w"], "l": size["l"] / 2}) for half, nets in (("a", ["plate", "link", "vss"]), ("b", ["vdd", "link", "vss"]))]
    lower.add(output_stage(stage["N1"], stage["N2"], stage["P2"], stage["P1"], named.pop("C"), keeper, tap("tap_well", "vdd2", "ntap")), SLOT)
    lower.add(tap("tap_stage", "vss", "ptap"))
    for name in ("Ccc", "Rb"):
        lower.add(named.pop(name), SLOT)
    for name in sorted(named):
        if name.startswith(("K", "B")):
            lower.add(named.pop(name), SLOT)

    # upper row: the vdd well, the isolated p-well, the vdd2 well
    spans = {}
    spans["vdd"] = upper.group(with_taps(first(wells["vdd"], [name.format("p") for name in DRIVERS]), "vdd", "ntap", lead=2), 2 * SLOT)
    spans["iso"] = upper.group(with_taps(wells["iso"], "vdd", "ptap", every=8), 3 * SLOT)
    spans["vdd2"] = upper.group(with_taps(wells["vdd2"], "vdd2", "ntap"))
    return lower, upper, wells, spans


Drawn = namedtuple("Drawn", "cell rf ends plate")


def place(layout, top, part, trans):
    """Draws a part into top; returns its pins as (net, x, y, mirrored)."""
    for layer, box in part.shapes:
        top.shapes(layout.layer(*layer)).insert(box.transformed(trans))
    for kind, params, local in part.cells:
        cell = layout.create_cell(kind, "SG13_dev", params)
        top.insert(db.CellInstArray(cell.cell_index(), trans * local))
    for layer, text, x, y in part.labels:
        top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, trans * db.Trans(x, y)))
    points = [(net, trans * db.Point(x, y)) for net, x, y in part.pins]
    return [(net, point.x, point.y, trans.is_mirror()) for net, point in points]


def draw_cell(layout, name, units):
    lower, upper, wells, spans = rows(units)
    top = layout.create_cell(name)

    # channel: the array's nets on their own tracks below, then one Metal2 track per net packed from the left;
    # a pin's x does not depend on its row's height
    spans_of = {}
    for part, origin in lower.placed + upper.placed:
        for net, x, _ in part.pins:
            low, high = spans_of.get(net, (origin + x, origin + x))
            spans_of[net] = (min(low, origin + x), max(high, origin + x))
    tracks, ends = {net: lane for lane, net in enumerate(LANES)}, [math.inf] * len(LANES)
    for net, (low, high) in sorted(spans_of.items(), key=lambda item: item[1]):
        if net in tracks:
            continue
        reach = 1 if net in LATCHES else 0
        ends += [0] * (reach + 1)
        lane = next(index for index in range(len(LANES) + reach, len(ends))
                    if all(end + 2 * TRACK < low for end in ends[index - reach:index + reach + 1]))
        ends[lane - reach:lane + reach + 1] = [high] * (2 * reach + 1)
        while ends and ends[-1] == 0:
            ends.pop()
        tracks[net] = lane
    track_y = {net: 1000 + TRACK * lane + TRACK // 2 for net, lane in tracks.items()}
    ceiling = 2000 + TRACK * len(ends)

    # every part's channel-side edge on the channel, so that its columns stay short
    frames = {}
    for part, x in lower.placed:
        frames[id(part)] = db.Trans(x, -part.top)
    for part, x in upper.placed:
        frames[id(part)] = db.Trans(db.Trans.M0, x, ceiling + part.top)
    pins, marks = [], {}
    for part, _ in lower.placed + upper.placed:
        pins += place(layout, top, part, frames[id(part)])
        marks.update({text: frames[id(part)] * db.Point(x, y) for _, text, x, y in part.labels})

    # wells of the upper row
    low_y, high_y = ceiling - 400, ceiling + max(part.top - part.bottom for part, _ in upper.placed) + 1200
    for net in ("vdd", "vdd2"):
        left, right = spans[net]
        top.shapes(layout.layer(*NWELL)).insert(db.Box(left, low_y, right, high_y))
    left, right = spans["iso"]
    isolated = [box.transformed(frames[id(part)]) for part, x in upper.placed
                if part in wells["iso"] or part.name.startswith("tap") and part.bulk == "vdd" and left <= x < right for box in part.active]
    active = db.Region(isolated).bbox()
    buried = active.enlarged(1500, 1500)
    top.shapes(layout.layer(*NBULAY)).insert(buried)
    outer = buried.enlarged(400, 400)
    ring = db.Region(db.Box(outer.left, min(low_y, outer.bottom), spans["vdd2"][0] + SLOT, max(high_y, outer.top)))
    ring -= db.Region(buried.enlarged(-1000, -1000))
    top.shapes(layout.layer(*NWELL)).insert(ring.merged())

    # columns and vias; the array's nets run to the cell's edge, en and fl towards the other side
    edge = top.bbox()
    for net, x, y, flipped in pins:
        track = track_y[net]
        low, high = (track - 200, y + 200) if flipped else (y - 200, track + 200)
        top.shapes(layout.layer(*METAL3)).insert(db.Box(x - WIRE // 2, low, x + WIRE // 2, high))
        top.shapes(layout.layer(*VIA2)).insert(db.Box(x - 95, track - 95, x + 95, track + 95))
    for net, (low, high) in spans_of.items():
        low, high = (edge.left if net in OUTER else low - 250), (edge.right if net in CROSSING else max(high + 250, low + 600))
        top.shapes(layout.layer(*METAL2)).insert(db.Box(low, track_y[net] - WIRE // 2, high, track_y[net] + WIRE // 2))

    # every net named on its track, inner nets too
    for net in sorted(spans_of):
        top.shapes(layout.layer(*TEXT[METAL2])).insert(db.Text(net, db.Trans(spans_of[net][0], track_y[net])))
    exits = {net: (edge.right if net in CROSSING else edge.left, track_y[net]) for net in LANES}
    stage = next(part for part, _ in lower.placed if part.name == "output")
    return Drawn(top, marks["rf"], exits, frames[id(stage)] * stage.plate)


# Array: per side a column of cells, the binary cells in the middle, a dummy at each end; side n mirrors side p
# about the centre line, and each side's summing node is a TopMetal1 strip over the unit capacitors.

def column():
    """(cell, enable suffix) from the bottom of a side's column up; MSB cells alternate about the binary cells."""
    above, below = [], []
    for index in range(15):
        (above if index % 2 == 0 else below).append(("pa_cell", f"m_{index}"))
    return [("dummy", None)] + below[::-1] + [("pa_cell_b1", "b_1"), ("pa_cell_b0", "b_0")] + above + [("dummy", None)]


def draw_dummy(units):
    """The MSB cell's unit capacitor alone with its plates shorted, so that the end cells see a neighbour."""
    size = next(size for name, _, _, size in devices(ROOT / "circuits" / "pa_cell.spice", "pa_cell", units) if name == "C")
    part = capacitor("C", ("rf", "plate"), size)
    (_, bottom, _), (_, top, _) = sorted(part.pins, key=lambda pin: pin[2])
    part.box(METAL3, bottom - 200, part.top - 1700, top + 200, part.top - 300)
    return part


def tree(centre, offsets=(4, 2, 1, 0.5)):
    """Segments (level, node, end) of a binary tree from the centre; every leaf is sum(offsets) away."""
    nodes, segments = [centre], []
    for level, offset in enumerate(offsets, 1):
        ends = []
        for node in nodes:
            for end in (node - offset, node + offset):
                segments.append((level, node, end))
                ends.append(end)
        nodes = ends
    return segments, nodes


class Router:
    """Metal3 across, Metal4 along the column, in the frame of side p; draw() puts it on both sides."""

    def __init__(self):
        self.boxes, self.texts = [], []

    def across(self, x1, x2, y, width=WIRE, layer=METAL3):
        self.boxes.append((layer, db.Box(min(x1, x2) - width // 2, y - width // 2, max(x1, x2) + width // 2, y + width // 2)))

    def along(self, x, y1, y2, width=WIRE):
        self.boxes.append((METAL4, db.Box(x - width // 2, min(y1, y2) - width // 2, x + width // 2, max(y1, y2) + width // 2)))

    def via(self, cut, x, y, count=1):
        for dx in range(count):
            for dy in range(count):
                at = (x + 420 * dx - 210 * (count - 1), y + 420 * dy - 210 * (count - 1))
                self.boxes.append((cut, db.Box(at[0] - 95, at[1] - 95, at[0] + 95, at[1] + 95)))

    def label(self, layer, text, x, y):
        self.texts.append((layer, text, x, y))

    def draw(self, layout, top, names):
        for side, mirror in (("p", False), ("n", True)):
            for layer, box in self.boxes:
                top.shapes(layout.layer(*layer)).insert(box.transformed(db.Trans(db.Trans.M90, 0, 0)) if mirror else box)
            for layer, text, x, y in self.texts:
                top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(names[side].get(text, text), db.Trans(-x if mirror else x, y)))


def draw_array(layout, cells):
    top = layout.create_cell("pa_array")
    msb = cells["pa_cell"]
    pitch = 20 * math.ceil((max(drawn.cell.bbox().top for drawn in cells.values()) - min(drawn.cell.bbox().bottom for drawn in cells.values()) + 2000) / 20)
    widest = max(drawn.cell.bbox().right - drawn.rf.x for drawn in cells.values())
    bus = -10 * math.ceil((widest + 10000) / 10)
    offset = {net: y for net, (_, y) in msb.ends.items()}
    assert all(drawn.ends[net][1] == offset[net] for drawn in cells.values() for net in offset), "the array's nets must share their tracks"
    dummy, plate = layout.create_cell("pa_dummy"), draw_dummy(4)
    place(layout, dummy, plate, msb.plate)
    tie = msb.plate * db.Point(*min(pin[1:] for pin in plate.pins))

    # cells, and en and fl of each row straight across to the other side
    rows, ties, span = {}, [], []
    for position, (kind, suffix) in enumerate(column()):
        drawn = msb if kind == "dummy" else cells[kind]
        y = position * pitch
        for trans in (db.Trans(bus - drawn.rf.x, y), db.Trans(db.Trans.M90, drawn.rf.x - bus, y)):
            top.insert(db.CellInstArray((dummy if kind == "dummy" else drawn.cell).cell_index(), trans))
        if kind == "dummy":
            ties.append(db.Trans(bus - drawn.rf.x, y) * tie)
            continue
        rows[position] = {net: x + bus - drawn.rf.x for net, (x, _) in drawn.ends.items()}
        span.append(y + drawn.rf.y)
        for net in CROSSING:
            right = rows[position][net]
            top.shapes(layout.layer(*METAL2)).insert(db.Box(right - WIRE, y + offset[net] - WIRE // 2, -right + WIRE, y + offset[net] + WIRE // 2))
            top.shapes(layout.layer(*TEXT[METAL2])).insert(db.Text(f"{net}_{suffix}", db.Trans(0, y + offset[net])))

    # summing nodes
    width = 3000
    for side, x in (("p", bus), ("n", -bus)):
        top.shapes(layout.layer(*TOPMETAL1)).insert(db.Box(x - width // 2, min(span) - 2000, x + width // 2, max(span) + 2000))
        top.shapes(layout.layer(*TEXT[TOPMETAL1])).insert(db.Text(f"rf_{side}", db.Trans(x, (min(span) + max(span)) // 2)))

    router = Router()
    route_beside(router, top, layout, rows, ties, pitch, offset, min(drawn.cell.bbox().bottom for drawn in cells.values()) - 3000)
    router.draw(layout, top, {"p": {"lon": "lo_an", "lop": "lo_ap"}, "n": {"lon": "lo_bn", "lop": "lo_bp"}})
    return top


def route_beside(router, top, layout, rows, ties, pitch, offset, bottom):
    """Supplies, biases and LO of side p, on the routing beside its column; rows maps positions to the x of each
    net's track end, ties are the dummies' points for vss."""

    # every row's outer nets brought out in Metal2 to a line of Via2
    port = min(min(row[net] for net in OUTER) for row in rows.values()) - 1000
    for position, row in rows.items():
        for net in OUTER:
            y = position * pitch + offset[net]
            router.across(port, row[net], y, layer=METAL2)
            router.via(VIA2, port, y)

    # supplies and biases: a spine each, joined below the array to side n's; the dummies hang from vss
    x = port - 1000
    widths = {"vdd": 2000, "vdd2": 2000, "vss": 2000, "vcasn": WIRE, "vcasp": WIRE, "vpb": WIRE}
    for index, (net, width) in enumerate(widths.items()):
        x -= width // 2
        y = bottom - 3000 * index
        taps = [position * pitch + offset[net] for position in rows]
        if net == "vss":
            for point in ties:
                router.across(x, point.x, point.y)
                taps.append(point.y)
        router.along(x, y, max(taps), width)
        top.shapes(layout.layer(*METAL3)).insert(db.Box(x - width // 2, y - width // 2, -x + width // 2, y + width // 2))
        top.shapes(layout.layer(*TEXT[METAL3])).insert(db.Text(net, db.Trans(0, y)))
        router.via(VIA3, x, y, 1 + 2 * (width > WIRE))
        for tap in taps:
            router.across(x, port, tap)
            router.via(VIA3, x, tap)
        x -= width // 2 + 1000

    # LO: a binary tree of four levels a phase, each level on its own track, from the middle of the column;
    # each leaf lies half a pitch from its cells, so every cell is the same length of wire from the root
    first, last = min(rows), max(rows)
    segments, leaves = tree((first + last) / 2)
    assert all(position - 0.5 in leaves or position + 0.5 in leaves for position in rows), "a cell without a leaf"
    # Each tree keeps 3 um from its neighbours, because a leaf track at the usual spacing runs beside the
    # vpb spine or the other phase for half the column's length (about 40 fF).
    roots = {}
    for net in ("lop", "lon"):
        x -= QUIET
        track = {level: x - TRACK * (5 - level) for level in range(1, 6)}
        height = {position: round(position * pitch) + offset[net] for position in [end for _, _, end in segments] + list(rows) + [(first + last) / 2]}
        for level, node, end in segments:
            router.along(track[level], height[node], height[end])
            router.via(VIA3, track[level], height[end])
            router.via(VIA3, track[level], height[node])
            if level > 1:
                router.across(track[level - 1], track[level], height[node])
        for leaf in leaves:
            router.across(track[4], track[5], height[leaf])
            router.via(VIA3, track[4], height[leaf])
            router.via(VIA3, track[5], height[leaf])
        for position in rows:
            leaf = position - 0.5 if position - 0.5 in leaves else position + 0.5
            router.along(track[5], height[leaf], height[position])
            router.via(VIA3, track[5], height[position])
            router.across(track[5], port, height[position])
        x = track[1] - 2 * TRACK
        roots[net] = (track[1], height[(first + last) / 2])
    for net, (start, y) in roots.items():
        router.across(start, x, y)
        router.label(METAL3, net, x, y)


def picture(gds, png, width, height):
    """A PNG of a GDS with the kit's layer colours; needs klayout -zz."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("KLAYOUT_PATH", "")) / "tech" / "sg13g2.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    if not db.Library.library_by_name("SG13_dev", "sg13g2"):
        sys.exit("the kit's PCell library SG13_dev is not loaded: run under klayout -zz -r with KLAYOUT_PATH set")
    layout.dbu = 0.001
    OUT.mkdir(parents=True, exist_ok=True)
    cells = {name: draw_cell(layout, name, units_of(name)) for name in ("pa_cell", "pa_cell_b1", "pa_cell_b0")}
    array = draw_array(layout, cells)
    for cell in [*(drawn.cell for drawn in cells.values()), array]:
        cell.write(str(OUT / f"{cell.name}.gds"))
        print(f"{cell.name}: {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")
    picture(OUT / "pa_cell.gds", ROOT / "doc" / "pa_cell.png", 1600, 340)
    picture(OUT / "pa_array.gds", ROOT / "doc" / "pa_array.png", 720, 1400)


main()
