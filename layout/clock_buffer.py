import sys
from itertools import zip_longest

from primitives import (BAR, BAR_GAP, DEVICE_GAP, RAIL, SD, Channel, Rail, Row, Sheet,
                        Terminal, check_spacing, mos, resistor, resistor_upright, riser,
                        route_columns, stack)

PORTS = "s1p s1n s2p s2n s3p s3n s4p s4n vbn en enb clk vdd vss".split()

AXIS = 40.0         # mirror line of the comparators and the two chains
RIGHT = 80.0        # the duty loop starts here
MATCH_GAP = 2.0     # pair to its dummies, and across the axis
HEAD = 2.1          # resistor contact head


def width(count, l):
    return (count + 1) * SD + count * l


def at(row, wf):
    """The row itself, or where the row hangs from its channel, a copy whose
    baseline puts this device's top on the channel edge."""
    top = getattr(row, "top", None)
    if top is None:
        return row
    hung = Row(row.sheet, row.kind, row.below, row.above, row.toward_below)
    hung.y0 = top - wf
    hung.terminals = row.terminals
    return hung


def draw(row, x, name, wf, l, gates, regions, sides="b", pads=None, flip=False):
    gates = gates.split() if isinstance(gates, str) else list(gates)
    regions = regions.split() if isinstance(regions, str) else list(regions)
    sides = (list(sides) * len(gates))[:len(gates)]
    return mos(at(row, wf), x, name, wf, l, gates, regions, sides=sides, pads=pads, flip=flip)


def place(row, x, entries, gap=DEVICE_GAP):
    """Devices left to right from x; returns the right end of the last."""
    end = x
    for entry in entries:
        end = tap(row, x, 2.0, "vss") if entry == "tap" else draw(row, x, *entry)
        x = end + gap
    return end


def columns(rows, x, entries):
    """Devices of several rows left to right, one column at a time, each column
    as wide as its widest device; None leaves a row empty there."""
    for column in entries:
        ends = [tap(row, x, 0.75, "vss") if entry == "tap" else draw(row, x, *entry)
                for row, entry in zip(rows, column) if entry is not None]
        x = max(ends) + DEVICE_GAP
    return x


def mirrored(rows, columns, gap=MATCH_GAP):
    """Device pairs from the axis outward, side A to the left and its mirror
    image, side B, to the right. Each column holds one entry a row, or None,
    and is as wide as its widest entry, so that an inverter's two devices share
    their gate column. An entry gives both sides' nets:
    (name, wf, l, sides, gates A, regions A, gates B, regions B[, pads]),
    or is "tap" for a tap in every row."""
    x = AXIS - gap / 2
    before = None
    for column in columns:
        if column[0] == "tap":
            for row in rows:
                tap(row, x - 0.53, 0.75, "vss")
                tap(row, 2 * AXIS - x, 0.75, "vss")
            x -= 0.53 + DEVICE_GAP
            continue
        names = {e[0] for e in column if e is not None}
        if before is not None and "dummy" in names | before:
            x -= MATCH_GAP - DEVICE_GAP
        before = names
        spans = [width(len(e[4].split()), e[2]) for e in column if e is not None]
        x0 = x - max(spans)
        for row, entry in zip(rows, column):
            if entry is None:
                continue
            name, wf, l, sides, gates_a, regions_a, gates_b, regions_b, *pads = entry
            pads = pads[0] if pads else None
            gates_a, gates_b = gates_a.split(), gates_b.split()
            regions_a, regions_b = regions_a.split(), regions_b.split()
            sides = (list(sides) * len(gates_a))[:len(gates_a)]
            x1 = x0 + width(len(gates_a), l)
            mos(at(row, wf), x0, name + "a", wf, l, gates_a, regions_a, sides=sides, pads=pads)
            mos(at(row, wf), 2 * AXIS - x1, name + "b", wf, l, gates_b[::-1], regions_b[::-1],
                sides=sides[::-1], pads=pads, flip=True)
        x = x0 - DEVICE_GAP


def centred(row, entry):
    name, wf, l, gates, regions, sides, *pads = entry
    count = len(gates.split())
    return draw(row, AXIS - width(count, l) / 2, name, wf, l, gates, regions, sides,
                pads[0] if pads else None)


def tap(row, x0, height, net):
    """Substrate or well tap in a device row, so that the devices far from a
    rail stay within the latch-up distance of a tap."""
    sheet, y0 = row.sheet, row.y0
    x1, y1 = x0 + 0.53, y0 + height
    sheet.box("tap", x0, y0, x1, y1)
    sheet.box("psdm" if row.kind == "n" else "nsdm", x0 - 0.125, y0 - 0.125,
              x1 + 0.125, y1 + 0.125)
    x = (x0 + x1) / 2
    licons = stack(y0 + 0.12, y1 - 0.12, 0.17, 0.34)
    for y in licons:
        sheet.square("licon", x, y, 0.17)
    low, high = licons[0] - 0.165, licons[-1] + 0.165
    sheet.box("li", x - 0.115, low, x + 0.115, high)
    mcons = stack(low, high, 0.17, 0.36)
    for y in mcons:
        sheet.square("mcon", x, y, 0.17)
    direction = row.direction(net)
    edge = mcons[-1] + 0.145 if direction == "down" else mcons[0] - 0.145
    row.terminals.append(Terminal(net, x, edge, direction))
    return x1


