import os

import klayout.db as db

# PARAMETERS (um unless a string for the PCells), sizes as cells/ota5t.spice
PAIR = {"w": "2.8u", "l": "2.8u", "ng": "1"}  # half of XM1 or XM2: ABBA needs two halves each
LOAD = {"w": "3u", "l": "2.25u", "ng": "1"}  # half of XL1 or XL2
FOLLOWER = {"w": "18u", "l": "0.6u", "ng": "4"}  # half of XFP or XFN
BIAS = {"w": "8u", "l": "1u", "ng": "4"}  # XCP, XCN: four 2/1 um units each
TAIL = {"w": "40u", "l": "2u", "ng": "5"}  # XT: five 8/2 um units in one device
PAIR_ROW = ["dummy", "A", "B", "B", "A", "dummy"]  # A = XM1 (gate LP, drain DP), B = XM2 (LN, OUT)
LOAD_ROW = ["dummy", "A", "B", "B", "A", "dummy"]  # A = XL1 (drain DP), B = XL2 (drain OUT)
FOLLOWER_ROW = ["A", "B", "B", "A"]  # A = XFP (gate INP, well LP), B = XFN (INN, LN)
DEVICE_GAP = 1.0  # Activ to Activ in a row: the via pads overhang each strip by 0.27
TAP_W = 1.0  # every tap strip; an ntap under 1 um fails NBL.a
TAP_GAP = 0.8  # tap Activ to a PMOS Activ: clears the PCell's pSD by 0.5
WELL_MARGIN = 0.5  # NWell beyond P+ Activ and taps (the PCell's own is 0.31)
WELL_SPACE = 1.9  # between wells on different nets (NW.b1 1.8)
ROW_GAP = 1.4  # Activ to Activ between rows in one well or on the substrate: two gate straps
WELL_GAP = 1.2  # Activ to the edge of its NWell where a gate strap runs under it
GATE_Y = 0.31  # contact bottom beyond Activ; the gate strap clears the S/D metal by 0.21
STRAP_H = 0.36  # M1 gate strap and its M2 track: a contact or a via with 0.085 to spare
PAD = (0.7, 0.3)  # M1 pad for two Via1 side by side on a 0.16 um S/D strip
STRAPS = ["DP", "OUT", "TAIL", "LP", "LN", "INP", "INN", "VBN", "VBP", "VDDA", "VSS"]  # M3, inside out
STRAP_W = 0.8  # two columns of Via2
STRAP_SPACE = 0.5  # clear of the 0.24 wide-line space
STRAP_GAP = 1.5  # from the widest row's NWell
RING_W = 1.0  # ptap ring
RING_GAP = 1.0  # ring to the straps and NWell (NW.f 0.24)
CUTS = {"Cont": (0.16, 0.18), "Via1": (0.19, 0.22), "Via2": (0.19, 0.22)}  # kit size and space
GRID = 0.005  # drawing grid
PORTS = ["INP", "INN", "OUT", "VBN", "VBP", "VDDA", "VSS"]
INNER = ["DP", "LP", "LN", "TAIL"]  # named on the TEXT layer for the centroid bench
OUTPUT = "build/layout/ota5t.gds"  # from the project root

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ota5t")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "TEXT": (63, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
text_layer = {"Metal1": layout.layer(8, 25), "Metal2": layout.layer(10, 25), "Metal3": layout.layer(30, 25)}
pin_layer = {"Metal1": layout.layer(8, 2), "Metal2": layout.layer(10, 2), "Metal3": layout.layer(30, 2)}


def snap(value):
    return round(value / GRID) * GRID


