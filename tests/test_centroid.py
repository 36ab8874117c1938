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


MIRROR = c.BLOCKS["mirror_core"]
REF_GROUP, OUT_GROUP = (group for _, group in MIRROR["pairs"]["ref_out"])


def unit(x, y, gate, left, right, kind="PMOS", width=6.0):
    """A unit with its left diffusion 1 um left of the gate and its right one 1 um right."""
    return c.Unit(x, y, width, kind, gate, ((left, x - 1.0, y), (right, x + 1.0, y)))


def mirror_array(pitch_x=3.5, pitch_y=7.5):
    ref_sites = {(1, 1), (1, 5), (3, 3), (5, 1), (5, 5)}
    units = {}
    for row in range(7):
        for column in range(7):
            x, y = column * pitch_x, -row * pitch_y
            if 0 < row < 6 and 0 < column < 6:
                units[row, column] = unit(x, y, "PG", "VDDA", "PG" if (row, column) in ref_sites else "OUT")
            else:
                units[row, column] = unit(x, y, "VDDA", "VDDA", "VDDA")
    return units


def test_groups_of_five_and_twenty_on_a_common_centre():
    pitch_x, pitch_y = 3.5, 7.5
    units = mirror_array(pitch_x, pitch_y)
    ref, out = c.pair_groups(list(units.values()), REF_GROUP, OUT_GROUP)
    assert (len(ref), len(out)) == (5, 20)
    assert c.centroid(ref) == pytest.approx((3 * pitch_x, -3 * pitch_y))
    assert c.offset(c.centroid(ref), c.centroid(out)) == pytest.approx(0.0, abs=1e-12)

    # drain vias of (1,1) and (1,2) exchanged: in that row the reference moves a fifth of a
    # pitch right and the output a twentieth left
    units[1, 1] = unit(pitch_x, -pitch_y, "PG", "VDDA", "OUT")
    units[1, 2] = unit(2 * pitch_x, -pitch_y, "PG", "VDDA", "PG")
    ref, out = c.pair_groups(list(units.values()), REF_GROUP, OUT_GROUP)
    assert c.offset(c.centroid(ref), c.centroid(out)) == pytest.approx((0.2 + 0.05) * pitch_x)


@pytest.mark.parametrize("flip", [False, True])
def test_unequal_groups_in_both_orders_and_either_diffusion(flip):
    units = [unit(0.0, 0.0, "PG", "VDDA", "PG"), unit(10.0, 0.0, "PG", "PG", "VDDA"),
             unit(4.0, 0.0, "PG", "OUT", "VDDA"), unit(4.0, 2.0, "PG", "VDDA", "OUT"),
             unit(4.0, 4.0, "PG", "VDDA", "OUT")]
    if flip:
        units.reverse()
    ref, out = c.pair_groups(units, REF_GROUP, OUT_GROUP)
    assert c.centroid(ref) == pytest.approx((5.0, 0.0))
    assert c.centroid(out) == pytest.approx((4.0, 2.0))


def test_groups_by_type_and_gate():
    units = [unit(0.0, 0.0, "INP", "D1", "T"), unit(4.0, 0.0, "INN", "D2", "T"),
             unit(1.0, 0.0, "INP", "CKN", "CKN"), unit(9.0, 0.0, "INN", "CKN", "CKN"),
             unit(2.0, 0.0, "INP", "D1", "T", kind="NMOS")]
    pair = c.pair_groups(units, c.Group("PMOS", "INP", "D1"), c.Group("PMOS", "INN", "D2"))
    assert pair == ([(0.0, 0.0, 6.0)], [(4.0, 0.0, 6.0)])
    kick = c.pair_groups(units, c.Group("PMOS", "INP", "CKN"), c.Group("PMOS", "INN", "CKN"))
    assert c.offset(c.centroid(kick[0]), c.centroid(kick[1])) == pytest.approx(8.0)


def test_empty_group_and_shorted_unit_fail():
    with pytest.raises(c.CentroidError):
        c.pair_groups([unit(0.0, 0.0, "PG", "VDDA", "PG"), unit(1.0, 0.0, "VDDA", "VDDA", "VDDA")],
                      REF_GROUP, OUT_GROUP)
    with pytest.raises(c.CentroidError):
        c.pair_groups([unit(0.0, 0.0, "PG", "OUT", "PG"), unit(1.0, 0.0, "PG", "VDDA", "OUT"),
                       unit(2.0, 0.0, "PG", "VDDA", "PG")], REF_GROUP, OUT_GROUP)
    with pytest.raises(c.CentroidError):
        c.centroid([])


def test_array_counts_known_answer():
    counts = c.check_array(list(mirror_array().values()), MIRROR["array"], {(0, False)})
    assert counts == {"units": 49, "dummies": 24}


def test_array_faults_fail():
    spec = MIRROR["array"]
    units = mirror_array()
    missing = [u for site, u in units.items() if site != (0, 3)]
    with pytest.raises(c.CentroidError):
        c.check_array(missing, spec, {(0, False)})
    for site, bad in (((0, 3), unit(3 * 3.5, 0.0, "PG", "VDDA", "VDDA")),   # ring dummy's gate on PG
                      ((2, 2), unit(2 * 3.5, -2 * 7.5, "PG", "OUT", "VDDA")),  # source on the other side
                      ((3, 3), unit(3 * 3.5, -3 * 7.5, "VDDA", "VDDA", "VDDA"))):  # dummy inside
        changed = dict(units)
        changed[site] = bad
        with pytest.raises(c.CentroidError):
            c.check_array(list(changed.values()), spec, {(0, False)})
    with pytest.raises(c.CentroidError):
        c.check_array(list(units.values()), spec, {(0, False), (0, True)})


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