# PREAMPLIFIERS
# Four identical slots, so that every ring node sees the same gate and wire,
# with slot 4 on the axis over the comparator pairs. The pair is AABBAABB with
# its tail strips at both ends, which maps each input onto the other under a
# half turn: equal bars, drains and columns.
SLOT = 14.0
SLOT_ORDER = ["1", "2", "4", "3"]


def slot_centre(stage):
    return AXIS + (SLOT_ORDER.index(stage) - 2) * SLOT


def preamplifiers(pair_row, load_row):
    for stage in SLOT_ORDER:
        centre = slot_centre(stage)
        inp, inn = f"s{stage}p", f"s{stage}n"
        tail, outn, outp = f"t{stage}", f"q{stage}n", f"q{stage}p"

        # PAIR AND DUMMIES
        x = centre - 5.35
        draw(pair_row, x, "dummy", 1.5, 0.15, "vss", "vss vss", "b", {"b": "down"})
        first = len(pair_row.terminals)
        draw(pair_row, centre - 2.4, f"xp{stage}", 1.5, 0.15, [inp, inp, inn, inn] * 2,
             [tail, outn, tail, outp] * 2 + [tail], "ttbb")
        # the top bar's column runs down beside the diffusion to the level of the
        # bottom bar's, so both inputs carry the same met1
        pads = {t.net: t for t in pair_row.terminals[first:] if t.net in (inp, inn)}
        pads[inp].y = pads[inn].y
        draw(pair_row, centre + 4.4, "dummy", 1.5, 0.15, "vss", "vss vss", "t", {"t": "down"})

        # LOADS, TAIL AND GATE LOADS
        # each load stands over a drain strip of its own net, where no other column runs
        resistor_upright(load_row, centre - 1.825, 15.0, 0.35, outn, "vdd")
        resistor_upright(load_row, centre + 1.475, 15.0, 0.35, outp, "vdd")
        draw(load_row, centre + 5.5, f"xp{stage}t", 8.0, 1.5, "vbn", [tail, "vss"], "b")
        tap(load_row, centre + 9.0, 2.0, "vss")
        if stage != "4":
            # w=6 gates in place of the two comparator inputs on stage 4
            draw(load_row, centre - 4.1, f"xc{stage}n", 6.0, 0.15, outn, "vss vss", "b")
            draw(load_row, centre + 3.15, f"xc{stage}p", 6.0, 0.15, outp, "vss vss", "b",
                 flip=True)


# COMPARATORS
# From the axis outward: (name, wf, l, sides, gates A, regions A, gates B,
# regions B). The PMOS diodes stand under the pair drains and the PMOS
# mirrors under the NMOS mirror, so that the comparator nodes stay short.
COMPARATOR_P = [
    ("xs2", 0.42, 0.18, "t", "en", "vdd pa2", "en", "vdd pb2"),
    ("xs1", 0.42, 0.18, "t", "en", "pa1 vdd", "en", "pb1 vdd"),
    ("xp2", 1.0, 0.15, "t", "pa2", "vdd pa2", "pb2", "vdd pb2"),
    ("xp1", 1.0, 0.15, "t", "pa1", "pa1 vdd", "pb1", "pb1 vdd"),
    ("xp4", 2.055, 0.15, "t", "pa2 pa2", "vdm ma vdm", "pb2 pb2", "vdm mb vdm"),
    ("xp3", 1.5, 0.15, "t", "pa1 pa1", "vdm outa vdm", "pb1 pb1", "vdm outb vdm"),
    # first stage of the chain, so that OUTA stays within these rows
    ("x1p", 2.0, 0.18, "t", "outa", "vdd a1", "outb", "vdd b1"),
    # xcad on A, an off copy of the clamp xcb on B
    ("xclamp_p", 0.42, 0.18, "t", "vdd", "outa vdd", "en", "outb vdd"),
]
RAIL_SWITCH = ("xhd", 3.0, 0.18, "enb " * 8, "vdd vdm " * 4 + "vdd", "t")

