import math
import os
import re
import sys
from collections import namedtuple

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# MATCHED GROUPS OF EACH DRAWN BLOCK
# A group is (device type, gate net, source or drain net); None matches any net. Ports are named
# by their pin labels, inner nets by a text on the TEXT layer (63/0) over their Metal1, which
# only this bench reads. A pair's two groups are printed under their own names.
Group = namedtuple("Group", "kind gate diffusion")
BLOCKS = {
    "mirror_core": {
        "pairs": {"ref_out": (("ref", Group("PMOS", None, "PG")), ("out", Group("PMOS", None, "OUT")))},
        "array": {"units": 49, "grid": 7, "dummy_net": "VDDA", "source_net": "VDDA"},
        "wiring": ("PG", "OUT"),
    },
    "ota5t": {
        "pairs": {
            "pair": (("pair_dp", Group("NMOS", None, "DP")), ("pair_out", Group("NMOS", None, "OUT"))),
            "followers": (("follower_inp", Group("PMOS", "INP", None)), ("follower_inn", Group("PMOS", "INN", None))),
            "load": (("load_dp", Group("PMOS", "DP", "DP")), ("load_out", Group("PMOS", "DP", "OUT"))),
        },
        "wiring": ("OUT", "INP", "INN"),
    },
    "comparator": {
        "pairs": {
            "input_pair": (("inp", Group("PMOS", "INP", "D1")), ("inn", Group("PMOS", "INN", "D2"))),
            "cross_pmos": (("pmos_on", Group("PMOS", "OP", "ON")), ("pmos_op", Group("PMOS", "ON", "OP"))),
            "cross_nmos": (("nmos_on", Group("NMOS", "OP", "ON")), ("nmos_op", Group("NMOS", "ON", "OP"))),
            "kick_back": (("kick_inp", Group("PMOS", "INP", "CKN")), ("kick_inn", Group("PMOS", "INN", "CKN"))),
        },
        "wiring": ("INP", "INN"),
    },
}

Unit = namedtuple("Unit", "x y width kind gate diffusions")  # diffusions: ((net, x, y), (net, x, y))
TEXT_LAYER = (63, 0)


class CentroidError(Exception):
    pass


# ARITHMETIC

def centroid(units):
    """Width-weighted centre of [(x, y, width)]."""
    if not units:
        raise CentroidError("empty group")
    total = sum(width for _, _, width in units)
    if total <= 0:
        raise CentroidError("group of zero width")
    return (sum(x * width for x, _, width in units) / total,
            sum(y * width for _, y, width in units) / total)


def offset(first, second):
    return math.hypot(first[0] - second[0], first[1] - second[1])


def member(unit, group):
    if unit.kind != group.kind:
        return False
    if group.gate is not None and unit.gate != group.gate:
        return False
    return group.diffusion is None or group.diffusion in [net for net, _, _ in unit.diffusions]


def pair_groups(units, first, second):
    """The units of two groups as [(x, y, width)] each; a unit in both, or an empty group, fails."""
    groups = ([], [])
    for unit in units:
        found = [member(unit, first), member(unit, second)]
        if all(found):
            raise CentroidError(f"unit at ({unit.x:.3f}, {unit.y:.3f}) is in both groups of a pair")
        for index in (0, 1):
            if found[index]:
                groups[index].append((unit.x, unit.y, unit.width))
    for group, units_found in zip((first, second), groups):
        if not units_found:
            raise CentroidError(f"no {group.kind} unit with gate {group.gate} on {group.diffusion}")
    return groups


def source_side(unit, net):
    """+1 or -1: the side of the gate on which the diffusion on net lies (along the wider spread)."""
    sides = [(x - unit.x, y - unit.y) for name, x, y in unit.diffusions if name == net]
    if len(sides) != 1:
        return 0
    dx, dy = sides[0]
    return (1 if dx > 0 else -1) if abs(dx) >= abs(dy) else (2 if dy > 0 else -2)


def check_array(units, spec, orientations):
    """Counts of a unit array: every site filled, the ring all dummies, one orientation."""
    count, grid, dummy_net = spec["units"], spec["grid"], spec["dummy_net"]
    if len(units) != count:
        raise CentroidError(f"{len(units)} units, {count} expected")
    columns = sorted({round(unit.x, 2) for unit in units})
    rows = sorted({round(unit.y, 2) for unit in units})
    if len(columns) != grid or len(rows) != grid:
        raise CentroidError(f"units on {len(columns)} columns and {len(rows)} rows, {grid} each expected")
    sites = {}
    for unit in units:
        site = (rows.index(round(unit.y, 2)), columns.index(round(unit.x, 2)))
        if site in sites:
            raise CentroidError(f"two units on site {site}")
        sites[site] = unit
    ring = {site for site in sites if 0 in site or grid - 1 in site}
    dummies = {site for site, unit in sites.items()
               if unit.gate == dummy_net and all(net == dummy_net for net, _, _ in unit.diffusions)}
    if dummies != ring:
        stray = sorted(dummies ^ ring)
        raise CentroidError(f"dummies and ring sites differ at {stray[:4]}")
    if len(orientations) != 1:
        raise CentroidError(f"units drawn in {len(orientations)} orientations")
    sides = {source_side(unit, spec["source_net"]) for site, unit in sites.items() if site not in ring}
    if len(sides) != 1 or 0 in sides:
        raise CentroidError("active units do not all have their source on the same side")
    return {"units": len(units), "dummies": len(dummies)}


