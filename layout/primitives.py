import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "met1_label": (68, 5), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "rpm": (86, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20),
}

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
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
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
        near = [x for x in xs if abs(x - terminal.x) <= 0.35]
        if not near:
            self.sheet.square("via", terminal.x, y, 0.15)
        elif all(abs(x - terminal.x) >= COLUMN for x in near):
            # too near for a via of its own and too far to touch: joined on the lane
            x = min(near, key=lambda x: abs(x - terminal.x))
            self.sheet.box("met1", min(x, terminal.x) - COLUMN / 2, y - 0.16,
                           max(x, terminal.x) + COLUMN / 2, y + 0.16, terminal.net)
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


def mos(row, x0, name, wf, l, gates, regions, sides=None, pads=None, flip=False):
    """Fingers of one or more devices on a single diffusion strip.

    gates: the gate net of each finger; regions: the net of each strip between
    and beside them. Every finger on one side shares a gate bar; the top bar is
    contacted at the left end, the bottom bar at the right end, or the other
    way round with flip, which with the lists reversed draws the mirror image.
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
        else:
            ya, yb = y0 - BAR_GAP - BAR, y0 - BAR_GAP
        if (side == "t") != flip:
            xa, xb = x0 - PAD, last
            px = x0 - PAD + 0.165
        else:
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


def resistor(row, x0, length, width, left, right, toward="down"):
    """res_high_po across the row: body along x, a contact head at each end."""
    sheet = row.sheet
    y0 = row.y0
    y1 = y0 + width
    head = 2.1
    xa, xb = x0 + head, x0 + head + length
    # rpm is at least 1.27 um wide, more than a narrow body and its enclosure
    margin = max(0.29, (1.27 - width) / 2)
    sheet.box("poly", x0, y0, xb + head, y1)
    sheet.box("polyres", xa, y0, xb, y1)
    sheet.box("rpm", xa - 2.3, y0 - margin, xb + 2.3, y1 + margin)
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
        y = y0 + 0.1 if toward == "down" else y1 - 0.1
        row.terminals.append(Terminal(net, x, y, toward))
    return xb + head


def resistor_upright(row, x0, length, width, bottom, top):
    """res_high_po standing in the row: body along y, the bottom head reached
    from below and the top head from above."""
    sheet = row.sheet
    y0 = row.y0
    x1 = x0 + width
    head = 2.1
    ya, yb = y0 + head, y0 + head + length
    margin = max(0.29, (1.27 - width) / 2)
    sheet.box("poly", x0, y0, x1, yb + head)
    sheet.box("polyres", x0, ya, x1, yb)
    sheet.box("rpm", x0 - margin, ya - 2.3, x1 + margin, yb + 2.3)
    sheet.box("psdm", x0 - 0.11, ya - 2.21, x1 + 0.11, yb + 2.21)
    sheet.box("npc", x0 - 0.095, ya - 2.195, x1 + 0.095, yb + 2.195)
    slots = stack(x0, x1, 0.19, 0.71)
    for net, start, sign in ((bottom, ya, -1), (top, yb, 1)):
        near, far = start + sign * 0.02, start + sign * 2.02
        for x in slots:
            sheet.box("licon", x - 0.095, near, x + 0.095, far)
        sheet.box("li", x0, start - sign * 0.06, x1, start + sign * 2.1)
        sheet.box("met1", x0 + 0.05, start - sign * 0.035,
                  x1 - 0.05, start + sign * 2.07, net)
        for y in stack(min(near, far) + 0.1, max(near, far) - 0.1, 0.17, 0.36):
            for x in stack(x0 + 0.2, x1 - 0.2, 0.17, 0.36):
                sheet.square("mcon", x, y, 0.17)
        end = y0 + 0.1 if sign < 0 else yb + head - 0.1
        row.terminals.append(Terminal(net, (x0 + x1) / 2, end,
                                      "down" if sign < 0 else "up"))
    return x1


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
