import os

import klayout.db as db

# PARAMETERS (um)
GAP = 0.6  # Activ to Activ in a row: neighbouring strips' via pads stay well apart
AXIS_GAP = 0.6  # between the two halves of the core
LOGIC_GAP = 1.0  # logic devices: room for two Metal3 columns between neighbours
PITCH = 0.41  # Metal2 levels, 0.20 wide and 0.21 apart
GROUP_GAP = 0.2  # strip pads above a band's gate pads stay 0.18 apart
FIRST = 0.35  # first strip level under a row's lowest Activ
LAST = 0.45  # last gate level over a row's Activ: contact on poly 0.14 from Activ
COLUMN_PITCH = 0.5  # Metal3 columns, 0.20 wide
TAP_W = 1.0  # ntap and ptap bars; an ntap under 1 um fails NBL.a
TAP_GAP = 1.0  # bar to the nearest level
NWELL_MARGIN = 0.5  # NWell around the PMOS rows and the ntap (NW.c 0.31, NW.e 0.24)
CONT, VIA = 0.16, 0.19  # Cont and Via1/Via2, the kit's only sizes
POLY_PAD = 0.30  # contact plus 0.07 of poly on every side
GATE_PAD = (0.29, 0.33)  # Metal1 under a gate's Via1: 0.05 around the cut, 0.096 um^2 (M1.d 0.09)
STUB_W = 0.21  # Metal1 strip extension: Via1 plus 0.01 on each side
LOGIC_OFFSET = 0.21  # two Metal3 columns in one logic gap sit this far either side of its centre
OUTPUT = "build/layout/comparator.gds"  # from the project root

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("comparator")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
text_layer = {"Metal1": layout.layer(8, 25), "Metal2": layout.layer(10, 25), "Metal3": layout.layer(30, 25)}
pin_layer = {"Metal1": layout.layer(8, 2), "Metal2": layout.layer(10, 2), "Metal3": layout.layer(30, 2)}
inner_text = layout.layer(63, 0)  # inner net names for the centroid bench only


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pin(metal, name, x1, y1, x2, y2):
    top.shapes(pin_layer[metal]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
    top.shapes(text_layer[metal]).insert(db.DText(name, snap((x1 + x2) / 2), snap((y1 + y2) / 2)))


# DEVICES
# (instance, kind, total width, length, fingers, strip nets left to right, gate net); the core
# rows list their left half, drawn again mirrored about x = 0 with the right half's nets.
PMOS, NMOS = "pmos", "nmos"
TAIL = ("XMT", PMOS, 16, 0.13, 8, ["VDDA", "T"] * 4 + ["VDDA"], "CKN")
PAIR_ROW = [  # from the axis outwards: P1 P2 K1 K2, so each pair reads B A A B across the row
    ("XMP1", PMOS, 2, 0.2, 1, ["D1", "T"], "INP"),
    ("XMP2", PMOS, 2, 0.2, 1, ["D2", "T"], "INN"),
    ("XMK1", PMOS, 0.79, 0.25, 1, ["CKN", "CKN"], "INP"),
    ("XMK2", PMOS, 0.79, 0.25, 1, ["CKN", "CKN"], "INN"),
]
CROSS_P_ROW = [
    ("XMP3", PMOS, 1, 0.13, 1, ["ON", "D1"], "OP"),
    ("XMP4", PMOS, 1, 0.13, 1, ["OP", "D2"], "ON"),
]
CROSS_N_ROW = [  # resets on the outside, one side's net mirrored to the other's
    ("XMN3", NMOS, 0.5, 0.13, 1, ["ON", "VSS"], "OP"),
    ("XMN4", NMOS, 0.5, 0.13, 1, ["OP", "VSS"], "ON"),
    ("XMR1", NMOS, 0.5, 0.13, 1, ["ON", "VSS"], "CKN"),
    ("XMR3", NMOS, 0.5, 0.13, 1, ["D1", "VSS"], "CKN"),
]
MIRRORED = {"XMR1": {"ON": "OP"}, "XMR3": {"D1": "D2"}}  # the right half's nets where they differ
# Logic to the right of the core: PMOS in the cross-coupled PMOS row, NMOS in the NMOS row, one
# column each. A net starting with ~ joins two neighbouring strips directly.
LOGIC = [
    (("XB1P", PMOS, 1, 0.13, 1, ["VDDA", "CK1"], "SA_CLK"), ("XB1N", NMOS, 0.5, 0.13, 1, ["VSS", "CK1"], "SA_CLK")),
    (("XB2P", PMOS, 2, 0.13, 1, ["VDDA", "CK2"], "CK1"), ("XB2N", NMOS, 1, 0.13, 1, ["VSS", "CK2"], "CK1")),
    (("XB3P", PMOS, 4, 0.13, 2, ["CKN", "VDDA", "CKN"], "CK2"),
     ("XB3N", NMOS, 2, 0.13, 2, ["CKN", "VSS", "CKN"], "CK2")),
    (("XE1P", PMOS, 1, 0.13, 1, ["VDDA", "ENB"], "EN"), ("XE1N", NMOS, 0.5, 0.13, 1, ["VSS", "ENB"], "EN")),
    (("XL1PA", PMOS, 1, 0.13, 1, ["VDDA", "~L1A"], "ON"), ("XL1NA", NMOS, 0.5, 0.13, 1, ["VSS", "Q"], "ON")),
    (("XL1PB", PMOS, 1, 0.13, 1, ["~L1A", "Q"], "QB"), ("XL1NB", NMOS, 0.5, 0.13, 1, ["Q", "VSS"], "QB")),
    (("XL2PA", PMOS, 1, 0.13, 1, ["VDDA", "~L2A"], "OP"), ("XL2NA", NMOS, 0.5, 0.13, 1, ["VSS", "QB"], "OP")),
    (("XL2PB", PMOS, 1, 0.13, 1, ["~L2A", "QB"], "Q"), ("XL2NB", NMOS, 0.5, 0.13, 1, ["QB", "VSS"], "Q")),
    (("XQP", PMOS, 2, 0.13, 1, ["VDDA", "QD"], "Q"), ("XQN", NMOS, 1, 0.13, 1, ["VSS", "QD"], "Q")),
    (("XOE", PMOS, 2, 0.13, 1, ["VDDA", "~OA"], "ENB"), ("XOF", NMOS, 1, 0.13, 1, ["VSS", "SA_Q"], "ENB")),
    (("XOP", PMOS, 2, 0.13, 1, ["~OA", "SA_Q"], "QB"), ("XON", NMOS, 1, 0.13, 1, ["VSS", "SA_Q"], "QB")),
    (None, ("XHQ", NMOS, 0.5, 0.13, 1, ["VSS", "SA_Q"], "HG")),
]

# BANDS
# Each band holds Metal2 levels, top to bottom. Strips come down from the row above, gates come
# up from the row below, and VSS strips run on down to the ptap bar. A level carries one net, or
# a core net and a logic net whose spans do not meet. "|" is a VDDA shield across the core: every
# track of INP, INN, D1, D2, ON and OP has one on each side, so each pair sees the same
# neighbours and none sees T or CKN, which jump at every strobe. Next to ON and OP the logic
# puts only nets that stay still while the latch decides (EN, HG, ENB).
BANDS = {
    "above_tail": {"strips": [], "gates": [["CKN"]]},
    "tail_pair": {"strips": [["T"], ["VDDA"]], "gates": [["|"], ["INP"], ["|"], ["INN"], ["|"]]},
    "pair_cross": {"strips": [["T", "SA_CLK"], ["|", "CK1"], ["D1", "CK2"], ["|", "EN"], ["D2", "QB"], ["|", "Q"],
                              ["CKN", "ENB"]],
                   "gates": [["|"], ["OP"], ["|"], ["ON"], ["|"]]},
    "cross_n": {"strips": [["|", "VDDA"], ["D1", "CK1"], ["|", "CK2"], ["D2", "CKN"], ["|", "ENB"], ["ON", "Q"],
                           ["|", "QB"], ["OP", "QD"], ["|", "SA_Q"]],
                "gates": [["|", "EN"], ["OP"], ["|", "HG"], ["ON"], ["|", "ENB"], ["CKN"], ["SA_CLK"], ["CK1"],
                          ["CK2"], ["QB"], ["Q"]]},
    "below_n": {"strips": [["|", "CK1"], ["ON", "CK2"], ["|", "CKN"], ["OP", "ENB"], ["|", "Q"], ["D1", "QB"],
                           ["|", "QD"], ["D2", "SA_Q"], ["|"]], "gates": []},
}
# Between the pair row and the cross-coupled PMOS row only the core has strips, so the logic's
# gates there take the strip levels.
SHARED_GATE_LEVELS = {"pair_cross": ["SA_CLK", "CK1", "CK2", "EN", "QB", "Q", "ENB"]}
ROWS = ["tail", "pair", "cross_p", "cross_n"]  # top to bottom, each between two bands
BAND_ABOVE = {"tail": "above_tail", "pair": "tail_pair", "cross_p": "pair_cross", "cross_n": "cross_n"}
BAND_BELOW = {"tail": "tail_pair", "pair": "pair_cross", "cross_p": "cross_n", "cross_n": "below_n"}

# PCELLS
pcells = {}


def pcell(kind, width, length, fingers):
    key = (kind, width, length, fingers)
    if key not in pcells:
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)})
        activ = cell.dbbox_per_layer(layer["Activ"])
        strips = sorted(p.bbox().to_dtype(layout.dbu).center().x
                        for p in db.Region(cell.begin_shapes_rec(layer["Metal1"])).merged().each())
        gates = sorted(p.bbox().to_dtype(layout.dbu).center().x
                       for p in db.Region(cell.begin_shapes_rec(layer["GatPoly"])).merged().each())
        pcells[key] = (cell, activ, strips, gates)
    return pcells[key]


