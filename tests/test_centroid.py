import os

import pytest

import centroid as c

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "centroid")


def test_centroid_known_answer_and_width_weighting():
    assert c.centroid([(1.0, 2.0, 6.0), (3.0, 2.0, 6.0)]) == pytest.approx((2.0, 2.0))
    # a unit three times as wide pulls the centre three times as hard
    assert c.centroid([(0.0, -4.0, 3.0), (4.0, 0.0, 1.0)]) == pytest.approx((1.0, -3.0))


def test_offset_known_answer_either_order():
    ref, out = (6.0, 3.0), (21.0, 8.0)
    assert c.offset(ref, out) == pytest.approx(15.8113883)
    assert c.offset(out, ref) == pytest.approx(15.8113883)


def test_groups_of_five_and_twenty_on_a_common_centre():
    pitch_x, pitch_y = 3.5, 7.5
    ref_sites = {(1, 1), (1, 5), (3, 3), (5, 1), (5, 5)}
    devices = []
    for row in range(1, 6):
        for column in range(1, 6):
            net = "PG" if (row, column) in ref_sites else "OUT"
            devices.append((column * pitch_x, -row * pitch_y, 6.0, "VDDA", net))
    devices.append((0.0, 0.0, 6.0, "VDDA", "VDDA"))  # dummy
    groups = c.group_by_drain(devices)
    assert (len(groups["PG"]), len(groups["OUT"])) == (5, 20)
    assert c.centroid(groups["PG"]) == pytest.approx((3 * pitch_x, -3 * pitch_y))
    assert c.offset(c.centroid(groups["PG"]), c.centroid(groups["OUT"])) == pytest.approx(0.0, abs=1e-12)

    # drain vias of (1,1) and (1,2) exchanged: in that row the reference moves a fifth of a
    # pitch right and the output a twentieth left
    swapped = [(x, y, w, a, {"PG": "OUT", "OUT": "PG"}.get(b, b)) if (x, y) in ((pitch_x, -pitch_y), (2 * pitch_x, -pitch_y))
               else (x, y, w, a, b) for x, y, w, a, b in devices]
    groups = c.group_by_drain(swapped)
    expected = (0.2 + 0.05) * pitch_x
    assert c.offset(c.centroid(groups["PG"]), c.centroid(groups["OUT"])) == pytest.approx(expected)


@pytest.mark.parametrize("flip", [False, True])
def test_unequal_groups_in_both_orders_and_either_diffusion(flip):
    devices = [(0.0, 0.0, 6.0, "VDDA", "PG"), (10.0, 0.0, 6.0, "PG", "VDDA"),
               (4.0, 0.0, 6.0, "OUT", "VDDA"), (4.0, 2.0, 6.0, "VDDA", "OUT"), (4.0, 4.0, 6.0, "VDDA", "OUT")]
    if flip:
        devices.reverse()
    groups = c.group_by_drain(devices)
    assert c.centroid(groups["PG"]) == pytest.approx((5.0, 0.0))
    assert c.centroid(groups["OUT"]) == pytest.approx((4.0, 2.0))


def test_empty_group_and_shorted_unit_fail():
    with pytest.raises(c.CentroidError):
        c.group_by_drain([(0.0, 0.0, 6.0, "VDDA", "PG"), (1.0, 0.0, 6.0, "VDDA", "VDDA")])
    with pytest.raises(c.CentroidError):
        c.group_by_drain([(0.0, 0.0, 6.0, "OUT", "PG"), (1.0, 0.0, 6.0, "VDDA", "OUT"), (2.0, 0.0, 6.0, "VDDA", "PG")])
    with pytest.raises(c.CentroidError):
        c.centroid([])


def test_wiring_known_answer():
    with open(os.path.join(CASES, "extracted.spice")) as handle:
        text = handle.read()
    # PG: 30 fF to OUT, 70 fF to VDDA, 2 fF to VSS; OUT: 30 fF and 45 fF on a continued line
    assert c.wiring_ff(text, "PG") == pytest.approx(102.0)
    assert c.wiring_ff(text, "OUT") == pytest.approx(75.0)


def test_garbled_or_missing_netlist_fails():
    with open(os.path.join(CASES, "garbled.spice")) as handle:
        with pytest.raises(c.CentroidError):
            c.wiring_ff(handle.read(), "OUT")
    with pytest.raises(c.CentroidError):
        c.wiring_ff("* nothing here\n", "PG")
    with pytest.raises(c.CentroidError):
        c.wiring_ff(".subckt mirror_core PG OUT\n.ends\n", "PG")


def draw_units(path, units):
    """PMOS units [(x, y, left label, right label)]: 2 x 6 um Activ, 1 um gate in the middle."""
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mirror_core")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    for x, y, left, right in units:
        box((1, 0), x, y, x + 2.0, y + 6.0)
        box((14, 0), x - 0.2, y - 0.3, x + 2.2, y + 6.3)
        box((31, 0), x - 0.5, y - 0.5, x + 2.5, y + 6.5)
        box((5, 0), x + 0.5, y - 0.2, x + 1.5, y + 6.2)
        for x1, label in ((x + 0.1, left), (x + 1.6, right)):
            box((6, 0), x1 + 0.07, y + 1.0, x1 + 0.23, y + 1.16)
            box((8, 0), x1, y + 0.5, x1 + 0.3, y + 5.5)
            top.shapes(layout.layer(8, 25)).insert(db.DText(label, x1 + 0.15, y + 3.0))
    layout.write(str(path))


def test_extraction_known_layout(tmp_path):
    gds = tmp_path / "units.gds"
    draw_units(gds, [(0, 0, "VDDA", "PG"), (10, 0, "PG", "VDDA"), (20, 0, "VDDA", "OUT"),
                     (20, 10, "VDDA", "OUT"), (30, 0, "VDDA", "VDDA")])
    groups = c.group_by_drain(c.extract_units(str(gds)))
    assert c.centroid(groups["PG"]) == pytest.approx((6.0, 3.0))
    assert c.centroid(groups["OUT"]) == pytest.approx((21.0, 8.0))
    assert [w for _, _, w in groups["OUT"]] == pytest.approx([6.0, 6.0])


def test_missing_or_garbled_gds_fails(tmp_path, monkeypatch):
    with pytest.raises(c.CentroidError):
        c.extract_units(str(tmp_path / "none.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(c.CentroidError):
        c.extract_units(str(garbled))
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "extracted.spice"))
    assert c.main(["centroid.py", str(tmp_path / "none.gds")]) != 0


def test_no_netlist_fails(tmp_path, monkeypatch):
    gds = tmp_path / "units.gds"
    draw_units(gds, [(0, 0, "VDDA", "PG"), (10, 0, "VDDA", "OUT")])
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert c.main(["centroid.py", str(gds)]) != 0
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert c.main(["centroid.py", str(gds)]) != 0
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "extracted.spice"))
    assert c.main(["centroid.py", str(gds)]) == 0