# The pairs stand on each side of the axis, reached from the channel above
# for their gates and tails, and from the one below for their drains.
COMPARATOR_N = [
    ("dummy", 0.75, 0.15, "b", "vss", "vss vss", "vss", "vss vss"),
    # AABBAABB with tail strips at both ends: both drains hold two inner strips
    ("xn", 0.75, 0.15, "ttbbttbb", "q4p q4p q4n q4n q4p q4p q4n q4n",
     "ta pa1 ta pa2 ta pa1 ta pa2 ta",
     "q4n q4n q4p q4p q4n q4n q4p q4p", "tb pb1 tb pb2 tb pb1 tb pb2 tb"),
    ("dummy", 0.75, 0.15, "b", "vss", "vss vss", "vss", "vss vss"),
    ("xm", 0.5, 0.5, "b", "ma ma ma ma", "ma vss outa vss ma",
     "mb mb mb mb", "mb vss outb vss mb"),
    # keeps the first inverter where the wiring above expects it
    ("dummy", 0.75, 0.15, "b", "vss", "vss vss", "vss", "vss vss"),
    ("x1n", 0.84, 0.15, "b", "outa", "a1 vss", "outb", "b1 vss"),
    # xca on A, an off copy of the clamp xcbd on B
    ("xclamp_n", 0.42, 0.15, "b", "enb", "outa vss", "vss", "outb vss"),
    ("xs3", 0.42, 0.15, "b", "enb", "vss ma", "enb", "vss mb"),
    # taps here and on the axis, since the rail is two channels away
    "tap",
]
COMPARATOR_TOP = {"vss", "q4p", "q4n", "ta", "tb"}
# over the pairs, beside the trim pair
COMPARATOR_TAILS = [
    ("xt", 4.5, 1.5, "b", "vbn vbn", "vss ta vss", "vbn vbn", "vss tb vss"),
    ("xtrimt", 3.375, 1.5, "b", "vbn", "vss trimtail", "vbn", "vss trimtail"),
]
# common-centroid AABBBBAA, both drains on two inner strips
TRIM_PAIR = ("xtrim", 1.0, 1.0, "trimref trimref trim trim trim trim trimref trimref",
             "trimtail ma trimtail mb trimtail mb trimtail ma trimtail", "ttbbbbtt")


# CHAINS
# keepers nearest the axis, so that the cross-coupled wires stay short
# The output strip of each stage stands at the far end from its gate column,
# which keeps the Miller coupling of the stage small. The taps (xt) stand
# beside the stage whose input they share.
CHAIN_N = [
    ("xk1n", 1.0, 0.15, "t", "b1", "vss a1", "a1", "vss b1"),
    ("xk2n", 0.42, 0.15, "t", "b2c", "vss a2c", "a2c", "vss b2c"),
    ("xk3n", 1.0, 0.15, "t", "b3c", "vss a3c", "a3c", "vss b3c"),
    ("xt2n", 0.42, 0.15, "t", "a1", "vss a2", "b1", "vss b2"),
    ("x2n", 1.0, 0.15, "t", "a1", "vss a2c", "b1", "vss b2c"),
    ("xt3n", 0.42, 0.15, "t", "a2c", "vss a3", "b2c", "vss b3"),
    ("x3n", 2.5, 0.15, "t", "a2c", "vss a3c", "b2c", "vss b3c"),
    ("x4n", 3.0, 0.15, "t", "a3c a3c", "vss clk vss", "b3c b3c", "vss clkb vss"),
    ("x4g", 0.42, 0.15, "t", "gate", "vss clk", "vss", "vss clkb"),
]
# The PMOS gates are contacted at the same end as the NMOS ones, so that both
# devices of a stage share one gate column.
CHAIN_P = [
    ("xk1p", 1.0, 0.18, "t", "b1", "vdd a1", "a1", "vdd b1"),
    ("xk2p", 1.0, 0.18, "t", "b2c", "vdd a2c", "a2c", "vdd b2c"),
    ("xk3p", 2.4, 0.18, "t", "b3c", "vdd a3c", "a3c", "vdd b3c"),
    ("xt2p", 1.0, 0.18, "t", "a1", "vdd a2", "b1", "vdd b2"),
    ("x2p", 2.4, 0.18, "t", "a1", "vdd a2c", "b1", "vdd b2c"),
    ("xt3p", 1.0, 0.18, "t", "a2c", "vdd a3", "b2c", "vdd b3"),
    ("x3p", 3.0, 0.18, "t", "a2c a2c", "vdd a3c vdd", "b2c b2c", "vdd b3c vdd"),
    # the CLK driver and its header share one diffusion through A4TOP
    ("x4p", 3.5, 0.18, "ttttbbbbbbbb", "a3c " * 4 + "gate " * 8,
     "a4top clk a4top clk a4top vdd a4top vdd a4top vdd a4top vdd a4top",
     "b3c " * 4 + "vss " * 8,
     "b4top clkb b4top clkb b4top vdd b4top vdd b4top vdd b4top vdd b4top"),
]


