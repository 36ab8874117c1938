import os

import pytest

import flow

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    return flow.read_text(os.path.join(CASES, name))


# ROUTING

def test_drc_count_known_answer():
    assert flow.drc_count(case("drc_three.rpt")) == 3


def test_clean_route_reads_zero_from_an_empty_report():
    assert flow.route_violations(case("drc_clean.rpt"), case("route_clean.log")) == 0


def test_route_takes_the_last_iteration():
    assert flow.route_violations(case("drc_three.rpt"), case("route_three.log")) == 3


def test_report_and_log_must_agree():
    with pytest.raises(flow.FlowError, match="route log 0"):
        flow.route_violations(case("drc_three.rpt"), case("route_clean.log"))


@pytest.mark.parametrize("name", ["drc_garbled.rpt", "drc_truncated.rpt"])
def test_garbled_drc_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.drc_count(case(name))


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.logged_violations(case("route_unfinished.log"))


# TIMING

def test_sta_known_answer():
    figures = flow.sta_figures(case("sta_slow.txt"))
    assert figures["setup_slack_ns"] == pytest.approx(0.4077)
    assert figures["hold_slack_ns"] == pytest.approx(0.3849)
    assert flow.worst_slack(figures) == pytest.approx(0.3849)
    assert figures["address_delay_ns"] == pytest.approx(1.5732)
    assert figures["unregistered_outputs"] == 0
    assert figures["strobe_delay_ns"] == pytest.approx(1.1402)


@pytest.mark.parametrize("name,setup,hold", [
    ("sta_setup_worse.txt", -0.25, -0.04),
    ("sta_hold_worse.txt", -0.04, -0.25),
])
def test_worst_slack_in_either_order(name, setup, hold):
    figures = flow.sta_figures(case(name))
    assert flow.setup_slack(figures) == pytest.approx(setup)
    assert flow.hold_slack(figures) == pytest.approx(hold)
    assert flow.worst_slack(figures) == pytest.approx(-0.25)


def test_strobe_gate_counts_as_hold():
    figures = flow.sta_figures(case("sta_gate_worse.txt"))
    assert flow.hold_slack(figures) == pytest.approx(-0.03)
    assert flow.worst_slack(figures) == pytest.approx(-0.03)


@pytest.mark.parametrize("name,message", [
    ("sta_garbled.txt", "garbled"),
    ("sta_no_hold.txt", "lacks hold_slack_ns"),
    ("sta_unconstrained.txt", "no path was timed"),
])
def test_bad_sta_output_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.sta_figures(case(name))


# SETTINGS AND CURRENT

def test_make_variables():
    found = flow.make_variables(case("make_print.txt"))
    assert found["TYP_LIB_FILES"] == [
        "/opt/orfs/flow/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"]
    assert found["RESULTS_DIR"] == ["/work/build/flow/results/ihp-sg13g2/numbr_seq/base"]


def test_garbled_make_variable_fails():
    with pytest.raises(flow.FlowError):
        flow.make_variables("make: *** No rule to make target\n")


def test_current_known_answer():
    volts = flow.liberty_voltage(case("liberty_head.lib"))
    assert volts == pytest.approx(1.2)
    assert flow.current_ua(1.5e-4, volts) == pytest.approx(125.0)


# MISSING INPUT

def test_missing_file_fails():
    with pytest.raises(flow.FlowError, match="cannot read"):
        case("no_such_report.rpt")


def test_missing_flow_prints_no_figure(tmp_path, capsys):
    assert flow.main(["flow.py", str(tmp_path / "no_flow")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err


# IDLE CURRENT

def test_idle_current_known_answer():
    figures = flow.sta_figures(case("sta_typ_idle.txt"), flow.IDLE_FIGURES)
    volts = flow.liberty_voltage(case("liberty_head.lib"))
    assert flow.dump_current_ua(figures, volts) == pytest.approx(4.0)


def test_idle_figures_needed_only_when_asked():
    assert "idle_power_w" not in flow.sta_figures(case("sta_typ_idle_missing.txt"))
    with pytest.raises(flow.FlowError, match="lacks idle_power_w"):
        flow.sta_figures(case("sta_typ_idle_missing.txt"), flow.IDLE_FIGURES)


def test_idle_dump_that_misses_pins_fails():
    figures = flow.sta_figures(case("sta_typ_idle_sparse.txt"), flow.IDLE_FIGURES)
    with pytest.raises(flow.FlowError, match="annotates 40 pins"):
        flow.dump_current_ua(figures, 1.2)


def test_idle_log_passes():
    flow.dump_log(case("idle_ok.log"))


@pytest.mark.parametrize("name,message", [
    ("idle_cut.log", "cut short"),
    ("idle_failed.log", "1 failures"),
    ("idle_sdf_error.log", "SDF ERROR"),
])
def test_bad_idle_log_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.dump_log(case(name))


def test_missing_idle_log_fails():
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.dump_log(case("idle_missing.log"))