# PLACEMENT
placed = []  # (row, instance, kind, length, strip x and nets, gate x, gate net, Activ box)


def place(row, device, left, top_y, mirror=False, nets=None):
    name, kind, width, length, fingers, strip_nets, gate = device
    cell, activ, strips, gates = pcell(kind, width, length, fingers)
    if mirror:
        x0 = left + activ.right
        trans = db.DTrans(db.DTrans.M90, db.DVector(x0, top_y - activ.top))
        strip_x = [x0 - x for x in strips]
        gate_x = [x0 - x for x in gates]
        strip_nets = [(nets or {}).get(net, net) for net in strip_nets]
    else:
        x0 = left - activ.left
        trans = db.DTrans(db.DVector(x0, top_y - activ.top))
        strip_x = [x0 + x for x in strips]
        gate_x = [x0 + x for x in gates]
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    bottom = top_y - activ.height()
    placed.append((row, name, kind, length, list(zip(strip_x, strip_nets)), gate_x, gate,
                   db.DBox(left, bottom, left + activ.width(), top_y)))
    return left + activ.width()


def activ_width(device):
    return pcell(device[1], device[2], device[3], device[4])[1].width()


def place_core(row, devices, top_y):
    edge = AXIS_GAP / 2
    for device in devices:
        width = activ_width(device)
        place(row, device, -edge - width, top_y)
        place(row, device, edge, top_y, mirror=True, nets=MIRRORED.get(device[0]))
        edge += width + GAP
    return edge - GAP


