import os
import pya

# unit devices (um)
UNITS = {
    "tia_p": ("pmos", 4.5, 0.18, 3),
    "tia_n": ("nmos", 3.0, 0.25, 2),
    "gain_p": ("pmos", 1.5, 0.13, 1),
    "gain_n": ("nmos", 1.0, 0.18, 1),
    "shunt": ("nmos", 2.55, 0.13, 1),
    "rail_cap": ("nmos", 10.0, 10.0, 2),
    "cap_n": ("nmos", 0.8, 1.2, 1),
}
TIA_COUNT = 12
SHUNT_COUNT = 8
RAIL_CAPS_PER_ROW = 4
RAIL_CAP_ROWS = 17
RAIL_RESISTORS_PER_SIDE = 5
CAP_COUNT = 8

# resistors (w, l) and the dummy mim side (um)
RF = (1.0, 3.27)
RT = (2.0, 0.5)
RG = (1.0, 1.15)
RD = (4.0, 0.5)
MIM = 8.0

# isolation rings (um): ring to nmos active (nmosi.c), ring width, ring to an n-well of another net
# (NBL.d), ring to the row ends, pmos well beyond its active (NW.c)
NMOSI = 0.4
RING = 1.5
NBL_D = 2.25
ISO_END = 0.45
NW_C = 0.31

# A split rail carries its own net beside each row that it feeds and the taps of another net in a
# line of their own, clear of the drain tracks.
PART = 0.64
PART_GAP = 0.2
TAP = 0.78
TAP_REACH = 0.2
WELL_OVER = 0.3

# ntap1 draws nBuLay 0.24 um around its active, so the taps of two wells on different nets stand
# 3.2 um apart (NBL.c)
WELL_BREAK = 3.2 + 2 * 0.24 + 0.02

# side joins land this far outside the array edge, between the track ends and the vss spine
JOIN = 0.42

# stage groups: gate, drain, pmos unit, nmos unit
TIA = [("tiap", "tp", "tia_p", "tia_n"), ("tian", "tn", "tia_p", "tia_n")]
GAIN = {
    "gm": [("tp", "g1p"), ("tn", "g1n")],
    "load": [("lg1", "g1p"), ("lgn1", "g1n")],
    "cross": [("g1n", "g1p"), ("g1p", "g1n")],
}

# gain stage blocks, group pairs from the centre out
# The 17 transconductors per half are split 9 and 8. An odd count per half can share the
# centroid only through three pairs split across the halves at 1, 2 and 3 pitches, which
# needs the dummy at the centre of block a.
GAIN_BLOCKS = {
    "gain_a": {"centre": True, "order": ["gm"] * 3 + ["load", "gm", "load", "cross"] * 6, "split": 3},
    "gain_b": {"centre": False, "order": ["gm"] * 2 + ["gm", "load", "cross", "load"] * 6, "split": 0},
}

GAIN_GATES = ["tp", None, "lgn1", None, "g1n", None, None, "g1p", None, "lg1", None, "tn"]
TIA_DRAINS = ["tp", "tn"]
GAIN_DRAINS = ["g1p", "g1n"]

# nmos rows in isolated p-wells, and the net of every ring
ISOLATED = ("tia", "gain_a", "gain_b")
RING_NET = "vddt"

# stack from bottom to top
STACK = []
for number in range(RAIL_CAP_ROWS):
    if number % 2 == 0:
        STACK += [("rail", "vss", "ptap1"), ("tracks", []), ("row", "rail_cap", "n", -1), ("tracks", ["vddt"])]
    else:
        STACK += [("row", "rail_cap", "n", 1), ("tracks", [])]
STACK += [
    ("ring", RING_NET),
    ("gap", NMOSI),
    ("rail", "vss", "ptap1", "vpw"),
    ("tracks", TIA_DRAINS, "twist"),
    ("row", "tia", "n", -1),
    ("tracks", ["tiap", None, "tian"], "ring"),
    ("row", "tia", "p", 1),
    ("tracks", TIA_DRAINS, "twist"),
    ("rail", "vddt", "ntap1", "vnwt"),
    ("gap", WELL_BREAK),
    ("rail", "vdd", "ntap1", "vnw"),
    ("tracks", GAIN_DRAINS, "twist"),
    ("row", "gain_a", "p", -1),
    ("tracks", GAIN_GATES),
    ("row", "gain_a", "n", 1),
    ("tracks", GAIN_DRAINS, "twist"),
    ("rail", "vss", "ptap1", "vpw"),
    ("tracks", GAIN_DRAINS, "twist"),
    ("row", "gain_b", "n", -1),
    ("tracks", GAIN_GATES),
    ("row", "gain_b", "p", 1),
    ("tracks", GAIN_DRAINS, "twist"),
    ("rail", "vdd", "ntap1", "vnw"),
]

