import sys

from primitives import (BAR, BAR_GAP, COLUMN, DEVICE_GAP, PAD, RAIL, Channel, Rail, Row,
                        Sheet, check_spacing, mos, resistor, riser, route_columns)

PORTS = ("s1p s1n s2p s2n s3p s3n s4p s4n vbn vboost vref vbp vota vrep enb "
         "vdd vss").split()

# RING SLOTS

SLOT = 14.0
SLOTS = ["dummy", "1", "2", "3", "4", "dummy", "replica", "dummy"]
RING_INPUTS = {"1": ("s4n", "s4p"), "2": ("s1p", "s1n"),
               "3": ("s2p", "s2n"), "4": ("s3p", "s3n")}
PAIR_SIDES = list("ttbbbbtt")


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
    # each output on two inner strips and the tail at both ends, so both carry the same drains
    gates = [inp if side == "t" else inn for side in PAIR_SIDES]
    regions = [tail, outn, tail, outp, tail, outp, tail, outn, tail]
    mos(pair_row, x + 1.0, f"xpair{kind}", 3.0, 0.15, gates, regions,
        sides=PAIR_SIDES, pads=pads)
    if kind in RING_INPUTS:
        # The bottom gate bar's column rises beside the pair from below it, so the top
        # bar's pad gets a dead-end column down to the same depth on the other side.
        pad_x = x + 1.0 - PAD + 0.165
        top = pair_row.y0 + 3.0 + BAR_GAP + BAR / 2
        bottom = pair_row.y0 - BAR_GAP - BAR / 2 - 0.175
        pair_row.sheet.box("met1", pad_x - COLUMN / 2, bottom, pad_x + COLUMN / 2, top, inp)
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
        lc_gates = ["vbp", "vbp", "vdd", "vdd", "vdd", "vdd", "vbp", "vbp"]
        lc_sides = ["b", "b", "t", "t", "t", "t", "b", "b"]
        mos(load_row, x + 1.0, "xlc", 3.0, 0.5, lc_gates,
            ["vdd", "vrep", "vdd", "vdd", "vdd", "vdd", "vdd", "vrep", "vdd"],
            sides=lc_sides)
        mos(load_row, x + 10.2, "xlf", 1.3, 1.0, ["enb", "vdd"],
            ["vrep", "vdd", "vdd"], sides=["b", "t"])
    else:
        mos(load_row, x + 1.0, f"xlc{kind}", 3.0, 0.5, ["vbp"] * 8,
            ["vdd", outn, "vdd", outp, "vdd", outp, "vdd", outn, "vdd"])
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
    sheet = Sheet("core")

    # TARGETS
    rail_low = Rail(sheet, "vss", 0.5, "p")
    chan_a = Channel(sheet, ["vbn", "tail1 tail2 tail3 tail4 rtail", "vss"])
    # No stage has its two outputs on neighbouring lanes. Of the orders that keep this,
    # this one puts the least difference between p and n of any stage in extraction.
    chan_b = Channel(sheet, [
        "s4p", "s1n s3n", "s2p vrep", "s4n", "s2n", "s1p s3p",
        "enb", "s1n s3n vrep", "s2p s4p", "vbp", "s1p s3p", "s2n s4n"])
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

    # both outputs of a stage run over the same span on each lane
    for stage in "1234":
        for from_below in (True, False):
            keys = [(chan_b.lane_of(f"s{stage}{side}", from_below), f"s{stage}{side}")
                    for side in "pn"]
            xs = [x for key in keys for x in chan_b.attach[key]]
            for key in keys:
                chan_b.attach[key] += [min(xs), max(xs)]
    crossing = [max(chan_b.attach[(chan_b.lane_of(net, True), net)]) -
                min(chan_b.attach[(chan_b.lane_of(net, True), net)]) for net in ("s4p", "s4n")]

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