def draw_units(path, units, cell="mirror_core"):
    """Units [(x, y, left label, right label, gate label, kind)]: 2 x 6 um Activ, 1 um gate in the
    middle. Diffusion labels are pin texts; the gate's is on the TEXT layer, as for an inner net."""
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    for x, y, left, right, gate, kind in units:
        box((1, 0), x, y, x + 2.0, y + 6.0)
        if kind == "PMOS":
            box((14, 0), x - 0.2, y - 0.3, x + 2.2, y + 6.3)
            box((31, 0), x - 0.5, y - 0.5, x + 2.5, y + 6.5)
        box((5, 0), x + 0.5, y - 0.2, x + 1.5, y + 7.0)
        box((6, 0), x + 0.92, y + 6.6, x + 1.08, y + 6.76)
        box((8, 0), x + 0.8, y + 6.5, x + 1.2, y + 6.9)
        top.shapes(layout.layer(*c.TEXT_LAYER)).insert(db.DText(gate, x + 1.0, y + 6.7))
        for x1, label in ((x + 0.1, left), (x + 1.6, right)):
            box((6, 0), x1 + 0.07, y + 1.0, x1 + 0.23, y + 1.16)
            box((8, 0), x1, y + 0.5, x1 + 0.3, y + 5.5)
            top.shapes(layout.layer(8, 25)).insert(db.DText(label, x1 + 0.15, y + 3.0))
    layout.write(str(path))


def test_extraction_known_layout(tmp_path):
    gds = tmp_path / "units.gds"
    draw_units(gds, [(0, 0, "VDDA", "PG", "PG", "PMOS"), (10, 0, "PG", "VDDA", "PG", "PMOS"),
                     (20, 0, "VDDA", "OUT", "PG", "PMOS"), (20, 10, "VDDA", "OUT", "PG", "PMOS"),
                     (30, 0, "VDDA", "VDDA", "VDDA", "PMOS"), (40, 0, "VSS", "OUT", "PG", "NMOS")])
    units = c.extract_units(str(gds), "mirror_core")
    ref, out = c.pair_groups(units, REF_GROUP, OUT_GROUP)
    assert c.centroid(ref) == pytest.approx((6.0, 3.0))
    assert c.centroid(out) == pytest.approx((21.0, 8.0))
    assert [w for _, _, w in out] == pytest.approx([6.0, 6.0])
    nmos = [u for u in units if u.kind == "NMOS"]
    assert len(nmos) == 1 and nmos[0].gate == "PG" and nmos[0].x == pytest.approx(41.0)
    # the source on VDDA lies left of the gate in the first unit and right of it in the second
    first, second = sorted((u for u in units if u.y < 5 and u.x < 15), key=lambda u: u.x)
    assert (c.source_side(first, "VDDA"), c.source_side(second, "VDDA")) == (-1, 1)


def test_missing_or_garbled_gds_fails(tmp_path, monkeypatch):
    with pytest.raises(c.CentroidError):
        c.extract_units(str(tmp_path / "none.gds"), "mirror_core")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(c.CentroidError):
        c.extract_units(str(garbled), "mirror_core")
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "extracted.spice"))
    assert c.main(["centroid.py", "mirror_core", str(tmp_path / "none.gds")]) != 0
    assert c.main(["centroid.py", "nocell", str(garbled)]) != 0


def test_main_prints_worst_pair(tmp_path, monkeypatch, capsys):
    gds = tmp_path / "pairs.gds"
    draw_units(gds, [(0, 0, "D1", "T", "INP", "PMOS"), (10, 0, "D2", "T", "INN", "PMOS"),
                     (20, 0, "ON", "VSS", "OP", "NMOS"), (23, 0, "OP", "VSS", "ON", "NMOS")], cell="pairs")
    monkeypatch.setitem(c.BLOCKS, "pairs", {"pairs": {
        "input": (("m1", c.Group("PMOS", "INP", None)), ("m2", c.Group("PMOS", "INN", None))),
        "latch": (("n3", c.Group("NMOS", "OP", None)), ("n4", c.Group("NMOS", "ON", None)))}})
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert c.main(["centroid.py", "pairs", str(gds)]) == 0
    printed = capsys.readouterr().out
    assert "centroid_offset_um = 10.000000" in printed
    assert "latch_offset_um = 3.000000" in printed


def test_no_netlist_fails(tmp_path, monkeypatch):
    gds = tmp_path / "units.gds"
    draw_units(gds, [(0, 0, "VDDA", "PG", "PG", "PMOS"), (10, 0, "VDDA", "OUT", "PG", "PMOS")])
    monkeypatch.setitem(c.BLOCKS, "mirror_core", dict(MIRROR, array=None))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert c.main(["centroid.py", "mirror_core", str(gds)]) != 0
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert c.main(["centroid.py", "mirror_core", str(gds)]) != 0
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "extracted.spice"))
    assert c.main(["centroid.py", "mirror_core", str(gds)]) == 0


def test_array_check_runs_on_the_bench(tmp_path, monkeypatch):
    gds = tmp_path / "units.gds"
    draw_units(gds, [(0, 0, "VDDA", "PG", "PG", "PMOS"), (10, 0, "VDDA", "OUT", "PG", "PMOS")])
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "extracted.spice"))
    assert c.main(["centroid.py", "mirror_core", str(gds)]) != 0  # two units, not 49