# DUTY LOOP
# entries as for draw: (name, wf, l, gates, regions, sides[, pads])
LOOP_N_LOW = [
    ("xtrb1", 2.8, 1.5, "vbn vbn", "vss trimbias vss", "t"),
    ("xtrs", 2.0, 0.15, "en en", "vss trimfoot vss", "t"),
    ("xsrefb", 2.0, 0.15, "en", "refbot vss", "t"),
    ("xeat", 1.0, 1.5, "vbn", "eatail vss", "t"),
    ("dummy", 1.0, 2.0, "vss", "vss vss", "t", {"t": "down"}),
    ("xea", 1.0, 2.0, "sense ref ref sense", "eadiode eatail trim eatail eadiode", "tbbt"),
    ("dummy", 1.0, 2.0, "vss", "vss vss", "t", {"t": "down"}),
]
# a tap beside each tall diode keeps its far corner within the latch-up distance
LOOP_N_TALL = [
    "tap",
    ("xtrd1", 10.0, 1.0, "trimref " * 10, "trimstack trimref " * 5 + "trimstack", "b"),
    "tap",
    ("xtrd2", 10.0, 1.0, "trimstack " * 10, "trimfoot trimstack " * 5 + "trimfoot", "b"),
    "tap",
    ("xcint", 5.0, 5.0, "trimzero", "vss vss", "b"),
    ("xcref", 3.0, 3.0, "ref", "vss vss", "b"),
    ("xcsense1", 2.0, 2.0, "sense1", "vss vss", "b"),
    ("xcsense2", 1.5, 1.5, "sense", "vss vss", "b"),
]
LOOP_P = [
    # xtrb2 ABBAABBA xtrb3
    ("xtrb", 2.5, 1.0, "trimbias " * 8, "trimbias vdd trimref vdd " * 2 + "trimbias", "t"),
    ("xtru", 1.0, 0.18, "en", "trimref vdd", "t"),
    # xea3 AA..AA, xea4 BBBB
    ("xea", 2.0, 0.5, "eadiode " * 8, "vdd eadiode vdd trim vdd trim vdd eadiode vdd", "t"),
    ("xsreft", 2.0, 0.18, "enb enb", "vdd reftop vdd", "t"),
    ("xspull", 1.0, 0.18, "enb", "pull vdd", "t"),
]
# sense switches, each PMOS over its NMOS
SENSE_SWITCHES = [
    (("xgsp", 2.0, 0.18, "hold", "sense2 sense", "t"),
     ("xgsn", 0.42, 0.15, "run", "sense2 sense", "b")),
    (("xgpp", 2.0, 0.18, "run", "sense ref", "t"),
     ("xgpn", 0.42, 0.15, "hold", "sense ref", "b")),
    (None, "tap"),
]