# rows from the top; heights set the band positions
ROW_HEIGHT = {
    "tail": TAIL[2] / TAIL[4],
    "pair": max(d[2] / d[4] for d in PAIR_ROW),
    "cross_p": max(p[2] / p[4] for p, _ in LOGIC if p),
    "cross_n": max(n[2] / n[4] for _, n in LOGIC),
}
level_y = {}  # (band, side, net) -> y, side "strip", "gate" or "shield" (net then a count)


def lay_band(band, y_first):
    spec, shared = BANDS[band], SHARED_GATE_LEVELS.get(band, [])
    y_level = y_first
    for side in ("strip", "gate"):
        if side == "gate" and spec["gates"] and spec["strips"]:
            y_level -= GROUP_GAP
        for nets in spec[side + "s"]:
            for net in nets:
                if net == "|":
                    level_y[band, "shield", len(level_y)] = y_level
                else:
                    level_y[band, "gate" if net in shared else side, net] = y_level
            y_level -= PITCH
    return y_level + PITCH


ntap_top = 0.0
row_top = {}
last = lay_band("above_tail", ntap_top - TAP_W - TAP_GAP)
for row in ROWS:
    row_top[row] = last - LAST
    last = lay_band(BAND_BELOW[row], row_top[row] - ROW_HEIGHT[row] - FIRST)
ptap_top = last - TAP_GAP
ptap_bottom = ptap_top - TAP_W

# CORE
core_edge = {"tail": place("tail", TAIL, -activ_width(TAIL) / 2, row_top["tail"])}
core_edge["pair"] = place_core("pair", PAIR_ROW, row_top["pair"])
core_edge["cross_p"] = place_core("cross_p", CROSS_P_ROW, row_top["cross_p"])
core_edge["cross_n"] = place_core("cross_n", CROSS_N_ROW, row_top["cross_n"])
core_half = max(core_edge.values())

