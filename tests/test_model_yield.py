import pytest

import model_yield as y


def log(lines, rth=2000.0):
    return "\n".join(lines + [f"rth_equation_ohm = {rth}"]) + "\n"


def test_decisions_known_answer():
    dec, rth = y.decisions(log(["case 1e+09 1 1", "case 1900 1 0", "case 500 0 0"]), 3)
    assert rth == 2000.0
    assert y.errors(dec) == [(1e9, 1, False), (1900.0, 1, True), (500.0, 0, False)]


def test_unknown_bit_is_an_error():
    dec, _ = y.decisions(log(["case 6000 1 x", "case 100 0 x"]), 2)
    assert [e for _, _, e in y.errors(dec)] == [True, True]


@pytest.mark.parametrize("text,n", [
    (log(["case 6000 1 1"]), 2),                 # a case missing
    (log(["case 6000 2 1"]), 1),                 # no such class
    (log(["case 6000 1"]), 1),                   # cut short
    ("case 6000 1 1\n", 1),                      # no R_TH line
])
def test_decisions_fail_on_missing_or_garbled(text, n):
    with pytest.raises((y.YieldError, y.m.MeasureError)):
        y.decisions(text, n)


@pytest.mark.parametrize("order", [0, 1])
def test_summary_worst_draw_either_order(order):
    # two draws: R_TH 1800 and 2500; a blown 1900 ohm path errs in the first only
    a = ([(1e9, 1, False), (6000.0, 1, False), (400.0, 0, False)], 1800.0)
    b = ([(1e9, 1, False), (6000.0, 1, False), (400.0, 0, True)], 2500.0)
    draws = [a, b] if order == 0 else [b, a]
    row, = y.summary({"tt": draws})
    assert row["bits"] == 6 and row["errors"] == 1
    assert row["rth_min"] == 1800.0 and row["rth_max"] == 2500.0
    assert row["blown_margin"] == pytest.approx(2.0)
    assert row["intact_margin"] == pytest.approx(3.6)


def test_summary_counts_only_the_specified_fuses():
    # 1 kohm blown and 3 kohm intact lie outside 5 kohm .. 1 Gohm and 0 .. 500 ohm
    draw = ([(1000.0, 1, True), (3000.0, 0, True), (5000.0, 1, False), (500.0, 0, False)], 2000.0)
    row, = y.summary({"tt": [draw]})
    assert row["bits"] == 2 and row["errors"] == 0


def test_apply_scales_k_and_adds_offsets():
    p = y.apply({"K": 4.0, "VOS_M": 0.002, "R_REF": 8000.0}, {"K": 1.01, "VOS_M": -0.001})
    assert p == {"K": pytest.approx(4.04), "VOS_M": pytest.approx(0.001), "R_REF": 8000.0}


def test_read_params_and_missing(tmp_path):
    f = tmp_path / "model_params.svh"
    f.write_text("// x\nlocalparam real P_K = 4.0012;\nlocalparam real P_VOS_M = -0.0021;\n")
    assert y.read_params(str(f)) == {"K": 4.0012, "VOS_M": -0.0021}
    with pytest.raises(y.YieldError):
        y.read_params(str(tmp_path / "none.svh"))
    f.write_text("nothing\n")
    with pytest.raises(y.YieldError):
        y.read_params(str(f))
