import os
import shutil
import subprocess
import sys

import pytest

import flow
import numbr_meas as m
import seq
import threshold

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
LOGS = os.path.join(CASES, "logs")
BAD_LOGS = ["stall.log", "singular.log", "measure.log"]  # each from ngspice -b on its deck


def log(name):
    with open(os.path.join(LOGS, name)) as f:
        return f.read()


# SHARED READER

def test_clean_log_passes():
    assert m.log_trouble(log("clean.log")) == []
    assert "No. of Data Rows" in m.check_log(os.path.join(LOGS, "clean.log"))


@pytest.mark.parametrize("name,line", [
    ("stall.log", "Timestep too small"),
    ("singular.log", "singular matrix"),
    ("measure.log", "Error: measure"),
])
def test_each_bad_log_fails(name, line):
    assert any(line in x for x in m.log_trouble(log(name)))
    with pytest.raises(m.MeasureError):
        m.check_log(os.path.join(LOGS, name))


def test_stall_log_exited_zero_and_names_both_lines():
    # the deck ran an operating point after the stall, so ngspice exited 0
    bad = m.log_trouble(log("stall.log"))
    assert len(bad) == 2 and "simulation(s) aborted" in bad[1]


def test_missing_log_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.check_log(str(tmp_path / "run.log"))


def test_reached_end_known_answer():
    m.reached_end(8.1e-6, 8.1e-6)
    m.reached_end(8.1e-6 * (1 - 1e-7), 8.1e-6)
    for t_end, t_stop in [(4.05e-6, 8.1e-6), (8.09e-6, 8.1e-6), (8.1e-6, 0.0)]:
        with pytest.raises(m.MeasureError):
            m.reached_end(t_end, t_stop)


# POST SCRIPTS

def post(script, folder, *args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script), *args, folder],
                          capture_output=True, text=True)


def copy_case(tmp_path, name, log_name=None):
    folder = tmp_path / name
    shutil.copytree(os.path.join(CASES, name), folder)
    if log_name:
        shutil.copyfile(os.path.join(LOGS, log_name), folder / "run.log")
    return str(folder)


@pytest.mark.parametrize("name", BAD_LOGS)
def test_post_read_fails_on_a_bad_log(tmp_path, name):
    r = post("post_read.py", copy_case(tmp_path, "read_ok", name), os.path.join(CASES, "read_pattern_alt.csv"))
    assert r.returncode != 0 and "bit_errors" not in r.stdout


@pytest.mark.parametrize("name", BAD_LOGS)
def test_post_pd_load_fails_on_a_bad_log(tmp_path, name):
    r = post("post_pd_load.py", copy_case(tmp_path, "pd_ok", name))
    assert r.returncode != 0 and "vfuse_peak_v" not in r.stdout


@pytest.mark.parametrize("script,case,args", [
    ("post_read.py", "read_ok", [os.path.join(CASES, "read_pattern_alt.csv")]),
    ("post_pd_load.py", "pd_ok", []),
])
def test_post_scripts_fail_on_a_short_run_or_no_log(tmp_path, script, case, args):
    folder = copy_case(tmp_path, case)
    summary = os.path.join(folder, "read_summary.txt")
    with open(summary) as f:
        lines = f.read().splitlines()
    end = [x for x in lines if x.startswith("tend ")]
    assert len(end) == 1
    t_stop = float(end[0].split()[2])
    with open(summary, "w") as f:
        f.write("\n".join(x if x != end[0] else f"tend {t_stop / 2} {t_stop}" for x in lines) + "\n")
    assert post(script, folder, *args).returncode != 0
    with open(summary, "w") as f:
        f.write("\n".join(x for x in lines if x != end[0]) + "\n")
    assert post(script, folder, *args).returncode != 0
    folder = copy_case(tmp_path / "nolog", case)
    os.remove(os.path.join(folder, "run.log"))
    assert post(script, folder, *args).returncode != 0


# THRESHOLD BENCH

def ended_job(folder, name, text):
    """A finished ngspice job as threshold.start leaves it, with the given log."""
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(text)
    return subprocess.Popen(["true"]), open(os.devnull, "w")


@pytest.mark.parametrize("name", BAD_LOGS)
def test_threshold_finish_fails_on_a_bad_log(tmp_path, name):
    with pytest.raises(threshold.BenchError):
        threshold.finish(str(tmp_path), "block", ended_job(str(tmp_path), "block", log(name)))


def test_threshold_finish_passes_a_clean_log(tmp_path):
    text = threshold.finish(str(tmp_path), "block", ended_job(str(tmp_path), "block", log("clean.log")))
    assert "tend = 5E-08" in text


@pytest.mark.parametrize("reruns,ok", [(0, False), (1, True), (2, False)])
def test_a_stall_counts_only_as_a_logged_rerun(tmp_path, reruns, ok):
    job = ended_job(str(tmp_path), "threshold", log("stall.log"))
    if ok:
        threshold.finish(str(tmp_path), "threshold", job, reruns)
    else:
        with pytest.raises(threshold.BenchError):
            threshold.finish(str(tmp_path), "threshold", job, reruns)


def test_a_rerun_does_not_excuse_other_trouble():
    assert threshold.unexplained(log("stall.log") + log("singular.log"), 1) != []
    assert threshold.unexplained(log("stall.log") + log("stall.log"), 1) != []


def test_threshold_log_counts_reruns_and_fails_on_a_stalled_step(tmp_path):
    path = tmp_path / "thr_iter.txt"
    path.write_text("vdd 1.2\nstatic 1800 1 0.2 0.18\nrerun intact 1800 0.5n\n"
                    "rerun intact 1800 0.2n\nintact 1800 1 0.2 0.18\n")
    _, passes, reruns = m.read_threshold_log(str(path))
    assert reruns == 2 and len(passes["intact"]) == 1
    path.write_text("vdd 1.2\nrerun intact 1800 0.5n\nrerun intact 1800 0.2n\nstalled intact 1800\n")
    with pytest.raises(m.MeasureError):
        m.read_threshold_log(str(path))
    path.write_text("vdd 1.2\nrerun intact x 0.5n\n")
    with pytest.raises(m.MeasureError):
        m.read_threshold_log(str(path))


# SEQUENCER AND FLOW

@pytest.mark.parametrize("name", BAD_LOGS)
def test_seq_log_with_simulator_trouble_fails(name):
    with open(os.path.join(CASES, "seq", "bench_ok.log")) as f:
        text = f.read()
    keys = ("seq: checks", "seq: failures")
    assert seq.read_counts(text, keys)
    with pytest.raises(seq.SeqError):
        seq.read_counts(log(name) + text, keys)


@pytest.mark.parametrize("name", BAD_LOGS)
def test_sta_log_with_simulator_trouble_fails(name):
    text = flow.read_text(os.path.join(CASES, "flow", "sta_slow.txt"))
    assert flow.sta_figures(text)
    with pytest.raises(flow.FlowError):
        flow.sta_figures(text + log(name))
