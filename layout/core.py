import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "met1_label": (68, 5), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "rpm": (86, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20),
}

PORTS = ("s1p s1n s2p s2n s3p s3n s4p s4n vbn vboost vref vbp vota vrep enb "
         "vdd vss").split()

# DEVICE GEOMETRY
SD = 0.40           # source/drain strip between gates, one licon column
BAR_GAP = 0.35      # diffusion edge to gate bar
BAR = 0.33          # gate bar height, licon with 0.08 enclosure
PAD = 0.60          # gate bar run-out beyond the diffusion for its contact
COLUMN = 0.29       # met1 strip over a licon column
ENDCAP = 0.13
DEVICE_GAP = 1.40   # diffusion to diffusion between devices, room for a pad column

# ROUTING
LANE_PITCH = 0.60
LANE = 0.30
RISER = 0.40
RAIL = 1.00


def snap(x):
    return int(round(x * 200)) * 5


class Sheet:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.metal = {"met1": [], "met2": [], "met3": []}
        self.risers = []

    def box(self, layer, x1, y1, x2, y2, net=None):
        box = db.Box(snap(min(x1, x2)), snap(min(y1, y2)),
                     snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(box)
        if layer in self.metal:
            self.metal[layer].append((net, box))
        return box

    def square(self, layer, x, y, size, net=None):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def label(self, net, x, y):
        text = db.Text(net, db.Trans(db.Vector(snap(x), snap(y))))
        self.top.shapes(self.index["met1_label"]).insert(text)


def stack(start, stop, size, pitch):
    """Centres of as many cuts as fit between start and stop, centred."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    # The first centre is put on the 5 nm grid. Off the grid, snapping each edge
    # alone left cuts 0.165 um wide or 0.165 um apart.
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2) / 1000
    return [first + i * pitch for i in range(count)]


class Terminal:
    def __init__(self, net, x, y, direction):
        self.net, self.x, self.y, self.direction = net, x, y, direction


# ROUTING TARGETS

class Channel:
    """Horizontal met2 lanes between two device rows, reached by met1 columns."""

    def __init__(self, sheet, lanes):
        self.sheet = sheet
        self.lanes = [lane.split() for lane in lanes]
        self.attach = {}
        self.base = None

    def holds(self, net):
        return any(net in lane for lane in self.lanes)

    def place(self, base):
        self.base = base
        self.top = base + 0.3 + LANE_PITCH * len(self.lanes)
        return self.top

    def lane_y(self, index):
        return self.base + 0.45 + LANE_PITCH * index

    def lane_of(self, net, from_below):
        found = [i for i, lane in enumerate(self.lanes) if net in lane]
        return found[0] if from_below else found[-1]

    def reach(self, terminal):
        index = self.lane_of(terminal.net, terminal.direction == "up")
        y = self.lane_y(index)
        xs = self.attach.setdefault((index, terminal.net), [])
        # columns of one net that meet on a lane share a single via
        if all(abs(x - terminal.x) > 0.35 for x in xs):
            self.sheet.square("via", terminal.x, y, 0.15)
        xs.append(terminal.x)
        return y + (0.16 if terminal.direction == "up" else -0.16)

    def land(self, net, x, index=None):
        """A riser stops here; returns the lane height."""
        if index is None:
            index = self.lane_of(net, True)
        self.attach.setdefault((index, net), []).append(x)
        y = self.lane_y(index)
        self.sheet.square("via2", x, y, 0.2)
        return y

    def joins(self):
        """Lanes of one net that must be tied by a riser inside the channel."""
        for net in {n for lane in self.lanes for n in lane}:
            found = [i for i, lane in enumerate(self.lanes) if net in lane]
            for low, high in zip(found, found[1:]):
                yield net, low, high

    def draw(self):
        spans = {}
        for (index, net), xs in self.attach.items():
            x1, x2 = min(xs) - 0.25, max(xs) + 0.25
            for other, (a, b) in spans.get(index, {}).items():
                if x1 < b + 0.3 and a < x2 + 0.3:
                    raise ValueError(f"lane {index}: {net} runs into {other}")
            spans.setdefault(index, {})[net] = (x1, x2)
            y = self.lane_y(index)
            self.sheet.box("met2", x1, y - LANE / 2, x2, y + LANE / 2, net)


class Rail:
    """Supply strip on met1 over a tap row."""

    def __init__(self, sheet, net, y, well):
        self.sheet, self.net, self.y, self.well = sheet, net, y, well
        self.top = y + RAIL / 2
        self.bottom = y - RAIL / 2

    def holds(self, net):
        return net == self.net

    def reach(self, terminal):
        return self.y

    def land(self, net, x, index=None):
        sheet = self.sheet
        sheet.square("via2", x, self.y, 0.2)
        sheet.box("met2", x - 0.25, self.y - LANE / 2, x + 0.55, self.y + LANE / 2, net)
        sheet.square("via", x + 0.3, self.y, 0.15)
        return self.y

    def draw(self, x1, x2):
        sheet, y = self.sheet, self.y
        sheet.box("met1", x1, y - RAIL / 2, x2, y + RAIL / 2, self.net)
        sheet.box("tap", x1 + 0.2, y - 0.265, x2 - 0.2, y + 0.265)
        sheet.box("psdm" if self.well == "p" else "nsdm",
                  x1 + 0.075, y - 0.39, x2 - 0.075, y + 0.39)
        sheet.box("li", x1 + 0.3, y - 0.165, x2 - 0.3, y + 0.165)
        for x in stack(x1 + 0.32, x2 - 0.32, 0.17, 0.34):
            sheet.square("licon", x, y, 0.17)
        for x in stack(x1 + 0.3, x2 - 0.3, 0.17, 0.36):
            sheet.square("mcon", x, y, 0.17)


class Row:
    """Devices on one diffusion baseline, with the targets their columns reach."""

    def __init__(self, sheet, kind, below, above, toward_below):
        self.sheet, self.kind = sheet, kind
        self.below, self.above = below, above
        self.toward_below = toward_below
        self.terminals = []
        self.y0 = None

    def direction(self, net, forced=None):
        if forced:
            return forced
        return "down" if self.toward_below(net) else "up"


def mos(row, x0, name, wf, l, gates, regions, sides=None, pads=None):
    """Fingers of one or more devices on a single diffusion strip.

    gates: the gate net of each finger; regions: the net of each strip between
    and beside them. Every finger on one side shares a gate bar; the top bar is
    contacted at the left end, the bottom bar at the right end.
    """
    sheet, y0 = row.sheet, row.y0
    count = len(gates)
    assert len(regions) == count + 1, name
    sides = sides or ["b"] * count
    pitch = SD + l
    x1 = x0 + (count + 1) * SD + count * l
    y1 = y0 + wf
    sheet.box("diff", x0, y0, x1, y1)
    implant = "nsdm" if row.kind == "n" else "psdm"
    sheet.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    # SOURCE AND DRAIN STRIPS
    licons = stack(y0 + 0.06, y1 - 0.06, 0.17, 0.34)
    li_low, li_high = licons[0] - 0.085 - 0.08, licons[-1] + 0.085 + 0.08
    mcons = stack(li_low, li_high, 0.17, 0.36)
    for i, net in enumerate(regions):
        x = x0 + SD / 2 + i * pitch
        for y in licons:
            sheet.square("licon", x, y, 0.17)
        sheet.box("li", x - 0.115, li_low, x + 0.115, li_high)
        for y in mcons:
            sheet.square("mcon", x, y, 0.17)
        low, high = mcons[0] - 0.145, mcons[-1] + 0.145
        direction = row.direction(net)
        row.terminals.append(Terminal(net, x, high if direction == "down" else low,
                                      direction))

    # GATES AND BARS
    bars = {}
    for i, (net, side) in enumerate(zip(gates, sides)):
        gx = x0 + SD + i * pitch
        bottom, top = y0 - ENDCAP, y1 + ENDCAP
        if side == "t":
            top = y1 + BAR_GAP + BAR
        else:
            bottom = y0 - BAR_GAP - BAR
        sheet.box("poly", gx, bottom, gx + l, top)
        if side in bars:
            assert bars[side][0] == net, f"{name}: two gate nets on one bar"
            bars[side][2] = gx + l
        else:
            bars[side] = [net, gx, gx + l]
    for side, (net, first, last) in bars.items():
        if side == "t":
            ya, yb = y1 + BAR_GAP, y1 + BAR_GAP + BAR
            xa, xb = x0 - PAD, last
            px = x0 - PAD + 0.165
        else:
            ya, yb = y0 - BAR_GAP - BAR, y0 - BAR_GAP
            xa, xb = first, x1 + PAD
            px = x1 + PAD - 0.165
        py = (ya + yb) / 2
        sheet.box("poly", xa, ya, xb, yb)
        sheet.square("licon", px, py, 0.17)
        sheet.square("npc", px, py, 0.37)
        sheet.square("li", px, py, 0.33)
        sheet.square("mcon", px, py, 0.17)
        forced = (pads or {}).get(side)
        direction = row.direction(net, forced)
        edge = py + 0.175 if direction == "down" else py - 0.175
        row.terminals.append(Terminal(net, px, edge, direction))
    return x1


def resistor(row, x0, length, width, left, right):
    """res_high_po across the row: body along x, a contact head at each end."""
    sheet = row.sheet
    y0 = row.y0
    y1 = y0 + width
    head = 2.1
    xa, xb = x0 + head, x0 + head + length
    sheet.box("poly", x0, y0, xb + head, y1)
    sheet.box("polyres", xa, y0, xb, y1)
    sheet.box("rpm", xa - 2.3, y0 - 0.29, xb + 2.3, y1 + 0.29)
    sheet.box("psdm", xa - 2.21, y0 - 0.11, xb + 2.21, y1 + 0.11)
    sheet.box("npc", xa - 2.195, y0 - 0.095, xb + 2.195, y1 + 0.095)
    slots = stack(y0, y1, 0.19, 0.71)
    for net, start, sign in ((left, xa, -1), (right, xb, 1)):
        near, far = start + sign * 0.02, start + sign * 2.02
        for y in slots:
            sheet.box("licon", near, y - 0.095, far, y + 0.095)
        sheet.box("li", start - sign * 0.06, y0, start + sign * 2.1, y1)
        sheet.box("met1", start - sign * 0.035, y0 + 0.05,
                  start + sign * 2.07, y1 - 0.05, net)
        for x in stack(min(near, far) + 0.1, max(near, far) - 0.1, 0.17, 0.36):
            for y in stack(y0 + 0.2, y1 - 0.2, 0.17, 0.36):
                sheet.square("mcon", x, y, 0.17)
        x = start + sign * 1.0
        row.terminals.append(Terminal(net, x, y0 + 0.1, "down"))
    return xb + head


def route_columns(row):
    """Each terminal runs on met1 to the first channel or rail that holds its net."""
    sheet = row.sheet
    for terminal in row.terminals:
        targets = row.above if terminal.direction == "up" else row.below
        target = next((t for t in targets if t.holds(terminal.net)), None)
        if target is None:
            raise ValueError(f"nothing {terminal.direction} of {terminal.x:.2f} "
                             f"holds {terminal.net}")
        end = target.reach(terminal)
        sheet.box("met1", terminal.x - COLUMN / 2, terminal.y,
                  terminal.x + COLUMN / 2, end, terminal.net)


def riser(sheet, net, x, low, high):
    """met3 between two lanes (target, index) of one net, at the free x nearest the wish."""
    ends = [target.lane_y(index) if index is not None else target.y
            for target, index in (low, high)]
    y1, y2 = min(ends) - 0.2, max(ends) + 0.2
    for step in range(400):
        candidate = x + (step + 1) // 2 * 0.8 * (1 if step % 2 else -1)
        if all(candidate + RISER / 2 + 0.3 <= a or b + 0.3 <= candidate - RISER / 2
               or y2 + 0.3 <= c or d + 0.3 <= y1
               for a, c, b, d in sheet.risers):
            break
    else:
        raise ValueError(f"no room for a riser of {net}")
    for target, index in (low, high):
        target.land(net, candidate, index)
    sheet.box("met3", candidate - RISER / 2, y1, candidate + RISER / 2, y2, net)
    sheet.risers.append((candidate - RISER / 2, y1, candidate + RISER / 2, y2))
    return candidate


def check_spacing(sheet):
    """Different nets on one metal must keep their spacing."""
    spacing = {"met1": 0.14, "met2": 0.14, "met3": 0.3}
    for layer, shapes in sheet.metal.items():
        regions = {}
        for net, box in shapes:
            regions.setdefault(net, db.Region()).insert(box)
        nets = sorted(regions, key=str)
        grown = {net: regions[net].sized(snap(spacing[layer]) - 1) for net in nets}
        for i, a in enumerate(nets):
            for b in nets[i + 1:]:
                touch = regions[a] & grown[b]
                if not touch.is_empty():
                    where = touch.bbox()
                    raise ValueError(f"{layer}: {a} and {b} too close near "
                                     f"({where.left / 1000:.2f}, {where.bottom / 1000:.2f})")


# RING SLOTS

SLOT = 14.0
SLOTS = ["dummy", "1", "2", "3", "4", "dummy", "replica", "dummy"]
RING_INPUTS = {"1": ("s4n", "s4p"), "2": ("s1p", "s1n"),
               "3": ("s2p", "s2n"), "4": ("s3p", "s3n")}
PAIR_SIDES = list("tbbttbbt")


def ring_slot(index, kind, rows):
    tail_row, pair_row, load_row = rows
    x = index * SLOT
    if kind == "dummy":
        tail = "vss"
    elif kind == "replica":
        tail = "rtail"
    else:
        tail = f"tail{kind}"

    # TAIL
    gate = "vss" if kind == "dummy" else "vbn"
    mos(tail_row, x + 1.0, f"xmt{kind}", 4.5, 1.5, [gate] * 4,
        [tail, "vss", tail, "vss", tail], sides=["t"] * 4,
        pads={"t": "down"} if kind == "dummy" else None)

    # INPUT PAIR AND NODE CAPACITORS
    if kind == "dummy":
        outp = outn = inp = inn = "vss"
        pads = {"t": "down", "b": "down"}
    elif kind == "replica":
        outn, outp, inp, inn = "vrep", "rtail", "vdd", "rtail"
        pads = {"b": "down"}
    else:
        outp, outn = f"s{kind}p", f"s{kind}n"
        inp, inn = RING_INPUTS[kind]
        pads = None
    gates = [inp if side == "t" else inn for side in PAIR_SIDES]
    regions = [outn, tail, outp, tail, outn, tail, outp, tail, outn]
    mos(pair_row, x + 1.0, f"xpair{kind}", 3.0, 0.15, gates, regions,
        sides=PAIR_SIDES, pads=pads)
    if kind in ("dummy", "replica"):
        caps = ("vss", "vss")
        cap_pads = {"t": "down"}
    else:
        caps = (outn, outp)
        cap_pads = None
    for cx, node in zip((7.4, 10.7), caps):
        mos(pair_row, x + cx, f"xc{kind}", 2.0, 1.5, [node], ["vss", "vss"],
            sides=["t"], pads=cap_pads)

    # LOADS
    if kind == "dummy":
        mos(load_row, x + 1.0, f"xlc{kind}", 3.0, 0.5, ["vdd"] * 8, ["vdd"] * 9,
            pads={"b": "up"})
        mos(load_row, x + 10.2, f"xlf{kind}", 1.3, 1.0, ["vdd"] * 2, ["vdd"] * 3,
            pads={"b": "up"})
    elif kind == "replica":
        lc_gates = ["vbp", "vdd", "vdd", "vbp", "vbp", "vdd", "vdd", "vbp"]
        lc_sides = ["b", "t", "t", "b", "b", "t", "t", "b"]
        mos(load_row, x + 1.0, "xlc", 3.0, 0.5, lc_gates,
            ["vrep", "vdd", "vdd", "vdd", "vrep", "vdd", "vdd", "vdd", "vrep"],
            sides=lc_sides)
        mos(load_row, x + 10.2, "xlf", 1.3, 1.0, ["enb", "vdd"],
            ["vrep", "vdd", "vdd"], sides=["b", "t"])
    else:
        mos(load_row, x + 1.0, f"xlc{kind}", 3.0, 0.5, ["vbp"] * 8,
            [outn, "vdd", outp, "vdd", outn, "vdd", outp, "vdd", outn])
        mos(load_row, x + 10.2, f"xlf{kind}", 1.3, 1.0, ["enb"] * 2,
            [outn, "vdd", outp])


# REPLICA OTA
# Each entry is one device group: name, gate nets, source/drain nets, finger
# width and length, gate sides. Dummies sit at the ends of each matched group.
OTA_PMOS = [
    ("dummy", ["vdd"], ["vdd", "vdd"], 2.0, 0.5, "b"),
    # xp1 A, xp2 B, xp3 C, xp4 D: D C A B C D D C B A C D, two fingers each
    ("mirrors", "DCABCDDCBACD", None, 2.0, 0.5, None),
    ("dummy", ["vdd"], ["vdd", "vdd"], 2.0, 0.5, "b"),
    ("xcc", ["vbp_comp"] * 5, ["vdd"] * 6, 11.25, 20.0, "t"),
]
MIRROR = {"A": ("g1", "d1"), "B": ("g2", "d2"), "C": ("g1", "vota"), "D": ("g2", "d4")}

OTA_NMOS = [
    ("dummy", ["vss"], ["vss", "vss"], 0.5, 2.0, "t"),
    ("xn1 xn2", ["vrep", "vref", "vref", "vrep"],
     ["d1", "ota_tail", "d2", "ota_tail", "d1"], 0.5, 2.0, "tbbt"),
    ("dummy", ["vss"], ["vss", "vss"], 0.5, 2.0, "t"),
    ("xnt", ["vbn"], ["ota_tail", "vss"], 3.0, 1.5, "b"),
    ("dummy", ["vss"], ["vss", "vss"], 8.0, 0.15, "t"),
    ("xbu2", ["vref"] * 10, ["boost_up", "vdd"] * 5 + ["boost_up"], 8.0, 0.15, "b"),
    ("xbu1", ["vrep"], ["d1", "boost_up"], 4.0, 0.15, "b"),
    ("xbu2", ["vref"] * 10, ["boost_up", "vdd"] * 5 + ["boost_up"], 8.0, 0.15, "b"),
    ("dummy", ["vss"], ["vss", "vss"], 8.0, 0.15, "t"),
    ("dummy", ["vss"], ["vss", "vss"], 5.0, 0.15, "t"),
    ("xbd1", ["vrep"] * 4, ["boost_down", "vdd"] * 2 + ["boost_down"], 5.0, 0.15, "b"),
    ("xbd2", ["vref"], ["d2", "boost_down"], 1.0, 0.15, "b"),
    ("xbd1", ["vrep"] * 4, ["boost_down", "vdd"] * 2 + ["boost_down"], 5.0, 0.15, "b"),
    ("dummy", ["vss"], ["vss", "vss"], 5.0, 0.15, "t"),
    ("dummy", ["vss"], ["vss", "vss"], 8.5, 1.0, "t"),
    ("xbut xbdt", ["vboost"] * 4, ["boost_up", "vss", "boost_down", "vss", "boost_up"],
     8.5, 1.0, "b"),
    ("dummy", ["vss"], ["vss", "vss"], 8.5, 1.0, "t"),
    ("dummy", ["vss"], ["vss", "vss"], 5.0, 1.0, "t"),
    ("xf1 xf2", ["d1", "d2", "d2", "d1"], ["g1", "vdd", "g2", "vdd", "g1"], 5.0, 1.0, "tbbt"),
    ("dummy", ["vss"], ["vss", "vss"], 5.0, 1.0, "t"),
    ("dummy", ["vss"], ["vss", "vss"], 2.0, 1.0, "t"),
    ("xfs1 xfs2", ["vboost"] * 4, ["g1", "vss", "g2", "vss", "g1"], 2.0, 1.0, "b"),
    ("dummy", ["vss"], ["vss", "vss"], 2.0, 1.0, "t"),
    ("dummy", ["vss"], ["vss", "vss"], 4.0, 1.0, "t"),
    ("xn4 xn3", ["d4"] * 4, ["d4", "vss", "vota", "vss", "d4"], 4.0, 1.0, "b"),
    ("dummy", ["vss"], ["vss", "vss"], 4.0, 1.0, "t"),
]


def group(row, x, entry):
    name, gates, regions, wf, l, sides = entry
    if name == "mirrors":
        order = gates
        gates = [MIRROR[d][0] for d in order for _ in range(2)]
        regions = ["vdd"]
        for device in order:
            regions += [MIRROR[device][1], "vdd"]
        sides = ["t" if g == MIRROR["A"][0] else "b" for g in gates]
    elif len(sides) == 1:
        sides = sides * len(gates)
    else:
        sides = list(sides)
    pads = None
    if name == "dummy":
        rail = "down" if row.kind == "p" else "up"
        pads = {"t": rail, "b": rail}
    return mos(row, x, name, wf, l, gates, regions, sides=sides, pads=pads)


def build():
    sheet = Sheet()

    # TARGETS
    rail_low = Rail(sheet, "vss", 0.5, "p")
    chan_a = Channel(sheet, ["vbn", "tail1 tail2 tail3 tail4 rtail", "vss"])
    chan_b = Channel(sheet, [
        "s4p", "s1p s3p", "s2p vrep", "s1n s3n", "s2n", "s4n",
        "s1p s3p", "s2p s4p", "s1n s3n vrep", "s2n s4n", "vbp", "enb"])
    chan_c = Channel(sheet, [
        "g1", "g2", "d1", "d2", "d4", "vota", "vbp_comp",
        "g1", "g2", "d1", "d2", "d4", "vota", "vbp_comp", "vbp", "ota_tail",
        "boost_up", "boost_down", "vrep", "vref", "vboost", "vbn", "vdd"])

    # RING
    tail_row = Row(sheet, "n", [rail_low], [chan_a], lambda n: n == "vss")
    tail_row.y0 = rail_low.top + 1.0
    chan_a.place(tail_row.y0 + 4.5 + BAR_GAP + BAR + 0.1)
    pair_row = Row(sheet, "n", [chan_a], None,
                   lambda n: n == "vss" or n.startswith("tail") or n == "rtail")
    pair_row.y0 = chan_a.top + 0.1 + BAR_GAP + BAR
    chan_b.place(pair_row.y0 + 3.0 + BAR_GAP + BAR + 0.1)
    load_row = Row(sheet, "p", [chan_b], None, lambda n: n != "vdd")
    load_row.y0 = chan_b.top + 0.1 + BAR_GAP + BAR
    rail_mid = Rail(sheet, "vdd", load_row.y0 + 3.0 + BAR_GAP + BAR + 0.3 + RAIL / 2, "n")
    pair_row.above = [chan_b, rail_mid]
    load_row.above = [rail_mid]
    for index, kind in enumerate(SLOTS):
        ring_slot(index, kind, (tail_row, pair_row, load_row))

    # OTA
    p_height = max(entry[3] for entry in OTA_PMOS)
    n_height = max(entry[3] for entry in OTA_NMOS)
    ota_p = Row(sheet, "p", [rail_mid], [chan_c], lambda n: n == "vdd")
    ota_p.y0 = rail_mid.top + 0.3 + BAR_GAP + BAR
    chan_c.place(ota_p.y0 + p_height + BAR_GAP + BAR + 0.1)
    ota_n = Row(sheet, "n", [chan_c], None, lambda n: n != "vss")
    ota_n.y0 = chan_c.top + 0.1 + BAR_GAP + BAR
    rail_high = Rail(sheet, "vss", ota_n.y0 + n_height + BAR_GAP + BAR + 0.3 + RAIL / 2, "p")
    ota_n.above = [rail_high]
    for row, entries in ((ota_p, OTA_PMOS), (ota_n, OTA_NMOS)):
        x = 1.0
        for entry in entries:
            x = group(row, x, entry) + DEVICE_GAP
    resistor(ota_n, x + 1.0, 4.0, 2.85, "vbp", "vbp_comp")

    for row in (tail_row, pair_row, load_row, ota_p, ota_n):
        route_columns(row)

    # RISERS
    def near(target, net, wish):
        xs = [x for (index, n), found in target.attach.items() if n == net for x in found]
        return min(xs, key=lambda x: abs(x - wish)) if xs else wish

    for chan in (chan_a, chan_b, chan_c):
        for net, low, high in sorted(chan.joins()):
            if net in ("s4p", "s4n"):
                continue
            xs = chan.attach[(low, net)]
            riser(sheet, net, sorted(xs)[len(xs) // 2], (chan, low), (chan, high))

    # return wires from stage 4 to stage 1 cross here, and are made equal in length
    low_p, low_n = chan_b.lane_of("s4p", True), chan_b.lane_of("s4n", True)
    span_p = (min(chan_b.attach[(low_p, "s4p")]), max(chan_b.attach[(low_p, "s4p")]))
    span_n = (min(chan_b.attach[(low_n, "s4n")]), max(chan_b.attach[(low_n, "s4n")]))
    end = max(span_p[1], span_n[1] + (span_p[0] - span_n[0])) + 0.8
    x_p = riser(sheet, "s4p", end, (chan_b, low_p), (chan_b, chan_b.lane_of("s4p", False)))
    x_n = riser(sheet, "s4n", x_p - (span_p[0] - span_n[0]),
                (chan_b, low_n), (chan_b, chan_b.lane_of("s4n", False)))
    crossing = (x_p - span_p[0], x_n - span_n[0])

    replica_x = SLOTS.index("replica") * SLOT
    riser(sheet, "vrep", near(chan_b, "vrep", replica_x + 7),
          (chan_b, chan_b.lane_of("vrep", True)), (chan_c, chan_c.lane_of("vrep", False)))
    riser(sheet, "vbp", near(chan_c, "vbp", replica_x),
          (chan_b, chan_b.lane_of("vbp", True)), (chan_c, chan_c.lane_of("vbp", True)))
    riser(sheet, "vbn", near(chan_c, "vbn", replica_x),
          (chan_a, chan_a.lane_of("vbn", True)), (chan_c, chan_c.lane_of("vbn", True)))
    riser(sheet, "vdd", near(chan_c, "vdd", 40.0),
          (rail_mid, None), (chan_c, chan_c.lane_of("vdd", True)))
    riser(sheet, "vss", near(chan_a, "vss", 40.0),
          (rail_low, None), (chan_a, chan_a.lane_of("vss", True)))
    riser(sheet, "vss", sheet.top.bbox().left / 1000 - 1.0, (rail_low, None), (rail_high, None))

    # RAILS, LANES AND WELL
    for chan in (chan_a, chan_b, chan_c):
        chan.draw()
    bbox = sheet.top.bbox()
    x1, x2 = bbox.left / 1000 - 0.5, bbox.right / 1000 + 0.5
    for rail in (rail_low, rail_mid, rail_high):
        rail.draw(x1, x2)
    sheet.box("nwell", x1 - 0.5, load_row.y0 - 1.2, x2 + 0.5,
              ota_p.y0 + p_height + BAR_GAP + BAR + 0.2)

    # PORT LABELS
    for net in PORTS:
        shapes = [box for n, box in sheet.metal["met1"] if n == net]
        if not shapes:
            raise ValueError(f"port {net} has no met1")
        box = max(shapes, key=lambda b: b.height())
        sheet.label(net, box.center().x / 1000, box.center().y / 1000)

    check_spacing(sheet)
    return sheet, crossing


def main(argv):
    if len(argv) != 2:
        print("usage: core.py OUT.gds", file=sys.stderr)
        return 2
    sheet, crossing = build()
    sheet.layout.write(argv[1])
    box = sheet.top.bbox()
    print(f"core: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, "
          f"stage 4 to 1 wires {crossing[0]:.2f} and {crossing[1]:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
