import os

import pytest

import flow
import numbr_meas as m
import post_load

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(folder, name):
    return flow.read_text(os.path.join(CASES, folder, name))


# THE DECK'S FIGURES

def test_deck_known_answer():
    figures = post_load.analog_figures(case("load", "run_ok.log"))
    assert figures["idd_vdd_ua"] == pytest.approx(303.82)
    assert figures["t_load_us"] == pytest.approx(7.1998)


@pytest.mark.parametrize("name,message", [
    ("run_garbled.log", "not finite"),
    ("run_missing.log", "missing idd_vdd_ua"),
])
def test_bad_deck_log_fails(name, message):
    with pytest.raises(m.MeasureError, match=message):
        post_load.analog_figures(case("load", name))


def test_deck_log_with_a_failed_measure_fails():
    with pytest.raises(m.MeasureError, match="no such vector"):
        m.check_log(os.path.join(CASES, "load", "run_error.log"))


def test_missing_run_prints_no_figure(tmp_path, capsys):
    assert post_load.main(["post_load.py", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "idd_ua" not in captured.out
    assert "cannot read" in captured.err


# THE GATE-LEVEL LOAD

def test_dump_window_known_answer():
    log = case("load", "bench_ok.log")
    flow.dump_log(log, "load")
    assert post_load.dump_window_us(log) == pytest.approx(7.2003)


@pytest.mark.parametrize("deck,dump", [(7.1998, 7.2003), (7.2003, 7.1998)])
def test_same_load_passes_either_order(deck, dump):
    post_load.same_window(deck, dump)


@pytest.mark.parametrize("deck,dump", [(7.1998, 7.3003), (7.3003, 7.1998)])
def test_window_a_cycle_apart_fails_either_order(deck, dump):
    with pytest.raises(m.MeasureError, match="not the same load"):
        post_load.same_window(deck, dump)


def test_late_dump_is_a_cycle_longer():
    assert post_load.dump_window_us(case("load", "bench_late.log")) == pytest.approx(7.3003)


def test_margin_low_dump_known_answer():
    assert post_load.dump_window_us(case("load", "bench_margin_low.log"), 1) == pytest.approx(7.2003)


@pytest.mark.parametrize("name,mode", [("bench_ok.log", 1), ("bench_margin_low.log", 0)])
def test_dump_of_another_mode_fails(name, mode):
    with pytest.raises(m.MeasureError, match="the deck in mode"):
        post_load.dump_window_us(case("load", name), mode)


@pytest.mark.parametrize("text,mode", [("0", 0), ("1.0", 1), ("2", 2)])
def test_read_mode_known_answer(text, mode):
    assert post_load.read_mode(text) == mode


@pytest.mark.parametrize("text", ["", "one", "4", "1.5", "-1"])
def test_bad_read_mode_fails(text):
    with pytest.raises(m.MeasureError, match="read mode"):
        post_load.read_mode(text)


@pytest.mark.parametrize("name,message", [
    ("bench_cut.log", "cut short"),
    ("bench_failed.log", "1 failures"),
])
def test_bad_load_bench_log_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.dump_log(case("load", name), "load")


def test_idle_log_is_no_load_log():
    with pytest.raises(flow.FlowError, match="no single line 'load: failures"):
        flow.dump_log(case("flow", "idle_ok.log"), "load")


def test_load_current_known_answer():
    figures = flow.sta_figures(case("flow", "sta_typ_load.txt"), flow.LOAD_FIGURES)
    volts = flow.liberty_voltage(case("flow", "liberty_head.lib"))
    assert flow.dump_current_ua(figures, volts, "load") == pytest.approx(40.0)


def test_both_supplies_add():
    assert post_load.load_current_ua(303.82, 74.85) == pytest.approx(378.67)


@pytest.mark.parametrize("vddd", [0.0, -2.79])
def test_sequencer_drawing_nothing_fails(vddd):
    with pytest.raises(m.MeasureError, match="draws"):
        post_load.load_current_ua(303.82, vddd)


def test_idle_figures_are_no_load_figures():
    with pytest.raises(flow.FlowError, match="lacks load_power_w"):
        flow.sta_figures(case("flow", "sta_typ_idle.txt"), flow.LOAD_FIGURES)