# METAL3 COLUMNS
# Core columns mirror each other: D1 and ON on the left, D2 and OP on the right, CKN and VDDA on
# both, T on the axis.
columns = {"T": [0.0]}
for k, (left_net, right_net) in enumerate([("D1", "D2"), ("ON", "OP"), ("CKN", "CKN"), ("VDDA", "VDDA")]):
    x = core_half + 0.6 + k * COLUMN_PITCH
    columns.setdefault(left_net, []).append(-x)
    columns.setdefault(right_net, []).append(x)
core_span = core_half + 0.6 + 3 * COLUMN_PITCH + 0.15

# LOGIC
LOGIC_COLUMNS = [["SA_CLK", "CK1"], ["CK2"], ["CKN", "EN"], ["ENB"], ["Q"], ["QB"], [], ["QD"], [], ["SA_Q"], ["HG"]]
x = core_span + 1.2
for k, (p_device, n_device) in enumerate(LOGIC):
    width = max(activ_width(d) for d in (p_device, n_device) if d)
    if p_device:
        place("cross_p", p_device, x, row_top["cross_p"])
    place("cross_n", n_device, x, row_top["cross_n"])
    x += width
    if k < len(LOGIC_COLUMNS):
        nets = LOGIC_COLUMNS[k]
        for j, net in enumerate(nets):
            columns.setdefault(net, []).append(x + LOGIC_GAP / 2 + (2 * j - len(nets) + 1) * LOGIC_OFFSET)
    x += LOGIC_GAP
logic_right = x - LOGIC_GAP
columns["VDDA"].append(logic_right + 0.8)  # the logic's VDDA, beyond its last device
block_left, block_right = -core_span - 0.5, logic_right + 1.3

# ROUTING
points = {}  # (band, side, net) -> x of every connection

for row, name, kind, length, strips, gate_x, gate_net, activ in placed:
    # gates up to their level: poly, contact, Metal1 pad and Via1
    band = BAND_ABOVE[row]
    gy = level_y[band, "gate", gate_net]
    for gx in gate_x:
        box("GatPoly", gx - length / 2, activ.top, gx + length / 2, gy)
        square("GatPoly", gx, gy, POLY_PAD)
        square("Cont", gx, gy, CONT)
        box("Metal1", gx - GATE_PAD[0] / 2, gy - GATE_PAD[1] / 2, gx + GATE_PAD[0] / 2, gy + GATE_PAD[1] / 2)
        square("Via1", gx, gy, VIA)
        points.setdefault((band, "gate", gate_net), []).append(gx)

    # strips down to their level, or on to the ptap bar (VSS)
    band = BAND_BELOW[row]
    for sx, net in strips:
        if net.startswith("~"):
            continue
        if net == "VSS":
            box("Metal1", sx - STUB_W / 2, ptap_top - 0.1, sx + STUB_W / 2, activ.bottom + 0.05)
            continue
        sy = level_y[band, "strip", net]
        box("Metal1", sx - STUB_W / 2, sy - VIA / 2 - 0.05, sx + STUB_W / 2, activ.bottom + 0.05)
        square("Via1", sx, sy, VIA)
        points.setdefault((band, "strip", net), []).append(sx)

# neighbouring strips of one net joined in Metal1 across the gap between their Activ
for row in ROWS:
    devices = sorted((d for d in placed if d[0] == row), key=lambda d: d[7].left)
    for first, second in zip(devices, devices[1:]):
        (x1, net1), (x2, net2) = first[4][-1], second[4][0]
        if net1.startswith("~") and net1 == net2:
            y_join = max(first[7].bottom, second[7].bottom) + 0.1
            box("Metal1", x1 - 0.08, y_join, x2 + 0.08, y_join + 0.2)

# Metal2 levels. A level in the core spans the core symmetrically and takes the core's columns
# of its net; one that reaches the logic takes the logic's columns too. ON and OP end together.
JOINS = [("cross_n", "gate", "CKN")]  # core levels that also take the logic's column: the strobe buffer's CKN
spans, taps = {}, {}
for key, xs in points.items():
    band, side, net = key
    in_core = min(xs) < core_span
    in_logic = max(xs) > core_span or key in JOINS
    taps[key] = [c for c in columns.get(net, []) if (in_core and abs(c) < core_span) or (in_logic and c > core_span)]
    ends = xs + taps[key]
    left, right = min(ends) - 0.15, max(ends) + 0.15
    if in_core:
        left, right = min(left, -core_span), max(right, core_span)
    spans[key] = [left, right]