# HOLD, GATE FLIP-FLOP, STALL RE-ARM AND LOOP RELEASE
# One group on its own rows. The flip-flop stands under chain A, the hold under
# chain B, the re-arm after it, and the release at the right end near the trim
# switches.
# Columns of (PMOS, NMOS). Where both share a gate the NMOS is contacted at
# the same end, under the PMOS, and its column runs down beside it.
FLIP_FLOP = [
    (("xmlp", 2.0, 0.18, "a3", "master ready", "t"),
     ("xmln", 1.0, 0.15, "a2", "master ready", "b")),
    (("xmbp", 2.0, 0.18, "master", "masterb vdd", "t"),
     ("xmbn", 2.0, 0.15, "master", "masterb vss", "t")),
    (("xmfp", 0.42, 1.0, "masterb", "master vdd", "t"),
     ("xmfn", 0.42, 1.0, "masterb", "master vss", "t")),
    # xmlr and xmlc both clear the master, around one master strip
    (("xgset", 0.42, 0.18, "stallb", "gate vdd", "t"),
     ("xml", 0.42, 0.15, "enb idle", "vss master vss", "tb")),
    (("xslp", 2.0, 0.18, "a2", "gate masterb", "t"),
     ("xsln", 2.0, 0.15, "a3", "gate masterb", "b")),
    (("xgkp", 0.42, 0.18, "gate", "gatekeep vdd", "t"),
     ("xgkn", 0.42, 0.15, "gate", "gatekeep vss", "t")),
    (("xgfp", 0.42, 4.0, "gatekeep", "gate vdd", "t"),
     ("xgfn", 0.42, 4.0, "gatekeep", "gate vss", "t")),
]
HOLD = [
    (("xpump", 0.42, 0.18, "b3", "pump vdd", "t"),
     ("xsharen", 0.42, 0.15, "b3", "pump activeb", "t")),
    (("xsharep", 0.42, 0.18, "clkb", "pump activeb", "t"),
     ("xcpump", 1.0, 1.0, "pump", "vss vss", "b")),
    # the filter capacitors in two fingers, so that these rows stay low
    (("xcactb", 2.5, 5.0, "activeb activeb", "vdd vdd vdd", "t"),
     ("xcact", 2.5, 5.0, "activea activea", "vss vss vss", "b")),
    (None, ("xdisa", 0.42, 0.15, "enb", "activea vss", "b")),
    (None, ("xdisb", 0.42, 0.15, "enb", "activeb vss", "b")),
    # xidlea over xidleb
    (None, ("xidle", 2.0, 1.0, "activea activeb", "idle idlemid vss", "tb")),
    (("xidlep", 0.42, 8.0, "vss", "idle vdd", "t"), None),
    # xidlee under xidlel
    (("xidler", 0.42, 0.18, "en", "idle vdd", "t"),
     ("xidlel", 0.42, 0.15, "en ready", "vss idlelatch idle", "bt")),
    (("xgen", 0.42, 0.18, "en", "gate vdd", "t"), None),
    (("xidles", 2.0, 0.18, "stallb", "idle vdd", "t"), None),
    (("xrdyp", 2.0, 0.18, "idle", "ready vdd", "t"),
     ("xrdyn", 1.0, 0.15, "idle", "ready vss", "t")),
]
# STALL, SINK and their switches close together, since the stall timeout
# rests on the ratio of their capacitances
REARM = [
    # xstallc over xempty, one STALL column
    (("xstallc", 1.5, 3.0, "stall stall", "vdd vdd vdd", "t"),
     ("xempty", 1.0, 0.15, "stall", "activeb vss", "t")),
    # xsinks and xsinkd around one SINK strip
    (("xsinkc", 2.25, 4.0, "sink sink", "vdd vdd vdd", "t"),
     ("xsink", 1.0, 0.15, "clkb b3", "stall sink vss", "bt")),
    # the STALL inverter and its hysteresis
    (("xstbp", 0.42, 0.18, "stall", "stallb vdd", "t"),
     ("xstbn", 1.0, 0.15, "stall", "stallb vss", "t")),
    (("xstallh", 0.42, 2.0, "stallb", "stall vdd", "t"), None),
]
RELEASE = [
    (None, ("xclate", 2.0, 4.0, "readylate readylate", "vss vss vss", "b")),
    (("xholdip", 0.42, 0.18, "readylate", "hold vdd", "t"),
     ("xholdin", 0.42, 0.15, "readylate", "hold vss", "t")),
    (("xrunp", 0.42, 0.18, "hold", "run vdd", "t"),
     ("xrunn", 0.42, 0.15, "hold", "run vss", "t")),
    (("xholdp", 1.0, 0.18, "run", "trim trimref", "t"),
     ("xholdn", 1.0, 0.15, "hold", "trim trimref", "b")),
]
# (first x or None to follow the section before, columns)
HOLD_GROUP = [(10.0, FLIP_FLOP), (None, HOLD), (None, REARM), (106.0, RELEASE)]


# RESISTOR BANK
# Two lines a row, the lower reached from below and the upper from above. A
# resistor longer than the block runs as segments joined at their heads, which
# LVS merges in series. Each line holds (x, length, left net, right net).
# under the hold band
BANK_HOLD = [
    ([(21.0, 92.0, "ready", "late")], [(21.0, 92.0, "readylate", "late")]),
    ([(26.0, 92.0, "activea", "act")], [(26.0, 92.0, "en", "act")]),
    # the stall pull-up, its STALL head under the re-arm devices
    ([(11.0, 75.0, "stall1", "vdd")], [(11.0, 75.0, "stall1", "stall2")]),
    ([(11.0, 75.0, "stall3", "stall2")], [(11.0, 75.0, "stall3", "stall")]),
]
# over the preamplifier band
BANK_LOOP = [
    ([(5.0, 110.0, "clk", "sense1")], [(5.0, 110.0, "pull", "sense1")]),
    ([(7.0, 110.0, "sense2", "sense1")], [(7.0, 105.0, "reftop", "ref")]),
    ([(9.0, 100.0, "ref", "refa")], [(9.0, 100.0, "refb", "refa")]),
    ([(9.0, 100.0, "refb", "refbot")], [(100.0, 18.0, "trim", "trimzero")]),
]
# heads of the two lines joined by a strap, and the column each keeps
JOINED = {"act": None, "late": None, "stall1": None, "stall3": None, "refa": None,
          "sense1": "up"}
LINE_PITCH = 1.2


