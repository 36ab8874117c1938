import pytest

import threshold

NOMINAL = {"K": 4.0, "R_REF": 8000.0, "I_B": 10e-6, "I_BR": 2.5e-6, "VOS_M": 0.0, "VOS_R": 0.0,
           "VOS_C": 0.0, "Z_SN": 6000.0, "T_WAKE_NS": 700.0, "I_LOAD": 230e-6, "I_PD": 1e-9}


def rth(tmp_path, **changes):
    return threshold.model_threshold(str(tmp_path), dict(NOMINAL, **changes))


def test_nominal_threshold_is_r_ref_over_four(tmp_path):
    # (25 + 2.5) uA x 4 - 10 uA = 100 uA at 0.2 V
    got = rth(tmp_path)
    assert got["rth_equation_ohm"] == pytest.approx(2000.0, rel=1e-6)
    assert got["rth_model_ohm"] == pytest.approx(2000.0, rel=2e-4)


@pytest.mark.parametrize("change,expected", [
    ({"VOS_M": 0.02}, 2200.0),                 # read offset raises the path voltage
    ({"VOS_M": -0.02}, 1800.0),
    ({"VOS_R": 0.08}, 0.2 / 140e-6),           # replica offset raises I_REP: 35 uA, 140 uA
    ({"VOS_C": 0.006}, 0.2 / 99e-6),           # 1 uA of comparator offset
    ({"VOS_C": -0.006}, 0.2 / 101e-6),
    ({"K": 5.0}, 0.2 / 127.5e-6),
])
def test_model_threshold_follows_each_parameter(tmp_path, change, expected):
    got = rth(tmp_path, **change)
    assert got["rth_model_ohm"] == pytest.approx(expected, rel=2e-4)


def test_slow_wake_reads_unknown_and_fails(tmp_path):
    # bias settled only after the first strobe: every bit unknown, no threshold
    with pytest.raises(threshold.BenchError):
        rth(tmp_path, T_WAKE_NS=2000.0)


def test_no_threshold_current_fails(tmp_path):
    # bleed above the mirror's current: the model has no threshold
    with pytest.raises(threshold.BenchError):
        rth(tmp_path, I_B=200e-6)
