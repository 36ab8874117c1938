import os
import subprocess
import sys

import pytest

import numbr_meas as m

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.2


sys.path.insert(0, CASES)
from make_read_cases import wave as logic  # noqa: E402


def on_one_time(*waves):
    t = sorted(set(x for w in waves for x in w[0]))
    return t, [[m.sample(*w, x) for x in t] for w in waves]


def pd_and_ready(pd_edges, ready_edges, t_end=3e-6, ready_start=0):
    t, (pd, ready) = on_one_time(logic(pd_edges, t_end, start=1),
                                 logic(ready_edges, t_end, start=ready_start))
    return t, pd, ready


# READY FALL

def test_ready_fall_known_answer():
    # both 50 % points sit 0.5 ns into their 1 ns ramps: 1.0125 - 1.0000 us
    t, pd, ready = pd_and_ready([(0.2e-6, 0), (1.0e-6, 1)], [(1.0125e-6, 0)], ready_start=1)
    assert m.ready_fall_ns(t, pd, ready, VDD) == pytest.approx(12.5, abs=1e-3)


@pytest.mark.parametrize("first,second", [(5e-9, 15e-9), (15e-9, 5e-9)])
def test_ready_fall_takes_the_worst_rise_in_either_order(first, second):
    t, pd, ready = pd_and_ready(
        [(0.2e-6, 0), (1.0e-6, 1), (1.2e-6, 0), (2.0e-6, 1)],
        [(0.5e-6, 1), (1.0e-6 + first, 0), (1.5e-6, 1), (2.0e-6 + second, 0)])
    assert m.ready_fall_ns(t, pd, ready, VDD) == pytest.approx(15.0, abs=1e-3)


def test_ready_fall_is_zero_when_ready_stays_low():
    t, pd, ready = pd_and_ready([(0.2e-6, 0), (1.0e-6, 1)], [])
    assert m.ready_fall_ns(t, pd, ready, VDD) == 0.0


def test_ready_rising_while_pd_is_high_counts_to_its_last_fall():
    # low at the rise, up at 1.1 us and down again at 1.15 us: 150 ns
    t, pd, ready = pd_and_ready([(0.2e-6, 0), (1.0e-6, 1), (1.3e-6, 0)], [(1.1e-6, 1), (1.15e-6, 0)])
    assert m.ready_fall_ns(t, pd, ready, VDD) == pytest.approx(150.0, abs=1e-3)


def test_ready_still_high_when_pd_falls_gives_the_whole_window():
    t, pd, ready = pd_and_ready([(0.2e-6, 0), (1.0e-6, 1), (1.2e-6, 0)], [(0.5e-6, 1)])
    assert m.ready_fall_ns(t, pd, ready, VDD) == pytest.approx(200.0, abs=1e-3)


def test_ready_fall_fails_without_a_pd_rise_or_with_short_lists():
    t, pd, ready = pd_and_ready([(0.2e-6, 0)], [(1.0e-6, 1)])
    with pytest.raises(m.MeasureError):
        m.ready_fall_ns(t, pd, ready, VDD)
    t, pd, ready = pd_and_ready([(0.2e-6, 0), (1.0e-6, 1)], [])
    with pytest.raises(m.MeasureError):
        m.ready_fall_ns(t, pd, ready[:-1], VDD)


# SA_Q WHILE POWERED DOWN

def pd_and_sa_q(pd_edges, sa_q, t_end=3e-6):
    t, (pd, q) = on_one_time(logic(pd_edges, t_end, start=1), sa_q)
    return t, pd, q


def bump(at, height, base=0.0, t_end=3e-6):
    """SA_Q at base with a 10 ns triangle of the given height centred at at."""
    return [0.0, at - 5e-9, at, at + 5e-9, t_end], [base, base, height, base, base]


def test_sa_q_pd_max_known_answer():
    # PD rises at 1 us (50 % at 1.0005 us); a 0.4 V bump at 1.3 us is inside the window
    t, pd, q = pd_and_sa_q([(0.2e-6, 0), (1.0e-6, 1)], bump(1.3e-6, 0.4))
    assert m.sa_q_pd_max(t, pd, q, VDD) == pytest.approx(0.4)


def test_sa_q_pd_max_ignores_the_first_100_ns_and_the_load():
    # 1.2 V at 1.05 us (50 ns after the rise) and at 0.5 us (PD low) are not judged
    sa_q = ([0.0, 0.49e-6, 0.5e-6, 0.51e-6, 1.04e-6, 1.05e-6, 1.06e-6, 3e-6],
            [0.0, 0.0, VDD, 0.1, 0.1, VDD, 0.1, 0.1])
    t, pd, q = pd_and_sa_q([(0.2e-6, 0), (1.0e-6, 1)], sa_q)
    assert m.sa_q_pd_max(t, pd, q, VDD) == pytest.approx(0.1)


