import math
import os
import re
import sys

GDS = "build/layout/mirror_core.gds"
TOP = "mirror_core"
GROUPS = ("PG", "OUT")  # drain nets of REF and OUT, by their labels
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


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


def group_by_drain(devices, nets=GROUPS):
    """Units [(x, y, width, net_a, net_b)] by the group net on either diffusion."""
    groups = {net: [] for net in nets}
    for x, y, width, net_a, net_b in devices:
        found = {net_a, net_b} & set(nets)
        if len(found) > 1:
            raise CentroidError(f"unit at ({x:.3f}, {y:.3f}) joins {' and '.join(sorted(found))}")
        if found:
            groups[found.pop()].append((x, y, width))
    for net, units in groups.items():
        if not units:
            raise CentroidError(f"no unit drains into {net}")
    return groups


def offset(first, second):
    return math.hypot(first[0] - second[0], first[1] - second[1])


def spice_value(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not match:
        raise CentroidError(f"{word!r} is no value")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def wiring_ff(text, net, cell=TOP):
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

def extract_units(path, top_name=TOP):
    """(x, y, width, net_a, net_b) of every PMOS in the GDS, in um, flat."""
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
    layout.flatten(top.cell_index(), -1, True)  # every device in the top circuit
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(number):
        return l2n.make_polygon_layer(layout.layer(number, 0))

    activ, poly, contact, psd, nwell = polygons(1), polygons(5), polygons(6), polygons(14), polygons(31)
    metals = [polygons(8), polygons(10), polygons(30)]
    vias = [polygons(19), polygons(29)]
    texts = [l2n.make_text_layer(layout.layer(number, 25)) for number in (8, 10, 30)]
    pactiv = activ & psd
    gate = pactiv & poly
    diffusion = pactiv - poly
    l2n.register(gate, "gate")
    l2n.register(diffusion, "diffusion")
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": diffusion, "G": gate, "P": poly, "W": nwell})

    # connectivity
    for layer in (diffusion, poly, contact, nwell, *metals, *vias):
        l2n.connect(layer)
    l2n.connect(diffusion, contact)
    l2n.connect(poly, contact)
    l2n.connect(contact, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for metal, text in zip(metals, texts):
        l2n.connect(metal, text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top_name)
    if circuit is None:
        raise CentroidError(f"no circuit {top_name} extracted")
    units = []
    for device in circuit.each_device():
        nets = [device.net_for_terminal(name) for name in ("S", "D")]
        gate_class = device.device_class()
        shapes = l2n.shapes_of_terminal(device.terminal_ref(gate_class.terminal_id("G")), db.ICplxTrans())
        box = db.Box()
        for region in shapes.values():
            box += region.bbox()
        if box.empty():
            raise CentroidError(f"device {device.expanded_name()} has no gate shape")
        centre = box.center()
        units.append((centre.x * layout.dbu, centre.y * layout.dbu, device.parameter("W"),
                      *[net.name if net else "" for net in nets]))
    if not units:
        raise CentroidError(f"no MOS device in {path}")
    return units


def main(argv):
    path = argv[1] if len(argv) > 1 else GDS
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        groups = group_by_drain(extract_units(path))
        ref, out = centroid(groups["PG"]), centroid(groups["OUT"])
        if not netlist:
            raise CentroidError("SIGNOFF_NETLIST is not set")
        try:
            with open(netlist) as handle:
                text = handle.read()
        except OSError as error:
            raise CentroidError(f"cannot read {netlist}: {error}")
        wiring = {net: wiring_ff(text, net) for net in GROUPS}
    except CentroidError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 1
    print(f"centroid_offset_um = {offset(ref, out):.6f}")
    print(f"ref_x_um = {ref[0]:.4f}")
    print(f"ref_y_um = {ref[1]:.4f}")
    print(f"out_x_um = {out[0]:.4f}")
    print(f"out_y_um = {out[1]:.4f}")
    print(f"ref_units = {len(groups['PG'])}")
    print(f"out_units = {len(groups['OUT'])}")
    print(f"pg_wiring_ff = {wiring['PG']:.3f}")
    print(f"out_wiring_ff = {wiring['OUT']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