def bank(sheet, definition, channels):
    """Resistor rows between the bank channels, the first of them placed."""
    lines = []
    for index, (lower, upper) in enumerate(definition):
        below = channels[index]
        above = channels[index + 1] if index + 1 < len(channels) else None
        low = Row(sheet, "n", [below], None, lambda n: True)
        low.y0 = below.top + 0.6
        high = Row(sheet, "n", None, [above], lambda n: False)
        high.y0 = low.y0 + LINE_PITCH
        if above is not None:
            above.place(high.y0 + 0.35 + 0.6)
        heads = {}
        for row, segments, toward in ((low, lower, "down"), (high, upper, "up")):
            for x, length, left, right in segments:
                resistor(row, x, length, 0.35, left, right, toward)
                for net, hx in ((left, x + 1.0), (right, x + 2 * HEAD + length - 1.0)):
                    heads.setdefault(net, []).append(hx)
        for net, xs in heads.items():
            if net not in JOINED or len(xs) < 2:
                continue
            sheet.box("met1", xs[0] - 0.25, low.y0 + 0.05, xs[0] + 0.25, high.y0 + 0.3, net)
            for row in (low, high):
                keep = JOINED[net] == "up" and row is high
                row.terminals = [t for t in row.terminals if t.net != net or keep]
        lines += [low, high]
    return lines


# ROUTING
# Lanes from the bottom of each channel: nets reached only from below first,
# those reached from both sides next, those reached only from above last.
LANES = {
    # the pair's tail and drain lanes lowest, so that its columns stay short
    "preamp": [
        "t1 t4 t2 t3 trimbias refbot trim", "s1p s1n s4p s4n s2p s2n s3p s3n en eatail",
        "q1n q4n q2n q3n eadiode", "q1p q4p q2p q3p trimfoot", "vbn sense", "trimref ref",
        "trimstack trimzero sense1", "vss"],
    # Nets that switch together lie side by side: PA1, A1 and MA (and their B
    # images) apart from PA2 and OUTA, which keeps the Miller coupling across each
    # mirror and the first inverter small. Each A net shares its lane with its B image.
    "comparator": ["vdm trimbias eadiode reftop", "en pull", "pa1 pb1 trimref hold",
                   "a1 b1", "ma mb trim run ref", "enb", "pa2 pb2 sense2", "outa outb sense"],
    # the two preamplifier outputs apart
    "tail": ["q4p", "", "q4n", "ta tb", "vss", "vbn", "trimtail", "ma", "mb", "trimref",
             "trim"],
    # The cross-coupled nodes cross the axis, so each stage's A and B nodes take two
    # lanes. Each lane holds nets that switch together, its mirror image is the lane
    # as far from the other end, and consecutive stages of one chain are apart.
    "chain": ["a3c b3 vss", "a1 b2", "a4top b2c clkb", "clk a2c b4top", "a2 b1", "gate a3 b3c"],
    # A3 and B3 next to the chains
    "hold": ["a2 activeb run", "clkb", "master gatekeep pump en hold", "idle trim", "stallb",
             "ready trimref", "enb vss stall", "masterb activea idlemid idlelatch sink", "gate",
             "a3 b3 readylate"],
    "hold bank": [["ready"], ["readylate", "activea"], ["en vdd"], ["stall2"], ["stall"]],
    "loop bank": [["clk"], ["pull sense1", "sense2"], ["reftop", "ref"], ["refb", "refbot"],
                  ["trim trimzero"]],
}

# (net, channel whose lane stays, channel whose lane grows[, x]), a bank channel
# as (bank, number). With no x the riser stands where the two lanes overlap, or
# at the end of the lane that stays.
RISERS = [
    ("vbn", "preamp", "tail"),
    # where the gate loads of the other slots tie on
    ("q4n", "preamp", "tail", slot_centre("4") - 2.7),
    ("q4p", "preamp", "tail", slot_centre("4") + 2.7),
    ("ma", "comparator", "tail"),
    ("mb", "comparator", "tail"),
    ("en", "preamp", "comparator"),
    ("en", "comparator", "hold"),
    ("enb", "comparator", "hold"),
    ("trimref", "preamp", "comparator"),
    ("trimref", "comparator", "tail"),
    ("trimref", "comparator", "hold"),
    ("trim", "preamp", "comparator"),
    ("trim", "comparator", "tail"),
    ("trim", "comparator", "hold"),
    ("trimbias", "preamp", "comparator"),
    ("eadiode", "preamp", "comparator"),
    ("sense", "preamp", "comparator"),
    ("ref", "preamp", "comparator"),
    ("a1", "comparator", "chain"),
    ("b1", "comparator", "chain"),
    ("hold", "comparator", "hold"),
    ("run", "comparator", "hold"),
    ("a2", "chain", "hold"),
    ("a3", "chain", "hold"),
    ("b3", "chain", "hold"),
    ("clkb", "chain", "hold"),
    ("gate", "chain", "hold"),
    ("en", "hold", ("hold bank", 2)),
    ("activea", "hold", ("hold bank", 1)),
    ("ready", "hold", ("hold bank", 0)),
    ("readylate", "hold", ("hold bank", 1)),
    ("stall", ("hold bank", 4), "hold"),
    ("clk", "chain", ("loop bank", 0)),
    ("pull", "comparator", ("loop bank", 1)),
    ("sense1", "preamp", ("loop bank", 1)),
    ("sense2", "comparator", ("loop bank", 1)),
    ("reftop", "comparator", ("loop bank", 2)),
    ("ref", "comparator", ("loop bank", 2)),
    ("refbot", "preamp", ("loop bank", 3)),
    ("trim", "preamp", ("loop bank", 4)),
    ("trimzero", "preamp", ("loop bank", 4)),
]