@pytest.mark.parametrize("first,second", [(0.3, 0.12), (0.12, 0.3)])
def test_sa_q_pd_max_takes_the_worst_power_down_in_either_order(first, second):
    # power-downs from 1.0 to 1.4 us and from 2.0 us to the end; SA_Q high while PD is low
    # between them (1.6 us) is not judged
    times = [0.0, 1.2e-6 - 5e-9, 1.2e-6, 1.2e-6 + 5e-9, 1.6e-6 - 5e-9, 1.6e-6, 1.6e-6 + 5e-9,
             2.5e-6 - 5e-9, 2.5e-6, 2.5e-6 + 5e-9, 3e-6]
    values = [0.0, 0.0, first, 0.0, 0.0, VDD, 0.0, 0.0, second, 0.0, 0.0]
    t, pd, q = pd_and_sa_q([(0.2e-6, 0), (1.0e-6, 1), (1.4e-6, 0), (2.0e-6, 1)], (times, values))
    assert m.sa_q_pd_max(t, pd, q, VDD) == pytest.approx(0.3)


def test_sa_q_pd_max_is_signed():
    # an output held just below VSS gives a small negative figure, not its magnitude
    t, pd, q = pd_and_sa_q([(0.2e-6, 0), (1.0e-6, 1)], ([0.0, 3e-6], [-0.002, -0.002]))
    assert m.sa_q_pd_max(t, pd, q, VDD) == pytest.approx(-0.002)


def test_sa_q_pd_max_fails_without_a_window():
    # no PD rise; a power-down under 100 ns; a run cut 50 ns after the rise; unequal lists
    cases = [([(0.2e-6, 0)], 3e-6), ([(0.2e-6, 0), (1.0e-6, 1), (1.05e-6, 0)], 3e-6),
             ([(0.2e-6, 0), (1.0e-6, 1)], 1.05e-6)]
    for edges, t_end in cases:
        t, pd, q = pd_and_sa_q(edges, ([0.0, t_end], [0.0, 0.0]), t_end)
        with pytest.raises(m.MeasureError):
            m.sa_q_pd_max(t, pd, q, VDD)
    t, pd, q = pd_and_sa_q([(0.2e-6, 0), (1.0e-6, 1)], bump(1.3e-6, 0.4))
    with pytest.raises(m.MeasureError):
        m.sa_q_pd_max(t, pd, q[:-1], VDD)


# WINDOW FROM A TIME

def test_from_time_keeps_the_points_at_and_after_start():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    tl, (a, b) = m.from_time(t, [[10, 11, 12, 13, 14], [0, 1, 0, 1, 0]], 2.0)
    assert tl == [2.0, 3.0, 4.0] and a == [12, 13, 14] and b == [0, 1, 0]


def test_from_time_fails_on_short_or_unequal_input():
    with pytest.raises(m.MeasureError):
        m.from_time([0.0, 1.0, 2.0], [[1, 2, 3]], 1.5)
    with pytest.raises(m.MeasureError):
        m.from_time([0.0, 1.0, 2.0], [[1, 2]], 0.0)


# POST SCRIPTS ON WRITTEN CASES

def figures(stdout):
    return dict(ln.split(" = ") for ln in stdout.splitlines() if " = " in ln)


def run(script, *args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script), *args],
                          capture_output=True, text=True)


def test_post_read_on_a_power_down_mid_bit():
    r = run("post_read.py", os.path.join(CASES, "read_pattern_alt.csv"),
            os.path.join(CASES, "read_b_ok"), "--ready-fall")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["bit_errors"] == "0"
    assert f["strobes"] == "64"                     # the two before the power-down are left out
    assert float(f["t_ready_us"]) == pytest.approx(7.67, abs=1e-3)
    assert float(f["ready_fall_ns"]) == pytest.approx(4.0, abs=1e-3)
    assert float(f["vfuse_peak_v"]) == pytest.approx(0.29)
    assert float(f["gap_min_ns"]) == pytest.approx(7.0, abs=1e-2)     # not the 3 ns before it
    assert float(f["settle_min_ns"]) == pytest.approx(38.0, abs=1e-2)
    assert float(f["rbl_err_mv"]) == pytest.approx(5.0, abs=1e-2)
    assert float(f["sa_q_pd_max_mv"]) == pytest.approx(350.0, abs=1e-2)


def test_post_read_prints_ready_fall_only_when_asked():
    r = run("post_read.py", os.path.join(CASES, "read_pattern_alt.csv"), os.path.join(CASES, "read_b_ok"))
    assert r.returncode == 0, r.stderr
    assert "ready_fall_ns" not in figures(r.stdout)
    assert "sa_q_pd_max_mv" not in figures(r.stdout)


def test_post_read_fails_without_sa_q_when_power_downs_are_judged(tmp_path):
    # read_ok has no SA_Q column and no PD rise: no figure of a power-down
    r = run("post_read.py", os.path.join(CASES, "read_pattern_alt.csv"), os.path.join(CASES, "read_ok"),
            "--ready-fall")
    assert r.returncode != 0 and "sa_q_pd_max_mv" not in r.stdout


def test_post_pd_load_on_a_case_with_known_figures():
    r = run("post_pd_load.py", os.path.join(CASES, "pd_ok"))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert float(f["vfuse_peak_v"]) == pytest.approx(0.285)
    assert float(f["ready_fall_ns"]) == 0.0
    assert "DIS high there" in r.stdout


def test_post_pd_load_fails_on_a_missing_column_or_folder():
    r = run("post_pd_load.py", os.path.join(CASES, "pd_garbled"))
    assert r.returncode != 0 and "vfuse_peak_v" not in r.stdout
    r = run("post_pd_load.py", os.path.join(CASES, "no_such_case"))
    assert r.returncode != 0