# vertical metal3 spines, outward from the array edge
SPINES = {
    "vss": (1.0, 1.0),
    "tp": (2.5, None), "tn": (None, 2.5),
    "g1p": (4.0, None), "g1n": (None, 4.0),
    "lg1": (5.5, None), "lgn1": (None, 5.5),
}

# metal4 straps joining rails of one net, as fractions of the half width
STRAPS = {"vddt": (0.15, 0.45, 0.75), "vdd": (0.25, 0.65), "vnw": (0.35, 0.85)}

# nets joined down both array edges, over the vss spines, and the metal they run on
SIDES = {"vpw": "Metal4", "vddt": "Metal5"}

RAILS = {"vss", "vdd", "vnw", "vddt"}

GAP = 0.9
PITCH = 0.7
RAIL = 1.2
STRAP = 0.7
MARGIN = 0.45
TAP_PITCH = 3.0

M1, M2, M3, M4, M5, TM1, POLY, NWELL = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (5, 0), (31, 0)
NBULAY = (32, 0)
PIN_TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")
variants = {}


def snap(value, grid=0.005):
    return round(value / grid) * grid


def um(value):
    return f"{value:g}u"


def variant(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
    return variants[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def dbox(x1, y1, x2, y2):
    return pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(dbox(x1, y1, x2, y2))


def region(x1, y1, x2, y2):
    return pya.Region(dbox(x1, y1, x2, y2).to_itype(layout.dbu))


def area(layer, shapes_region):
    top.shapes(layout.layer(*layer)).insert(shapes_region)


def label(net, layer, x, y):
    top.shapes(layout.layer(*PIN_TEXT[layer])).insert(pya.DText(net, snap(x), snap(y)))


def via(bottom, top_layer, x, y, columns=1, rows=1):
    place(variant("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows), x, y)


def drop(x, y):
    """Metal1 up to a Metal3 track, with the Metal2 landing widened to meet M2.d."""
    via("Metal1", "Metal3", x, y)
    box(M2, x - 0.3, y - 0.13, x + 0.3, y + 0.13)


def shapes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: b.left)


def unit(name):
    kind, width, length, fingers = UNITS[name]
    cell = variant(kind, w=um(width), l=um(length), ng=fingers)
    active = max(shapes(cell, (1, 0)), key=lambda b: b.area())
    stripes = [b for b in shapes(cell, M1) if b.height() >= active.height() - 1e-3]
    gates = [b for b in shapes(cell, POLY) if b.height() > active.height()]
    return cell, active, stripes, gates


def centroid(groups, count):
    half = []
    for k in range(count // 2):
        half += groups if k % 2 == 0 else groups[::-1]
    return half + half[::-1]


def edged(order, p_unit, n_unit):
    dummy = (None, None, p_unit, n_unit)
    return [dummy] + order + [dummy]


def gain_block(spec):
    """Pairs alternate ABBA between the halves, except the split ones: half a takes +1, +2 and -3."""
    right, left = [], []
    seen = {}
    for group in spec["order"]:
        k = seen.get(group, 0)
        seen[group] = k + 1
        if group == "gm" and k < spec["split"]:
            outer = 1 if k < spec["split"] - 1 else 0
            right.append(GAIN[group][1 - outer])
            left.append(GAIN[group][outer])
        else:
            k -= spec["split"] if group == "gm" else 0
            half = GAIN[group][(0, 1, 1, 0)[k % 4]]
            right.append(half)
            left.append(half)
    right = [(gate, drain, "gain_p", "gain_n") for gate, drain in right]
    left = [(gate, drain, "gain_p", "gain_n") for gate, drain in left]
    middle = [(None, None, "gain_p", "gain_n")] if spec["centre"] else []
    return edged(left[::-1] + middle + right, "gain_p", "gain_n")


def column_pitch(cols):
    return max(unit(name)[1].width() for col in cols for name in col[2:]) + GAP


stages = {
    "tia": edged(centroid(TIA, TIA_COUNT), "tia_p", "tia_n"),
    "rail_cap": [("vddt", "vss", "rail_cap", "rail_cap")] * RAIL_CAPS_PER_ROW,
}
stages.update({name: gain_block(spec) for name, spec in GAIN_BLOCKS.items()})
half_width = max(len(cols) * column_pitch(cols) for cols in stages.values()) / 2
xl, xr = -half_width, half_width


def feeders(position):
    return [p for p in (position - 2, position + 2)
            if 0 <= p < len(STACK) and STACK[p][0] == "row" and p + 2 * STACK[p][3] == position]


def fed(position):
    return [-STACK[p][3] for p in feeders(position)]


def twisted_entry(entry):
    return len(entry) > 2 and entry[2] == "twist"


def row_height(entry):
    cols = stages[entry[1]]
    index = 2 if entry[2] == "p" else 3
    return max(unit(col[index])[1].height() for col in cols)


# stack heights
spans = []
y = 0.0
for position, entry in enumerate(STACK):
    if entry[0] == "rail":
        height = len(fed(position)) * (PART + PART_GAP) + TAP if len(entry) > 3 else RAIL
    elif entry[0] == "ring":
        height = RING
    elif entry[0] == "gap":
        height = entry[1]
    elif entry[0] == "tracks" and entry[2:] == ("ring",):
        # the gate channel of an isolated row holds the ring and keeps the pmos well NBL.d beyond it
        height = NMOSI + RING + NBL_D + NW_C - 2 * STRAP
    elif entry[0] == "tracks":
        height = 2 * MARGIN + (0 if twisted_entry(entry) else max(len(entry[1]) - 1, 0) * PITCH)
    else:
        cols = stages[entry[1]]
        index = 2 if entry[2] == "p" else 3
        height = STRAP + max(unit(col[index])[1].height() for col in cols) + MARGIN
    spans.append((y, y + height))
    y += height
stack_top = y


def track_y(position, net, index=None):
    entry, (bottom, _) = STACK[position], spans[position]
    index = entry[1].index(net) if index is None else index
    if not twisted_entry(entry):
        return bottom + MARGIN + index * PITCH

    # drain tracks lie over their own row and its edge, 1.45 um apart
    row = next(p for p in (position - 1, position + 1) if STACK[p][0] == "row")
    side = STACK[row][3]
    if side > 0:
        edge = spans[row][0] + STRAP + row_height(STACK[row])
    else:
        edge = spans[row][1] - STRAP - row_height(STACK[row])
    return edge + side * (0.85 - index * 1.45)


def twisted(position):
    return twisted_entry(STACK[position])


def landing(position, net, x):
    """In a twisted channel the two halves swap tracks at x = 0, so each sees the rail and the row for half its length."""
    index = STACK[position][1].index(net)
    if twisted(position) and x > 0:
        index = len(STACK[position][1]) - 1 - index
    return track_y(position, net, index)


def rail_y(position):
    return sum(spans[position]) / 2


def part_y(position, direction):
    return (spans[position][1] if direction > 0 else spans[position][0]) - direction * PART / 2


def tap_y(position):
    directions = fed(position)
    if len(directions) > 1:
        return rail_y(position)
    return spans[position][0] + TAP / 2 if directions[0] > 0 else spans[position][1] - TAP / 2


def spine_side(net):
    left, right = SPINES.get(net, (None, None))
    return 1 if right and not left else -1


# each net's track levels, taken on the side where its spine is
tracks = {}
for position, entry in enumerate(STACK):
    if entry[0] == "tracks":
        for net in filter(None, entry[1]):
            tracks.setdefault(net, []).append(landing(position, net, spine_side(net)))


def spine_x(net, side):
    offset = SPINES.get(net, (None, None))[0 if side < 0 else 1]
    return None if offset is None else (xl - offset if side < 0 else xr + offset)


def stripe_to(x1, x2, edge, target, net, rail_net):
    if net == rail_net:
        box(M1, x1, edge, x2, target)
    else:
        box(M1, x1, edge, x2, target + 0.105 * (1 if target > edge else -1))
        if net in RAILS:
            via("Metal1", "Metal2", (x1 + x2) / 2, target)
        else:
            drop((x1 + x2) / 2, target)


def draw_row(position):
    _, stage, kind, side = STACK[position]
    cols = stages[stage]
    pitch = column_pitch(cols)
    index = 2 if kind == "p" else 3
    bottom, top_edge = spans[position]
    rail_entry = STACK[position + 2 * side]
    rail_net = rail_entry[1]
    gate_position = position - side
    drain_position = position + side
    far = part_y(position + 2 * side, -side) if len(rail_entry) > 3 else rail_y(position + 2 * side)
    extent = []
    for number, col in enumerate(cols):
        gate, drain = col[0], col[1]
        cell, active, stripes, gates = unit(col[index])
        center = (number + 0.5 - len(cols) / 2) * pitch
        dx = snap(center - active.center().x)
        center = dx + active.center().x
        if side > 0:
            dy = bottom + STRAP - active.bottom
        else:
            dy = top_edge - STRAP - active.top
        place(cell, dx, dy)
        a_bottom, a_top = active.bottom + dy, active.top + dy
        extent.append((active.left + dx, active.right + dx, a_bottom, a_top))
        edge, gate_edge = (a_top, a_bottom) if side > 0 else (a_bottom, a_top)

        # drains, sources
        for k, stripe in enumerate(stripes):
            x1, x2 = stripe.left + dx, stripe.right + dx
            net = rail_net if (k % 2 == 0 or gate is None) else drain
            target = far if net == rail_net else landing(drain_position, net, center)
            stripe_to(x1, x2, edge, target, net, rail_net)

        # gate strap and contact
        g1 = min(g.left for g in gates) + dx
        g2 = max(g.right for g in gates) + dx
        contact = gate_edge - side * 0.33
        box(POLY, min(g1, center - 0.15), gate_edge - side * 0.15, max(g2, center + 0.15), gate_edge - side * 0.5)
        via("GatPoly", "Metal1", center, contact)
        if gate is None:
            first = stripes[0] if number == 0 else stripes[-1]
            x1, x2 = first.left + dx, first.right + dx
            box(M1, x1, gate_edge, x2, contact - side * 0.08)
            box(M1, min(x1, center), contact - 0.08, max(x2, center), contact + 0.08)
        else:
            target = track_y(gate_position, gate)
            box(M1, center - 0.08, contact, center + 0.08, target - side * 0.105)
            if gate in RAILS:
                via("Metal1", "Metal2", center, target)
            else:
                drop(center, target)
    actives[position] = tuple(f(values) for f, values in zip((min, max, min, max), zip(*extent)))


# arrays
actives = {}
for position, entry in enumerate(STACK):
    if entry[0] == "row":
        draw_row(position)

# tracks
# Signal tracks run on Metal3 over the arrays, at minimum width, to keep them far from the Metal1 stripes
# and rails below. Beyond the array edge they drop to Metal2, because the spines there are Metal3.
BRIDGE = 0.55
EDGE = 0.25


def signal(net):
    return net not in RAILS


def run(net, y, x1, x2):
    x1, x2 = min(x1, x2), max(x1, x2)
    if not signal(net):
        box(M2, x1, y - 0.15, x2, y + 0.15)
        return
    inner1, inner2 = max(x1, xl - EDGE), min(x2, xr + EDGE)
    if inner1 < inner2:
        box(M3, inner1, y - 0.1, inner2, y + 0.1)
    for outer1, outer2, edge in ((x1, xl - EDGE, xl - EDGE), (xr + EDGE, x2, xr + EDGE)):
        if outer1 < outer2:
            box(M2, outer1, y - 0.15, outer2, y + 0.15)
            via("Metal2", "Metal3", edge, y)


for position, entry in enumerate(STACK):
    if entry[0] != "tracks":
        continue
    for index, net in enumerate(entry[1]):
        if not net:
            continue
        overhang = EDGE if signal(net) else 0.3
        left = spine_x(net, -1) - 0.3 if spine_x(net, -1) else xl - overhang
        right = spine_x(net, 1) + 0.3 if spine_x(net, 1) else xr + overhang
        y = track_y(position, net, index)
        if not twisted(position):
            run(net, y, left, right)
            continue

        # the first net steps across on Metal4 at the centre, the second bridges over it on Metal5
        other = track_y(position, net, 1 - index)
        if index == 0:
            run(net, y, left, 0.0)
            run(net, other, 0.0, right)
            box(M4, -0.15, min(y, other) - 0.15, 0.15, max(y, other) + 0.15)
            via("Metal3", "Metal4", 0.0, y)
            via("Metal3", "Metal4", 0.0, other)
        else:
            run(net, y, left, -BRIDGE)
            run(net, other, BRIDGE, right)
            box(M5, -BRIDGE - 0.15, y - 0.15, BRIDGE + 0.15, y + 0.15)
            box(M5, BRIDGE - 0.15, min(y, other) - 0.15, BRIDGE + 0.15, max(y, other) + 0.15)
            for x, level in ((-BRIDGE, y), (BRIDGE, other)):
                via("Metal3", "Metal5", x, level)
                box(M4, x - 0.13, level - 0.3, x + 0.13, level + 0.3)

# rails and taps
def taps(name, x1, x2, y, height=1.0):
    count = int((x2 - x1) // TAP_PITCH)
    for k in range(count):
        place(variant(name, w="1u", l=um(height)), x1 + (x2 - x1 - (count - 1) * TAP_PITCH) / 2 + k * TAP_PITCH - 0.5,
              y - height / 2)


rail_levels = {}
landings = {}
sides = {}
for position, entry in enumerate(STACK):
    if entry[0] != "rail":
        continue
    net, tap = entry[1], entry[2]
    reach = 1.35 if net == "vss" else 0.3
    if len(entry) == 3:
        levels = [(rail_y(position), RAIL)]
        if tap:
            taps(tap, xl, xr, rail_y(position))
    else:
        levels = [(part_y(position, side), PART) for side in fed(position)]

        # tap line over the rows fed, out past the array edges where its net joins down the sides
        under, y = entry[3], tap_y(position)
        rows = feeders(position)
        x1 = min(actives[p][0] for p in rows) - TAP_REACH
        x2 = max(actives[p][1] for p in rows) + TAP_REACH
        taps(tap, x1, x2, y, TAP)
        if under in SIDES:
            x1, x2 = min(x1, xl - JOIN - 0.2), max(x2, xr + JOIN + 0.2)
            sides.setdefault(under, []).append(y)
        box(M1, x1, y - TAP / 2 + 0.03, x2, y + TAP / 2 - 0.03)
        rail_levels.setdefault(under, []).append(y)
        landings.setdefault(under, []).append((y, "Metal1"))
    for y, height in levels:
        box(M1, xl - reach, y - height / 2, xr + reach, y + height / 2)
        rail_levels.setdefault(net, []).append(y)
        landings.setdefault(net, []).append((y, "Metal1"))
        if net == "vss":
            for side in (-1, 1):
                via("Metal1", "Metal3", spine_x("vss", side), y, 2, 2)
landings["vddt"] += [(y, "Metal2") for y in tracks["vddt"]]

# isolated p-wells
# Each island is nBuLay under an unbroken NWell ring. It starts at a ring rail or at a row whose
# gates face down, and ends at a row whose gates face up.
islands = []
for position, entry in enumerate(STACK):
    if entry[0] == "ring" or (entry[0] == "row" and entry[1] in ISOLATED and entry[2] == "n" and entry[3] > 0):
        first = position
    elif entry[0] == "row" and entry[1] in ISOLATED and entry[2] == "n":
        islands.append((first, position))

wells = []
for first, last in islands:
    rows = [p for p in range(first, last + 1) if STACK[p][0] == "row"]
    x1 = min(actives[p][0] for p in rows) - ISO_END - RING
    x2 = max(actives[p][1] for p in rows) + ISO_END + RING
    y1 = spans[first][0] if STACK[first][0] == "ring" else actives[first][2] - NMOSI - RING
    y2 = actives[last][3] + NMOSI + RING
    area(NWELL, region(x1, y1, x2, y2) - region(x1 + RING, y1 + RING, x2 - RING, y2 - RING))
    box(NBULAY, x1, y1, x2, y2)
    name = " and ".join(STACK[p][1] for p in rows)
    wells.append((f"{name} p-well", "vpw", RING_NET, dbox(x1 + RING, y1 + RING, x2 - RING, y2 - RING)))
    wells.append((f"{name} ring", RING_NET, "vss", dbox(x1, y1, x2, y2)))
    if STACK[first][0] == "ring":
        y = rail_y(first)
        box(M1, x1 + 0.25, y - 0.47, x2 - 0.25, y + 0.47)
        taps("ntap1", x1 + 0.25, x2 - 0.25, y)
        landings.setdefault(STACK[first][1], []).append((y, "Metal1"))
        continue

    # The ring crosses the gate channels bare, so each side holds tap strips, broken where a rail
    # crosses. Each strip is tied at an empty slot of the gate channel at its end, where a via stack
    # passes no track.
    crossings = [spans[p] for p in range(first, last) if STACK[p][0] == "rail"]
    ends = [y1 + 0.25] + [y for span in crossings for y in (span[0] - 0.05, span[1] + 0.05)] + [y2 - 0.25]
    for (bottom, ceiling), channel in zip(zip(ends[::2], ends[1::2]), (first - 1, last + 1)):
        centre = y1 + RING / 2 if channel < first else y2 - RING / 2
        slots = [track_y(channel, None, k) for k, net in enumerate(STACK[channel][1]) if net is None]
        level = min(slots, key=lambda y: abs(y - centre))
        strip = variant("ntap1", w="1u", l=um(round(ceiling - bottom, 2)))
        for side, x in ((-1, x1 + 0.25), (1, x2 - 1.25)):
            place(strip, x, bottom)
            join = xl - JOIN if side < 0 else xr + JOIN
            box(M1, x + 0.08, level, x + 0.92, (bottom + ceiling) / 2)
            box(M1, min(join - 0.2, x + 0.08), level - 0.15, max(join + 0.2, x + 0.92), level + 0.15)
        sides.setdefault(RING_NET, []).append(level)

# side joins
# Each runs over a vss spine, which shields it from the signal tracks stepping out beneath, and
# reaches its Metal1 landings beside the spine through short jogs.
vddt_y = rail_levels["vddt"][0]
sides[RING_NET].append(vddt_y)
for net, metal in SIDES.items():
    layer = {"Metal4": M4, "Metal5": M5}[metal]
    for side in (-1, 1):
        spine = spine_x("vss", side)
        x = (xl if side < 0 else xr) + side * JOIN
        box(layer, spine - 0.15, min(sides[net]) - 0.15, spine + 0.15, max(sides[net]) + 0.15)
        for y in sides[net]:
            via("Metal1", metal, x, y)
            box(layer, min(x, spine), y - 0.15, max(x, spine), y + 0.15)
            for level in (M2, M3, M4)[:2 if metal == "Metal4" else 3]:
                box(level, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

# pmos wells, each from its row's gate side to the taps in its source rail
for position, entry in enumerate(STACK):
    if entry[0] != "row" or entry[2] != "p":
        continue
    side = entry[3]
    x1, x2, y1, y2 = actives[position]
    gate_edge = y1 if side > 0 else y2
    well = (x1 - 0.6, gate_edge - side * NW_C, x2 + 0.6, tap_y(position + 2 * side) + side * (TAP / 2 + WELL_OVER))
    box(NWELL, *well)
    wells.append((f"{entry[1]} n-well", STACK[position + 2 * side][3], "vss", dbox(*well)))

# rail straps
for net, fractions in STRAPS.items():
    levels = [y for y, _ in landings[net]]
    for fraction in fractions:
        for side in (-1, 1):
            x = side * fraction * half_width
            box(M4, x - 0.3, min(levels) - 0.3, x + 0.3, max(levels) + 0.3)
            for y, bottom in landings[net]:
                via(bottom, "Metal4", x, y, 2, 2)

# shunt banks above the stack
cell, active, stripes, gates = unit("shunt")
shunt_pitch = active.width() + GAP
bank_width = SHUNT_COUNT * shunt_pitch
a_bottom = stack_top + 2.0
gate_y = a_bottom - 0.33
drain_y = a_bottom + active.height() + 0.5
source_y = drain_y + 0.8
vdd_top = rail_levels["vdd"][-1]
for side, drain, source in ((-1, "g1p", "lf1"), (1, "g1n", "lgn1")):
    outer = xl if side < 0 else xr
    inner = outer - side * bank_width
    for k in range(SHUNT_COUNT):
        center = outer - side * (k + 0.5) * shunt_pitch
        dx, dy = snap(center - active.center().x), a_bottom - active.bottom
        center = dx + active.center().x
        place(cell, dx, dy)
        box(POLY, gates[0].left + dx, a_bottom - 0.15, gates[-1].right + dx, a_bottom - 0.5)
        via("GatPoly", "Metal1", center, gate_y)
        for index, stripe in enumerate(stripes):
            x1, x2 = stripe.left + dx, stripe.right + dx
            if index % 2:
                box(M1, x1, a_bottom + active.height(), x2, drain_y + 0.105)
                via("Metal1", "Metal2", (x1 + x2) / 2, drain_y)
            else:
                box(M1, x1, a_bottom + active.height(), x2, source_y)
    first = outer - side * 0.5 * shunt_pitch
    last = outer - side * (SHUNT_COUNT - 0.5) * shunt_pitch
    box(M1, first, gate_y - 0.15, last, gate_y + 0.15)

    # vdd from the top vdd rail
    via("Metal1", "Metal2", first, gate_y)
    via("Metal1", "Metal2", first, vdd_top)
    box(M2, first - 0.15, vdd_top, first + 0.15, gate_y)

    # gate resistor at the inner end
    resistor_x = inner - side * 1.2
    width, length = RG
    resistor_cell = variant("rppd", w=um(width), l=um(length), b=0)
    pins = shapes(resistor_cell, M1)
    rdx, rdy = snap(resistor_x - width / 2), snap(source_y - pins[0].center().y)
    place(resistor_cell, rdx, rdy)
    pin_top = pins[-1].center().y + rdy
    via("Metal1", "Metal2", resistor_x, pin_top)
    box(M2, resistor_x - 0.15, drain_y, resistor_x + 0.15, pin_top)
    spine = spine_x(drain, side)
    box(M2, spine, drain_y - 0.15, resistor_x, drain_y + 0.15)
    box(M1, outer - side * 0.2, source_y - 0.15, resistor_x, source_y + 0.15)

    # the stack's ptaps are beyond the 20 um of LU.b from here, so the bank has its own
    tie_y = source_y + 1.2
    box(M1, outer + side * 1.35, tie_y - RAIL / 2, inner, tie_y + RAIL / 2)
    count = int(bank_width // TAP_PITCH)
    for k in range(count):
        place(variant("ptap1", w="1u", l="1u"), outer - side * (k + 0.5) * bank_width / count - 0.5, tie_y - 0.5)
    via("Metal1", "Metal3", spine_x("vss", side), tie_y, 2, 2)
rail_levels["vss"].append(tie_y)

# lgn1 out to its spine
box(M1, xr - 0.2, source_y - 0.15, spine_x("lgn1", 1) + 0.3, source_y + 0.15)
via("Metal1", "Metal3", spine_x("lgn1", 1), source_y, 2, 2)
label("lf1", M1, xl + 0.3, source_y)

# spines, with the resistor ends level on both sides
feedback_y = min(tracks["tp"] + tracks["tn"])
reach = {"tp": feedback_y, "tn": feedback_y, "g1p": drain_y, "g1n": drain_y, "lgn1": source_y}
for net in SPINES:
    for side in (-1, 1):
        x = spine_x(net, side)
        if x is None:
            continue
        levels = tracks.get(net, []) + (rail_levels["vss"] if net == "vss" else [reach.get(net, tracks[net][0])])
        box(M3, x - 0.15, min(levels) - 0.15, x + 0.15, max(levels) + 0.15)
        for y in tracks.get(net, []):
            if abs(y - reach.get(net, 1e9)) > 0.01:
                via("Metal2", "Metal3", x, y)
for net in ("g1p", "g1n"):
    x = spine_x(net, spine_side(net))
    via("Metal2", "Metal3", x, drain_y, 2, 2)


def resistor(size, x, pin_y, side):
    """A vertical rppd whose first pin sits at (x, pin_y) and whose body runs up (side 1) or down (-1)."""
    width, length = size
    cell = variant("rppd", w=um(width), l=um(length), b=0)
    pins = shapes(cell, M1)
    first = pins[0] if side > 0 else pins[-1]
    dx, dy = snap(x - width / 2), snap(pin_y - first.center().y)
    place(cell, dx, dy)
    other = pins[-1] if side > 0 else pins[0]
    return other.center().y + dy, (other.left + dx, other.bottom + dy, other.right + dx, other.top + dy)


# tia rail resistors beside the stack, from the vddt rail up to the vdd rail
vdd_y = rail_levels["vdd"][0]
for side in (-1, 1):
    start = (xl if side < 0 else xr) + side * 7.5
    for k in range(RAIL_RESISTORS_PER_SIDE):
        x = start + side * k * (RT[0] + 1.0)
        pin_y, pin = resistor(RT, x, vddt_y, 1)
        box(M1, pin[0], pin[1], pin[2], vdd_y)
    end = start + side * ((RAIL_RESISTORS_PER_SIDE - 1) * (RT[0] + 1.0) + RT[0] / 2)
    for y in (vddt_y, vdd_y):
        box(M1, (xl if side < 0 else xr) + side * 0.3, y - PART / 2, end, y + PART / 2)

# feedback resistors and the pdin, dmin pins
pdin_y, pdin_pin = resistor(RF, spine_x("tp", -1), feedback_y, -1)
via("Metal1", "Metal3", spine_x("tp", -1), feedback_y, 2, 2)
dmin_y, dmin_pin = resistor(RF, spine_x("tn", 1), feedback_y, -1)
via("Metal1", "Metal3", spine_x("tn", 1), feedback_y, 2, 2)
label("pdin", M1, spine_x("tp", -1), pdin_y)

# dummy branch
# rd keeps clear of rfn, because their pSD and EXTBlock need 0.31 um between them
rd_top = dmin_y - 1.3
box(M1, dmin_pin[0], dmin_pin[1], dmin_pin[2], rd_top)
dmx_y, dmx_pin = resistor(RD, spine_x("tn", 1), rd_top, -1)
label("dmin", M1, spine_x("tn", 1), (dmin_y + rd_top) / 2)

# two rows of capacitor units face the dmx rail, gates out to the vpd tracks
cell, active, stripes, gates = unit("cap_n")
per_row = CAP_COUNT // 2
cap_gap = 1.0
cap_left = snap(dmx_pin[2] + 1.0)
cap_right = cap_left + per_row * active.width() + (per_row - 1) * cap_gap
dmx_rail = dmx_y - 1.2
box(M1, dmx_pin[0], dmx_rail - RAIL / 2, cap_right, dmx_rail + RAIL / 2)
box(M1, dmx_pin[0], dmx_pin[1], dmx_pin[2], dmx_rail)

vpd_tracks = []
for side in (1, -1):
    for k in range(per_row):
        x0 = cap_left + k * (active.width() + cap_gap)
        y0 = dmx_rail - RAIL / 2 - 0.3 - active.height() if side > 0 else dmx_rail + RAIL / 2 + 0.3
        dx, dy = snap(x0 - active.left), snap(y0 - active.bottom)
        place(cell, dx, dy)
        inner, gate_edge = (active.top + dy, active.bottom + dy) if side > 0 else (active.bottom + dy, active.top + dy)
        for stripe in stripes:
            box(M1, stripe.left + dx, inner, stripe.right + dx, dmx_rail)
        center = dx + active.center().x
        contact, track = gate_edge - side * 0.33, gate_edge - side * 1.0
        box(POLY, gates[0].left + dx, gate_edge - side * 0.15, gates[-1].right + dx, gate_edge - side * 0.5)
        via("GatPoly", "Metal1", center, contact)
        box(M1, center - 0.08, contact, center + 0.08, track - side * 0.105)
        via("Metal1", "Metal2", center, track)
    vpd_tracks.append(track)

# substrate ties for the capacitor units, joined to the vss spine
ties = []
for side in (1, -1):
    tie_y = vpd_tracks[0 if side > 0 else 1] - side * 1.2
    ties.append(tie_y)
    box(M1, cap_left - 1.0, tie_y - 0.5, cap_right, tie_y + 0.5)
    for k in range(per_row):
        place(variant("ptap1", w="1u", l="1u"), cap_left + k * (active.width() + cap_gap) + active.width() / 2 - 0.5, tie_y - 0.5)
    via("Metal1", "Metal3", cap_left - 0.6, tie_y, 2, 2)
box(M3, cap_left - 0.9, ties[0], cap_left - 0.3, ties[1])
box(M1, spine_x("vss", 1), ties[0] - 0.5, cap_left - 1.0, ties[0] + 0.5)

# a vss rail that the tie row overlaps already joins it to the spine
if all(abs(ties[0] - y) > 1.0 for y in rail_levels["vss"]):
    via("Metal1", "Metal3", spine_x("vss", 1), ties[0], 2, 2)

# mim: top plate to dmx, bottom plate to both vpd tracks
mim = variant("cmim", w=um(MIM), l=um(MIM))
mim_left = snap(cap_right + 2.5)
place(mim, mim_left, dmx_rail - MIM / 2)
box(M1, cap_right, dmx_rail - RAIL / 2, mim_left - 0.8, dmx_rail + RAIL / 2)
via("Metal1", "TopMetal1", mim_left - 1.6, dmx_rail, 2, 2)
box(TM1, mim_left - 1.6, dmx_rail - 0.82, mim_left + 2.0, dmx_rail + 0.82)
for track in vpd_tracks:
    via("Metal2", "Metal5", mim_left - 0.35, track, 2, 2)
    box(M2, cap_left, track - 0.15, mim_left, track + 0.15)
label("vpd", M2, mim_left - 0.35, vpd_tracks[0])

# port labels
label("vss", M1, 0, rail_levels["vss"][0])
label("vdd", M1, 0, rail_levels["vdd"][-1])
label("vnw", M1, 0, rail_levels["vnw"][-1])
label("vnwt", M1, 0, rail_levels["vnwt"][0])
label("vddt", M1, 0, vddt_y)
label("vpw", M1, 0, rail_levels["vpw"][-1])
gate_channel = next(p for p, entry in enumerate(STACK) if entry[0] == "tracks" and "tiap" in entry[1])
label("tiap", M3, xl, track_y(gate_channel, "tiap"))
label("tian", M3, xr, track_y(gate_channel, "tian"))
for net, side in (("tp", -1), ("tn", 1), ("g1p", -1), ("g1n", 1), ("lg1", -1)):
    label(net, M3, spine_x(net, side), sum(tracks[net]) / len(tracks[net]))

os.makedirs("build/gds", exist_ok=True)
gds = os.environ.get("CORE_GDS", "build/gds/core.gds")
layout.write(gds)

# well junctions, which no extraction holds, for the estimated loads of the top level
with open(os.path.splitext(gds)[0] + "_wells.csv", "w") as table:
    table.write("well,net,against,area_um2,perimeter_um\n")
    for name, net, against, extent in wells:
        table.write(f"{name},{net},{against},{extent.area():.2f},{2 * (extent.width() + extent.height()):.2f}\n")