def meeting(low, high):
    (a, b), (c, d) = (min(low), max(low)), (min(high), max(high))
    if a <= d and c <= b:
        # on a 10 nm grid, so that the via squares stay on the 5 nm one
        return round((max(a, c) + min(b, d)) / 2, 2)
    return b if b < c else a


def height(entries, index=1):
    return max(entry[index] for entry in entries if entry != "tap")


def build():
    sheet = Sheet("clock_buffer")
    chan = {name: Channel(sheet, LANES[name]) for name in
            ("hold", "chain", "comparator", "tail", "preamp")}
    hold_banks = [Channel(sheet, lanes) for lanes in LANES["hold bank"]]
    loop_banks = [Channel(sheet, lanes) for lanes in LANES["loop bank"]]

    # HOLD BANK AND BAND
    hold_banks[0].place(0.0)
    rows = bank(sheet, BANK_HOLD, hold_banks)
    rail_a = Rail(sheet, "vdd", hold_banks[-1].top + 1.8, "n")
    hold_p = [p for _, section in HOLD_GROUP for p, n in section if p is not None]
    hold_n = [n for _, section in HOLD_GROUP for p, n in section if n is not None]
    row7 = Row(sheet, "p", [rail_a], [chan["hold"]], lambda n: n == "vdd")
    row7.y0 = rail_a.top + 0.3 + BAR_GAP + BAR
    p_top = row7.y0 + height(hold_p)
    row7.top = p_top
    chan["hold"].place(p_top + BAR_GAP + BAR + 0.1)
    row8 = Row(sheet, "n", [chan["hold"]], None, lambda n: n != "vss")
    row8.y0 = chan["hold"].top + 0.1 + BAR_GAP + BAR
    rail_b = Rail(sheet, "vss", row8.y0 + height(hold_n) + BAR_GAP + BAR + 0.3 + RAIL / 2,
                  "p")
    row8.above = [rail_b]
    wells = [(rail_a.y - 0.7, p_top + BAR_GAP + BAR + 0.2)]

    # CHAIN BAND
    row5 = Row(sheet, "n", [rail_b], [chan["chain"]], lambda n: n == "vss")
    row5.y0 = rail_b.top + 0.3 + BAR_GAP + BAR
    row5.top = row5.y0 + height(CHAIN_N)
    chan["chain"].place(row5.top + BAR_GAP + BAR + 0.1)
    row6 = Row(sheet, "p", [chan["chain"]], None, lambda n: n != "vdd")
    row6.y0 = chan["chain"].top + 0.1 + BAR_GAP + BAR
    rail_c = Rail(sheet, "vdd", row6.y0 + height(CHAIN_P) + BAR_GAP + BAR + 0.3 + RAIL / 2,
                  "n")
    row6.above = [rail_c]

    # COMPARATOR BAND, WITH THE DUTY LOOP
    row3 = Row(sheet, "p", [rail_c], [chan["comparator"]], lambda n: n == "vdd")
    row3.y0 = rail_c.top + 0.3 + BAR_GAP + BAR
    p_top = row3.y0 + max(height(COMPARATOR_P), RAIL_SWITCH[1], height(LOOP_P))
    row3.top = p_top
    chan["comparator"].place(p_top + BAR_GAP + BAR + 0.1)
    row4 = Row(sheet, "n", [chan["comparator"]], [chan["tail"]],
               lambda n: n not in COMPARATOR_TOP)
    row4.y0 = chan["comparator"].top + 0.1 + BAR_GAP + BAR
    chan["tail"].place(row4.y0 + height(COMPARATOR_N) + BAR_GAP + BAR + 0.1)
    row4b = Row(sheet, "n", [chan["tail"]], None, lambda n: n != "vss")
    row4b.y0 = chan["tail"].top + 0.1 + BAR_GAP + BAR
    n_top = row4b.y0 + max(height(COMPARATOR_TAILS), TRIM_PAIR[1])
    rail_d = Rail(sheet, "vss", n_top + BAR_GAP + BAR + 0.3 + RAIL / 2, "p")
    row4b.above = [rail_d]
    wells.append((row6.y0 - 1.2, p_top + BAR_GAP + BAR + 0.2))

    # PREAMPLIFIER BAND, WITH THE TRIM REFERENCE
    row1 = Row(sheet, "n", [rail_d], [chan["preamp"]], lambda n: n == "vss")
    row1.y0 = rail_d.top + 0.3 + BAR_GAP + BAR
    row1.top = row1.y0 + height(LOOP_N_LOW)
    chan["preamp"].place(row1.top + BAR_GAP + BAR + 0.1)
    row2 = Row(sheet, "n", [chan["preamp"]], None, lambda n: n != "vdd")
    row2.y0 = chan["preamp"].top + 0.1 + BAR_GAP + BAR
    # the nwell around the tap of this rail stays clear of the resistor heads
    rail_e = Rail(sheet, "vdd", row2.y0 + 2 * HEAD + 15.0 + 1.4, "n")
    row2.above = [rail_e]
    wells.append((rail_e.y - 0.7, rail_e.y + 0.7))

    # LOOP BANK
    loop_banks[0].place(rail_e.y + 0.7 + 1.0)
    rows += [row7, row8, row5, row6, row3, row4, row4b, row1, row2]
    rows += bank(sheet, BANK_LOOP, loop_banks)

    # DEVICES
    preamplifiers(row1, row2)
    place(row1, RIGHT, LOOP_N_LOW)
    place(row2, RIGHT - 1.0, LOOP_N_TALL)
    centred(row3, RAIL_SWITCH)
    mirrored([row3], [[e] for e in COMPARATOR_P], gap=width(8, 0.18) + 2 * DEVICE_GAP)
    x = place(row3, RIGHT, LOOP_P)
    columns([row3, row4], x + DEVICE_GAP, SENSE_SWITCHES)
    mirrored([row4], [[e] for e in COMPARATOR_N])
    tap(row4, AXIS - 0.265, 0.75, "vss")
    centred(row4b, TRIM_PAIR)
    # the trim pair's bottom bar faces the first B device's across the gap
    mirrored([row4b], [[e] for e in COMPARATOR_TAILS], gap=width(8, 1.0) + 2 * DEVICE_GAP + 0.6)
    mirrored([row5, row6], zip_longest(CHAIN_N, CHAIN_P))
    for start, section in HOLD_GROUP:
        x = columns([row7, row8], start if start is not None else x, section)
    rails = [rail_a, rail_b, rail_c, rail_d, rail_e]
    for row in rows:
        route_columns(row)

    # RISERS
    banks = {"hold bank": hold_banks, "loop bank": loop_banks}

    def target(name, net):
        channel = chan[name] if isinstance(name, str) else banks[name[0]][name[1]]
        found = [i for i, lane in enumerate(channel.lanes) if net in lane]
        return channel, found[0]

    for net, fixed, grows, *x in RISERS:
        fixed, grows = target(fixed, net), target(grows, net)
        if not x:
            x = [meeting(*(channel.attach[(index, net)] for channel, index in (fixed, grows)))]
        riser(sheet, net, x[0], fixed, grows)
    for channel in list(chan.values()) + hold_banks + loop_banks:
        for net, low, high in sorted(channel.joins()):
            xs = channel.attach[(low, net)]
            riser(sheet, net, sorted(xs)[len(xs) // 2], (channel, low), (channel, high))
    for net, name, rail in (("vss", "preamp", rail_d), ("vss", "tail", rail_d),
                            ("vss", "chain", rail_b), ("vss", "hold", rail_b),
                            ("vdd", ("hold bank", 2), rail_a)):
        channel, index = target(name, net)
        riser(sheet, net, channel.attach[(index, net)][0], (rail, None), (channel, index))

    # RAILS, LANES AND WELLS
    left = sheet.top.bbox().left / 1000 - 1.0
    x = riser(sheet, "vss", left, (rail_b, None), (rail_d, None))
    x = riser(sheet, "vdd", x - 0.8, (rail_a, None), (rail_e, None))
    rail_c.land("vdd", x)
    for channel in list(chan.values()) + hold_banks + loop_banks:
        channel.draw()
    box = sheet.top.bbox()
    x1, x2 = box.left / 1000 - 0.5, box.right / 1000 + 0.5
    for rail in rails:
        rail.draw(x1, x2)
    for bottom, top in wells:
        sheet.box("nwell", x1 - 0.5, bottom, x2 + 0.5, top)

    # PORT LABELS
    for net in PORTS:
        shapes = [box for n, box in sheet.metal["met1"] if n == net]
        if not shapes:
            raise ValueError(f"port {net} has no met1")
        box = max(shapes, key=lambda b: b.height())
        sheet.label(net, box.center().x / 1000, box.center().y / 1000)

    check_spacing(sheet)
    return sheet


def main(argv):
    if len(argv) != 2:
        print("usage: clock_buffer.py OUT.gds", file=sys.stderr)
        return 2
    sheet = build()
    sheet.layout.write(argv[1])
    box = sheet.top.bbox()
    print(f"clock_buffer: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