def box(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(name, x, y, columns, rows):
    x, y = snap(x), snap(y)
    size, space = CUTS[name]
    step = size + space
    x0 = x - (columns * step - space) / 2
    y0 = y - (rows * step - space) / 2
    for i in range(columns):
        for j in range(rows):
            box(name, x0 + i * step, y0 + j * step, x0 + i * step + size, y0 + j * step + size)


def via1(x, y):
    x, y = snap(x), snap(y)
    cuts("Via1", x, y, 2, 1)
    box("Metal1", x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)


def label(metal, name, x1, y1, x2, y2, pin=True):
    if pin:
        top.shapes(pin_layer[metal]).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(text_layer[metal]).insert(db.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


def inner_label(name, x, y):
    top.shapes(layer["TEXT"]).insert(db.DText(name, snap(x), snap(y)))


def tap(x1, y1, x2, y2, p_type):
    box("Activ", x1, y1, x2, y2)
    box("Metal1", x1, y1, x2, y2)
    if p_type:
        box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    along_x = x2 - x1 > y2 - y1
    length, width = (x2 - x1, y2 - y1) if along_x else (y2 - y1, x2 - x1)
    count, rows = int((length - 0.2) / 0.5), int((width - 0.14 + 0.18) / 0.34)
    for k in range(count):
        at = (x1 if along_x else y1) + length / 2 + (k - (count - 1) / 2) * 0.5
        x, y = (at, (y1 + y2) / 2) if along_x else ((x1 + x2) / 2, at)
        cuts("Cont", x, y, 1 if along_x else rows, rows if along_x else 1)


# DEVICE CELLS
cells = {}
for name, params in (("pair", PAIR), ("load", LOAD), ("follower", FOLLOWER), ("bias", BIAS), ("tail", TAIL)):
    kind = "nmos" if name in ("pair", "tail") else "pmos"
    cell = layout.create_cell(kind, "SG13_dev", params)
    activ = cell.dbbox_per_layer(layer["Activ"])
    strips = sorted(p.bbox().to_dtype(layout.dbu).center().x
                    for p in db.Region(cell.begin_shapes_rec(layer["Metal1"])).merged().each())
    gates = sorted((p.bbox().to_dtype(layout.dbu).left, p.bbox().to_dtype(layout.dbu).right)
                   for p in db.Region(cell.begin_shapes_rec(layer["GatPoly"])).merged().each())
    cells[name] = {"cell": cell, "w": activ.width(), "h": activ.height(), "strips": strips, "gates": gates}


def place(name, x, y):
    """Instance with its Activ's lower left at (x, y); the device's geometry there."""
    x, y = snap(x), snap(y)
    top.insert(db.DCellInstArray(cells[name]["cell"].cell_index(), db.DTrans(x, y)))
    info = cells[name]
    return {"x": x, "y": y, "h": info["h"], "w": info["w"],
            "strips": [x + s for s in info["strips"]], "gates": [(x + a, x + b) for a, b in info["gates"]]}


def gate_contacts(device, above):
    """Poly out to a row of contacts beyond Activ; the M1 strap's y range."""
    y_edge = device["y"] + device["h"] if above else device["y"]
    sign = 1 if above else -1
    contact_y = y_edge + sign * (GATE_Y + 0.08)
    reach = y_edge + sign * (GATE_Y + 0.16 + 0.07)
    for left, right in device["gates"]:
        box("GatPoly", left, y_edge, right, reach)
        count = max(1, int((right - left - 0.14 + 0.18) / 0.34))
        cuts("Cont", (left + right) / 2, contact_y, count, 1)
    return contact_y - STRAP_H / 2, contact_y + STRAP_H / 2


def gate_strap(devices, above, net):
    """M1 strap over the gate contacts of devices, Via1 at each device, and its M2 track."""
    y1, y2 = None, None
    for device in devices:
        y1, y2 = gate_contacts(device, above)
    left = min(d["gates"][0][0] for d in devices) - 0.05
    right = max(d["gates"][-1][1] for d in devices) + 0.05
    box("Metal1", left, y1, right, y2)
    for device in devices:
        cuts("Via1", device["x"] + device["w"] / 2, (y1 + y2) / 2, 2, 1)
    tracks.append((net, y1, y2))
    return left, y1, right, y2


def row_x(widths):
    """Left edges of a row of Activ widths, centred on x = 0."""
    total = sum(widths) + DEVICE_GAP * (len(widths) - 1)
    edges, x = [], -total / 2
    for w in widths:
        edges.append(x)
        x += w + DEVICE_GAP
    return edges


tracks = []  # (net, y1, y2): M2 across the block, Via2 to the net's straps
nwells = []  # (x1, y1, x2, y2)


def sd_tracks(y, nets, height):
    """Tracks of a row, evenly spread over its Activ height."""
    step = height / len(nets)
    found = {}
    for k, net in enumerate(nets):
        y1 = y + k * step + (step - PAD[1] - 0.1) / 2
        tracks.append((net, y1, y1 + PAD[1] + 0.1))
        found[net] = y1 + (PAD[1] + 0.1) / 2
    return found


def connect(device, nets, track_y):
    """Via1 from each S/D strip to its net's track; nets[k] for strip k (None: none)."""
    for x, net in zip(device["strips"], nets):
        if net is not None:
            via1(x, track_y[net])


# TAIL ROW
y = 0.0
tail = place("tail", -cells["tail"]["w"] / 2, y)
tail_tracks = sd_tracks(y, ["VSS", "TAIL"], tail["h"])
connect(tail, ["VSS" if k % 2 == 0 else "TAIL" for k in range(len(tail["strips"]))], tail_tracks)
gate_strap([tail], True, "VBN")
inner_label("TAIL", tail["strips"][1], tail_tracks["TAIL"])

# SUBSTRATE TIE BETWEEN THE NMOS ROWS
y += tail["h"] + ROW_GAP + 0.6
pair_w = cells["pair"]["w"]
pair_edges = row_x([pair_w] * len(PAIR_ROW))
tie_y = y
tap(pair_edges[0], y, pair_edges[-1] + pair_w, y + TAP_W, True)
for x in (pair_edges[0] + 0.5, pair_edges[-1] + pair_w - 0.5):
    via1(x, y + TAP_W / 2)
tracks.append(("VSS", y + TAP_W / 2 - 0.2, y + TAP_W / 2 + 0.2))

# PAIR ROW: source left, drain right in every device
y += TAP_W + ROW_GAP + 0.6
pair_devices = [place("pair", x, y) for x in pair_edges]
pair_tracks = sd_tracks(y, ["TAIL", "DP", "OUT"], cells["pair"]["h"])
for role, device in zip(PAIR_ROW, pair_devices):
    if role == "dummy":
        # gate, source and drain on VSS: LVS drops the device as a shorted dummy
        y1, y2 = gate_contacts(device, True)
        left, right = device["strips"][0] - 0.08, device["strips"][-1] + 0.08
        box("Metal1", left, y1, right, y2)
        for x in device["strips"]:
            box("Metal1", x - 0.08, tie_y, x + 0.08, y2)
        continue
    drain = "DP" if role == "A" else "OUT"
    connect(device, ["TAIL", drain], pair_tracks)
gate_strap([d for r, d in zip(PAIR_ROW, pair_devices) if r == "A"], True, "LP")
inner_label("LP", pair_devices[1]["x"] + pair_w / 2, tracks[-1][1] + STRAP_H / 2)
gate_strap([d for r, d in zip(PAIR_ROW, pair_devices) if r == "B"], False, "LN")
inner_label("LN", pair_devices[2]["x"] + pair_w / 2, tracks[-1][1] + STRAP_H / 2)

# VDDA WELL: LOAD ROW, NWELL TIE, BIAS ROW
y += cells["pair"]["h"] + ROW_GAP + 1.6
well_bottom = y - WELL_GAP
load_w = cells["load"]["w"]
load_edges = row_x([load_w] * len(LOAD_ROW))
load_devices = [place("load", x, y) for x in load_edges]
load_tracks = sd_tracks(y, ["VDDA", "DP", "OUT"], cells["load"]["h"])
ntap_y = y + cells["load"]["h"] + ROW_GAP
for role, device in zip(LOAD_ROW, load_devices):
    if role == "dummy":
        # gate, source and drain on VDDA, tied to the well tie above
        y1, y2 = gate_contacts(device, False)
        left, right = device["strips"][0] - 0.08, device["strips"][-1] + 0.08
        box("Metal1", left, y1, right, y2)
        for x in device["strips"]:
            box("Metal1", x - 0.08, y1, x + 0.08, ntap_y)
        continue
    drain = "DP" if role == "A" else "OUT"
    connect(device, ["VDDA", drain], load_tracks)
gate_strap([d for r, d in zip(LOAD_ROW, load_devices) if r != "dummy"], False, "DP")
inner_label("DP", load_devices[1]["x"] + load_w / 2, tracks[-1][1] + STRAP_H / 2)
tap(load_edges[0], ntap_y, load_edges[-1] + load_w, ntap_y + TAP_W, False)
for x in (load_edges[0] + 0.5, load_edges[-1] + load_w - 0.5):
    via1(x, ntap_y + TAP_W / 2)
tracks.append(("VDDA", ntap_y + TAP_W / 2 - 0.2, ntap_y + TAP_W / 2 + 0.2))

y = ntap_y + TAP_W + ROW_GAP
bias_w = cells["bias"]["w"]
bias_edges = row_x([bias_w] * 2)
bias_devices = [place("bias", x, y) for x in bias_edges]
bias_tracks = sd_tracks(y, ["VDDA", "LP", "LN"], cells["bias"]["h"])
for device, drain in zip(bias_devices, ["LP", "LN"]):
    connect(device, ["VDDA" if k % 2 == 0 else drain for k in range(len(device["strips"]))], bias_tracks)
gate_strap(bias_devices, True, "VBP")
well_top = y + cells["bias"]["h"] + WELL_GAP
nwells.append((load_edges[0] - WELL_MARGIN, well_bottom, load_edges[-1] + load_w + WELL_MARGIN, well_top))

# FOLLOWER ROW: one well per follower half, tied to the follower's source
y = well_top + WELL_SPACE + WELL_GAP
follower_w = cells["follower"]["w"]
inner_half = TAP_W / 2 + TAP_GAP  # the B well's tie sits between the two B halves
b_edges = [-inner_half - follower_w, inner_half]
a_left = -inner_half - follower_w - WELL_MARGIN - WELL_SPACE - WELL_MARGIN - follower_w
a_edges = [a_left, -a_left - follower_w]
edges = {0: a_edges[0], 1: b_edges[0], 2: b_edges[1], 3: a_edges[1]}
follower_devices = [place("follower", edges[k], y) for k in range(4)]
h = cells["follower"]["h"]
follower_tracks = sd_tracks(y, ["VSS", "LP", "LN"], h)
for role, device in zip(FOLLOWER_ROW, follower_devices):
    source = "LP" if role == "A" else "LN"
    connect(device, [source if k % 2 == 0 else "VSS" for k in range(len(device["strips"]))], follower_tracks)
gate_strap([d for r, d in zip(FOLLOWER_ROW, follower_devices) if r == "A"], True, "INP")
gate_strap([d for r, d in zip(FOLLOWER_ROW, follower_devices) if r == "B"], False, "INN")
a_taps = [a_edges[0] - TAP_GAP - TAP_W, a_edges[1] + follower_w + TAP_GAP]
for x in a_taps:
    tap(x, y, x + TAP_W, y + h, False)
    via1(x + TAP_W / 2, follower_tracks["LP"])
tap(-TAP_W / 2, y, TAP_W / 2, y + h, False)
via1(0.0, follower_tracks["LN"])
y1, y2 = y - WELL_GAP, y + h + WELL_GAP
nwells.append((a_taps[0] - WELL_MARGIN, y1, a_edges[0] + follower_w + WELL_MARGIN, y2))
nwells.append((b_edges[0] - WELL_MARGIN, y1, b_edges[1] + follower_w + WELL_MARGIN, y2))
nwells.append((a_edges[1] - WELL_MARGIN, y1, a_taps[1] + TAP_W + WELL_MARGIN, y2))
for x1, y1, x2, y2 in nwells:
    box("NWell", x1, y1, x2, y2)

# STRAPS
body = top.dbbox()
widest = snap(max(abs(body.left), abs(body.right)))
strap_x = {}
for k, net in enumerate(STRAPS):
    offset = widest + STRAP_GAP + k * (STRAP_W + STRAP_SPACE)
    strap_x[net] = [(-offset - STRAP_W, -offset), (offset, offset + STRAP_W)]
outer = widest + STRAP_GAP + len(STRAPS) * (STRAP_W + STRAP_SPACE)
ring_outer = db.DBox(snap(-outer - RING_GAP - RING_W), snap(body.bottom - RING_GAP - RING_W),
                     snap(outer + RING_GAP + RING_W), snap(body.top + RING_GAP + RING_W))
for net, y1, y2 in tracks:
    # VSS tracks reach on to the ring, the others end at their outermost strap
    reach = ring_outer.right if net == "VSS" else outer - STRAP_SPACE
    box("Metal2", -reach, y1, reach, y2)
    for x1, x2 in strap_x[net]:
        cuts("Via2", (x1 + x2) / 2, (y1 + y2) / 2, 2, 1)
    if net == "VSS":
        for x in (ring_outer.left + RING_W / 2, ring_outer.right - RING_W / 2):
            cuts("Via1", x, (y1 + y2) / 2, 2, 1)
for net, sides in strap_x.items():
    for x1, x2 in sides:
        box("Metal3", x1, body.bottom, x2, ring_outer.top - RING_W)

# PTAP RING
inner = ring_outer.enlarged(-RING_W, -RING_W)
ring = db.Region(ring_outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
for name in ("Activ", "Metal1"):
    top.shapes(layer[name]).insert(ring)
top.shapes(layer["pSD"]).insert(db.Region(ring_outer.enlarged(0.1, 0.1).to_itype(layout.dbu)) -
                                db.Region(inner.enlarged(-0.1, -0.1).to_itype(layout.dbu)))
for x1, y1, x2, y2, along_x in ((ring_outer.left, ring_outer.bottom, ring_outer.right, inner.bottom, True),
                                (ring_outer.left, inner.top, ring_outer.right, ring_outer.top, True),
                                (ring_outer.left, inner.bottom, inner.left, inner.top, False),
                                (inner.right, inner.bottom, ring_outer.right, inner.top, False)):
    length = (x2 - x1) if along_x else (y2 - y1)
    count = int((length - 0.4) / 0.5)
    for k in range(count):
        at = (x1 if along_x else y1) + length / 2 + (k - (count - 1) / 2) * 0.5
        x, y = (at, (y1 + y2) / 2) if along_x else ((x1 + x2) / 2, at)
        cuts("Cont", x, y, 1 if along_x else 2, 2 if along_x else 1)

# PINS
for net in PORTS:
    for x1, x2 in strap_x[net]:
        label("Metal3", net, x1, ring_outer.top - RING_W - 1.0, x2, ring_outer.top - RING_W)
label("Metal1", "VSS", ring_outer.left, ring_outer.bottom, ring_outer.right, ring_outer.bottom + RING_W)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