def spice_value(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not match:
        raise CentroidError(f"{word!r} is no value")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def wiring_ff(text, net, cell="mirror_core"):
    """Sum of the capacitors on net inside subcircuit cell, in fF."""
    lines, inside, seen, total = [], False, False, 0.0
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise CentroidError(f"capacitor line {line!r} is short")
            if net in words[1:3]:
                total += spice_value(words[3])
                found = True
    if not seen:
        raise CentroidError(f"no subcircuit {cell}")
    if not found:
        raise CentroidError(f"no capacitor on {net}")
    return total / 1e-15


# EXTRACTION

def read_layout(path, top_name):
    import klayout.db as db

    if not os.path.isfile(path):
        raise CentroidError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CentroidError(f"{path}: {error}")
    top = layout.cell(top_name)
    if top is None:
        raise CentroidError(f"{path} has no cell {top_name}")
    return layout, top


def orientations(path, top_name):
    """Rotation and mirror of every transistor instance placed in the top cell."""
    layout, top = read_layout(path, top_name)
    found = set()
    for instance in top.each_inst():
        if instance.cell.basic_name().lower().startswith(("pmos", "nmos")):
            found.add((instance.trans.rot, instance.trans.is_mirror()))
    return found


def extract_units(path, top_name):
    """Every MOS device in the GDS as a Unit, in um, flat."""
    import klayout.db as db

    layout, top = read_layout(path, top_name)
    layout.flatten(top.cell_index(), -1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(number):
        return l2n.make_polygon_layer(layout.layer(number, 0))

    activ, poly, contact, psd, nwell = polygons(1), polygons(5), polygons(6), polygons(14), polygons(31)
    metals = [polygons(8), polygons(10), polygons(30)]
    vias = [polygons(19), polygons(29)]
    texts = [l2n.make_text_layer(layout.layer(number, 25)) for number in (8, 10, 30)]
    inner_text = l2n.make_text_layer(layout.layer(*TEXT_LAYER))
    pactiv, nactiv = activ & psd, activ - psd
    pgate, ngate = pactiv & poly, nactiv & poly
    pdiff, ndiff = pactiv - poly, nactiv - poly
    for region, name in ((pgate, "pgate"), (ngate, "ngate"), (pdiff, "pdiff"), (ndiff, "ndiff")):
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"), {"SD": pdiff, "G": pgate, "P": poly, "W": nwell})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": ndiff, "G": ngate, "P": poly})

    # connectivity
    for region in (pdiff, ndiff, poly, contact, nwell, *metals, *vias):
        l2n.connect(region)
    for region in (pdiff, ndiff, poly):
        l2n.connect(region, contact)
    l2n.connect(contact, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for metal, text in zip(metals, texts):
        l2n.connect(metal, text)
    l2n.connect(metals[0], inner_text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top_name)
    if circuit is None:
        raise CentroidError(f"no circuit {top_name} extracted")

    def centre(device, terminal):
        ref = device.terminal_ref(device.device_class().terminal_id(terminal))
        box = db.Box()
        for region in l2n.shapes_of_terminal(ref, db.ICplxTrans()).values():
            box += region.bbox()
        if box.empty():
            raise CentroidError(f"device {device.expanded_name()} has no {terminal} shape")
        point = box.center()
        return point.x * layout.dbu, point.y * layout.dbu

    units = []
    for device in circuit.each_device():
        names = [(device.net_for_terminal(name).name or "") if device.net_for_terminal(name) else ""
                 for name in ("G", "S", "D")]
        x, y = centre(device, "G")
        diffusions = tuple((net, *centre(device, name)) for net, name in zip(names[1:], ("S", "D")))
        units.append(Unit(x, y, device.parameter("W"), device.device_class().name, names[0], diffusions))
    if not units:
        raise CentroidError(f"no MOS device in {path}")
    return units


def measure(cell, path, netlist):
    """Figures of one drawn block, as [(name, value, format)]."""
    if cell not in BLOCKS:
        raise CentroidError(f"no matched groups listed for {cell}")
    spec = BLOCKS[cell]
    units = extract_units(path, cell)
    figures, worst = [], 0.0
    for pair, ((name_a, group_a), (name_b, group_b)) in spec["pairs"].items():
        first, second = pair_groups(units, group_a, group_b)
        centre_a, centre_b = centroid(first), centroid(second)
        distance = offset(centre_a, centre_b)
        worst = max(worst, distance)
        figures.append((f"{pair}_offset_um", distance, ".6f"))
        for name, units_found, centre_found in ((name_a, first, centre_a), (name_b, second, centre_b)):
            figures += [(f"{name}_x_um", centre_found[0], ".4f"), (f"{name}_y_um", centre_found[1], ".4f"),
                        (f"{name}_units", len(units_found), "d")]
    if spec.get("array"):
        kind = spec["pairs"][next(iter(spec["pairs"]))][0][1].kind
        counts = check_array([unit for unit in units if unit.kind == kind], spec["array"], orientations(path, cell))
        figures += [(name, value, "d") for name, value in counts.items()]
    if "wiring" in spec:
        if not netlist:
            raise CentroidError("SIGNOFF_NETLIST is not set")
        try:
            with open(netlist) as handle:
                text = handle.read()
        except OSError as error:
            raise CentroidError(f"cannot read {netlist}: {error}")
        figures += [(f"{net.lower()}_wiring_ff", wiring_ff(text, net, cell), ".3f") for net in spec["wiring"]]
    return [("centroid_offset_um", worst, ".6f")] + figures


def main(argv):
    cell = argv[1] if len(argv) > 1 else "mirror_core"
    path = argv[2] if len(argv) > 2 else f"build/layout/{cell}.gds"
    try:
        figures = measure(cell, path, os.environ.get("SIGNOFF_NETLIST"))
    except CentroidError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 1
    for name, value, style in figures:
        print(f"{name} = {value:{style}}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
