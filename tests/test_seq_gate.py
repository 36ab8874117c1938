import os

import pytest

import gate_sim
import seq_gate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "seq_gate")
BENCH_KEYS = ("seq: checks", "seq: failures")


def text(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def iopaths(sdf):
    return [group for group in gate_sim.children(sdf) if gate_sim.keyword(group) == "IOPATH"]


# SDF FOR ICARUS

def test_sdf_known_answer():
    out = gate_sim.sdf_for_icarus(text("small.sdf"))
    assert "COND" not in out and "TIMINGCHECK" not in out and "VOLTAGE" not in out
    assert "PROCESS" not in out and "TEMPERATURE" not in out
    # the xor keeps its plain B->X arc only; the mux keeps A0->X and the first COND arc of S->X
    assert out.count("(IOPATH B X") == 1
    assert "(IOPATH B X (0.2773:0.2773:0.2773)" in out
    assert out.count("(IOPATH S X") == 1
    assert "(IOPATH S X (0.2454:0.2465:0.2476)" in out
    assert out.count("(IOPATH") == 4
    assert out.count("(INTERCONNECT") == 2
    assert len(gate_sim.groups(out)) == 1


@pytest.mark.parametrize("name,message", [("cut.sdf", "not closed"), ("garbled.sdf", "DELAYFILE")])
def test_bad_sdf_fails(name, message):
    with pytest.raises(gate_sim.GateError, match=message):
        gate_sim.sdf_for_icarus(text(name))


def test_empty_sdf_fails():
    with pytest.raises(gate_sim.GateError):
        gate_sim.sdf_for_icarus("")


def test_unbalanced_sdf_fails():
    with pytest.raises(gate_sim.GateError, match="unbalanced"):
        gate_sim.groups("(DELAYFILE (CELL)))")


# NAMES

def test_undotted_names_known_answer():
    netlist, changed = gate_sim.undotted_netlist(text("small.v"))
    assert changed == {"u_gate.latch": "u_gate_latch"}
    assert "\\u_gate_latch  (.GATE" in netlist
    assert "\\Q[1]$_DFFE_NP0P_  (" in netlist
    sdf = gate_sim.undotted_sdf(gate_sim.sdf_for_icarus(text("small.sdf")), changed)
    assert "u_gate\\." not in sdf
    assert "(INSTANCE u_gate_latch)" in sdf
    assert "u_gate_latch/GATE" in sdf


def test_sdf_name_left_dotted_fails():
    with pytest.raises(gate_sim.GateError, match="escaped"):
        gate_sim.undotted_sdf(gate_sim.sdf_for_icarus(text("small.sdf")), {})


def test_undotted_name_already_taken_fails():
    netlist = text("small.v").replace("input GATE;", "input GATE;\n wire u_gate_latch;")
    with pytest.raises(gate_sim.GateError, match="taken"):
        gate_sim.undotted_netlist(netlist)


# LOGS

def test_run_known_answer():
    counts, delay = seq_gate.read_run(text("bench_ok.log"), BENCH_KEYS)
    assert counts == {"seq: checks": 80350, "seq: failures": 2}
    assert delay == pytest.approx(1.616)


def test_sdf_error_in_run_fails():
    with pytest.raises(seq_gate.GateError, match="not all annotated"):
        seq_gate.read_run(text("bench_sdf_error.log"), BENCH_KEYS)


def test_run_without_delay_line_reads_none():
    counts, delay = seq_gate.read_run(text("bench_no_delay.log"), BENCH_KEYS)
    assert delay is None


def test_missing_flow_prints_no_figure(tmp_path, capsys):
    assert seq_gate.main(["seq_gate.py", str(tmp_path / "no_flow")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err


def test_dump_gets_the_flow_names_back():
    dump = ("$scope module dut $end\n$var wire 1 ! u_qgate0_GCLK $end\n"
            "$scope module u_gate_latch $end\n$var wire 1 \" CLK $end\n")
    changed = {"u_gate.latch": "u_gate_latch", "u_qgate0.GCLK": "u_qgate0_GCLK"}
    back = gate_sim.redotted_vcd(dump, changed)
    assert "$scope module u_gate.latch $end" in back
    assert "$var wire 1 ! u_qgate0.GCLK $end" in back
    assert "u_gate_latch" not in back and "u_qgate0_GCLK" not in back
    with pytest.raises(gate_sim.GateError, match="no scope and no variable"):
        gate_sim.redotted_vcd(dump.replace("u_gate_latch", "other"), changed)