for key in level_y:
    if key[1] == "shield":
        taps[key] = [c for c in columns["VDDA"] if abs(c) < core_span]
        spans[key] = [-core_span, core_span]
    assert key in spans, f"level without a connection: {key}"
for band in BANDS:
    for side in ("strip", "gate"):
        pair = [spans.get((band, side, net)) for net in ("ON", "OP")]
        if all(pair):
            pair[0][1] = pair[1][1] = max(pair[0][1], pair[1][1])
for key, (x1, x2) in spans.items():
    level = level_y[key]
    box("Metal2", x1, level - 0.1, x2, level + 0.1)

# Metal3 columns with Via2 on every level that they tap
bottom_edge = ptap_bottom - 0.5
PINS_BELOW = {"SA_CLK", "EN", "HG", "SA_Q"}
ntap_via = ntap_top - TAP_W / 2
for net, xs in columns.items():
    for x_column in xs:
        ys = [level_y[key] for key, tapped in taps.items() if x_column in tapped]
        for level in ys:
            square("Via2", x_column, level, VIA)
        if net == "VDDA":
            # Via1 and Via2 side by side on a Metal2 stub over the ntap bar
            box("Metal2", x_column - 0.15, ntap_via - 0.3, x_column + 0.15, ntap_via + 0.3)
            square("Via1", x_column, ntap_via - 0.15, VIA)
            square("Via2", x_column, ntap_via + 0.15, VIA)
            ys.append(ntap_via + 0.15)
        y_low = bottom_edge if net in PINS_BELOW else min(ys) - 0.15
        box("Metal3", x_column - 0.1, y_low, x_column + 0.1, max(ys) + 0.15)
        if net in PINS_BELOW:
            pin("Metal3", net, x_column - 0.1, bottom_edge, x_column + 0.1, bottom_edge + 0.5)

# TAPS
# ntap bar on VDDA at the top inside the NWell, ptap bar on VSS at the bottom
for y_top, implant in ((ntap_top, None), (ptap_top, "pSD")):
    box("Activ", block_left + 0.3, y_top - TAP_W, block_right - 0.3, y_top)
    box("Metal1", block_left + 0.3, y_top - TAP_W, block_right - 0.3, y_top)
    if implant:
        box(implant, block_left + 0.2, y_top - TAP_W - 0.1, block_right - 0.2, y_top + 0.1)
    count = int((block_right - block_left - 1.0) / 0.5)
    for k in range(count):
        for m in (0.25, 0.75):
            square("Cont", block_left + 0.5 + 0.08 + k * 0.5, y_top - m * TAP_W, CONT)

# IMPLANT AND WELL
# one pSD over each PMOS row, so the PCells' own pSD boxes merge (pSD.b 0.31)
for row in ("tail", "pair", "cross_p"):
    for region in ("core", "logic"):
        boxes = [d[7] for d in placed if d[0] == row and (d[7].left < core_span) == (region == "core")]
        if boxes:
            box("pSD", min(b.left for b in boxes) - 0.18, min(b.bottom for b in boxes) - 0.3,
                max(b.right for b in boxes) + 0.18, max(b.top for b in boxes) + 0.3)
nwell_bottom = min(activ.bottom for row, *_, activ in placed if row == "cross_p") - NWELL_MARGIN
box("NWell", block_left, nwell_bottom, block_right, ntap_top + NWELL_MARGIN)

# PINS
pin("Metal1", "VDDA", block_left + 0.3, ntap_top - TAP_W, block_left + 1.3, ntap_top)
pin("Metal1", "VSS", block_left + 0.3, ptap_top - TAP_W, block_left + 1.3, ptap_top)
for net, end in (("INP", 0), ("INN", 1)):
    x1, x2 = spans["tail_pair", "gate", net]
    level = level_y["tail_pair", "gate", net]
    x_end = (x1, x2)[end]
    pin("Metal2", net, x_end - 0.5 if end else x_end, level - 0.1, x_end if end else x_end + 0.5, level + 0.1)

# inner net names over Metal1, read by the centroid bench
for net in ("D1", "D2", "CKN", "ON", "OP"):
    for row, name, kind, length, strips, gate_x, gate_net, activ in placed:
        found = [sx for sx, n in strips if n == net]
        if found:
            top.shapes(inner_text).insert(db.DText(net, snap(found[0]), snap(activ.bottom - 0.1)))
            break

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
