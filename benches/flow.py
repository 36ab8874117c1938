import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gate_sim  # noqa: E402
import numbr_meas  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "numbr_seq.sdc")
STA_SCRIPT = os.path.join(ROOT, "flow", "sta.tcl")
FLOW_INPUTS = ("rtl/numbr_seq.sv", "rtl/numbr_settle.svh", "rtl/numbr_clock_gate.sv",
               "flow/config.mk", "flow/numbr_seq.sdc", "flow/tracks.tcl", "flow/fastroute.tcl")
LIBRARIES = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "typ": "TYP_LIB_FILES"}
STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "gate_setup_ns", "gate_hold_ns",
               "constraint_warnings", "electrical_violations", "cell_area_um2",
               "core_area_um2", "die_area_um2", "unregistered_outputs",
               "address_delay_ns", "strobe_delay_ns")
# dumps of the routed netlist: name, bench, its source, the define naming its VCD
IDLE_DUMP = ("idle", "numbr_seq_idle_tb", "tb/numbr_seq_idle_tb.sv", "IDLE_VCD")
LOAD_DUMP = ("load", "numbr_seq_load_tb", "tb/numbr_seq_load_tb.sv", "LOAD_VCD")
DUMP_FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
VIOLATION_ENTRY = re.compile(r"\s+(srcs:|bbox = \(|comment)")
VIOLATION_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
NOM_VOLTAGE = re.compile(r"^\s*nom_voltage\s*:\s*([-+0-9.eE]+)\s*;", re.MULTILINE)


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


# ROUTING

def drc_count(text):
    """Violations in the detailed router's DRC report, each with its bbox."""
    count, boxed = 0, True
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not boxed:
                raise FlowError(f"DRC report: violation before line {number} has no bbox")
            count, boxed = count + 1, False
        elif count and VIOLATION_ENTRY.match(line):
            boxed = boxed or "bbox" in line
        else:
            raise FlowError(f"DRC report line {number} is no violation: {line.strip()!r}")
    if not boxed:
        raise FlowError("DRC report: the last violation has no bbox")
    return count


def logged_violations(text):
    counts = VIOLATION_COUNT.findall(text)
    if not counts:
        raise FlowError("the route log gives no violation count")
    return int(counts[-1])


def route_violations(report, log):
    count, logged = drc_count(report), logged_violations(log)
    if count != logged:
        raise FlowError(f"DRC report lists {count} violations, the route log {logged}")
    return count


# TIMING

def sta_figures(text, extra=()):
    """The 'sta NAME VALUE' lines of flow/sta.tcl, every one present and finite."""
    bad = numbr_meas.log_trouble(text)
    if bad:
        raise FlowError(f"STA log: {bad[0]!r}")
    figures = {}
    for line in text.splitlines():
        if not line.startswith("sta "):
            continue
        words = line.split()
        if len(words) != 3:
            raise FlowError(f"garbled STA line {line!r}")
        name, value = words[1], words[2]
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"garbled STA line {line!r}")
        # OpenSTA gives an unconstrained worst slack as about 1e30
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"{name} = {value}: no path was timed")
        if name in figures:
            raise FlowError(f"STA gives {name} twice")
        figures[name] = number
    missing = [name for name in STA_FIGURES + tuple(extra) if name not in figures]
    if missing:
        raise FlowError(f"STA output lacks {', '.join(missing)}")
    return figures


def setup_slack(figures):
    return min(figures["setup_slack_ns"], figures["gate_setup_ns"])


def hold_slack(figures):
    return min(figures["hold_slack_ns"], figures["gate_hold_ns"])


def worst_slack(figures):
    return min(setup_slack(figures), hold_slack(figures))


# FLOW SETTINGS

def make_variables(text):
    """'NAME: value' lines of ORFS's print- targets."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([A-Z_]+): ?(.*)", line.rstrip())
        if not match:
            raise FlowError(f"garbled flow variable line {line!r}")
        found[match.group(1)] = match.group(2).split()
    return found


def current_ua(power_w, volts):
    return power_w / volts * 1e6


# DUMPS

def dump_figures(name):
    return (f"{name}_power_w", f"{name}_annotated_pins", f"{name}_unannotated_pins")


IDLE_FIGURES = dump_figures("idle")
LOAD_FIGURES = dump_figures("load")


def dump_log(text, name="idle"):
    """Check a dump bench's log: its own checks passed, no SDF trouble, ran to $finish."""
    if not text.strip():
        raise FlowError(f"{name} bench: empty log")
    bad = gate_sim.sdf_trouble(text) + numbr_meas.log_trouble(text)
    if bad:
        raise FlowError(f"{name} bench: {bad[0]!r}")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not DUMP_FINISH.fullmatch(lines[-1]):
        raise FlowError(f"{name} bench: the log does not end at its $finish (cut short)")
    found = [line for line in lines if line.startswith(f"{name}: failures")]
    if len(found) != 1 or not re.fullmatch(rf"{name}: failures = (\d+)", found[0]):
        raise FlowError(f"{name} bench: no single line '{name}: failures = N'")
    failures = int(found[0].split()[-1])
    if failures:
        raise FlowError(f"{name} bench: {failures} failures, so the dump is not of the {name} state")


def dump_current_ua(figures, volts, name="idle"):
    """VDDD current of a dump; most pins must come from the dump itself."""
    annotated = figures[f"{name}_annotated_pins"]
    unannotated = figures[f"{name}_unannotated_pins"]
    if annotated < 100 or unannotated > 0.01 * annotated:
        raise FlowError(f"the {name} dump annotates {annotated:.0f} pins and leaves {unannotated:.0f}")
    return current_ua(figures[f"{name}_power_w"], volts)


def gate_dump(libraries, results, folder, dump=IDLE_DUMP, plusargs=()):
    """VCD of the routed netlist with routed delays in one of its dump benches, and its log."""
    name, top, source, define = dump
    os.makedirs(folder, exist_ok=True)
    try:
        netlist, changed = gate_sim.prepare_netlist(results, folder)
        sdf = gate_sim.write_sdf(libraries, results, SDC, os.path.join(folder, "6_final.sdf"), changed)
        vcd = os.path.join(folder, f"{name}.vcd")
        vvp = gate_sim.compile_gate(folder, top, [source], netlist, sdf, f"{top}.dut", [f'{define}="{vcd}"'])
    except gate_sim.GateError as error:
        raise FlowError(f"{name} bench: {error}")
    run = subprocess.run(["vvp", "-n", vvp] + list(plusargs), cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0:
        raise FlowError(f"{name} bench: vvp exit {run.returncode}")
    dump_log(log, name)
    try:
        with open(vcd) as handle:
            text = gate_sim.redotted_vcd(handle.read(), changed)
    except (OSError, gate_sim.GateError) as error:
        raise FlowError(f"{name} bench: {error}")
    with open(vcd, "w") as handle:
        handle.write(text)
    return vcd, log


def liberty_voltage(text):
    match = NOM_VOLTAGE.search(text)
    if not match:
        raise FlowError("Liberty gives no nom_voltage")
    return float(match.group(1))


def flow_settings(work):
    names = list(LIBRARIES.values()) + ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set: the kit's ORFS flow is needed")
    command = ["make", "-s", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"] + [f"print-{n}" for n in names]
    run = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if run.returncode != 0:
        raise FlowError(f"ORFS settings: {run.stderr.strip()[-500:]}")
    found = make_variables(run.stdout)
    for name in names:
        if not found.get(name):
            raise FlowError(f"ORFS gives no {name}")
    return found


def check_current(results):
    final = os.path.join(results, "6_final.odb")
    if not os.path.exists(final):
        raise FlowError(f"{final} is missing: run make flow")
    for name in FLOW_INPUTS:
        if os.path.getmtime(os.path.join(ROOT, name)) > os.path.getmtime(final):
            raise FlowError(f"{name} is newer than {final}: run make flow")


def run_sta(libraries, results, out, vcd="", dump=IDLE_DUMP):
    os.makedirs(out, exist_ok=True)
    env = dict(os.environ, STA_LIB=" ".join(libraries), STA_RESULTS=results,
               STA_SDC=SDC, STA_OUT=out, STA_VCD=vcd, STA_DUMP=dump[0], STA_VCD_SCOPE=f"{dump[1]}/dut")
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                          STA_SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True)
    with open(os.path.join(out, "sta.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"OpenSTA stopped ({run.returncode}): {(run.stdout + run.stderr).strip()[-500:]}")
    return sta_figures(run.stdout + run.stderr, dump_figures(dump[0]) if vcd else ())


def main(argv):
    work = os.path.abspath(argv[1]) if len(argv) > 1 else WORK
    out = os.environ.get("SIGNOFF_DIR") or os.path.join(work, "sta")
    try:
        if not os.path.isdir(work):
            raise FlowError(f"{work} is missing: run make flow")
        settings = flow_settings(work)
        results = settings["RESULTS_DIR"][0]
        check_current(results)
        violations = route_violations(
            read_text(os.path.join(settings["REPORTS_DIR"][0], "5_route_drc.rpt")),
            read_text(os.path.join(settings["LOG_DIR"][0], "5_2_route.log")))
        vcd, _ = gate_dump(settings["TYP_LIB_FILES"], results, os.path.join(out, "idle"))
        corners = {corner: run_sta(settings[name], results, os.path.join(out, corner),
                                   vcd if corner == "typ" else "")
                   for corner, name in LIBRARIES.items()}
        for corner, figures in corners.items():
            if figures["constraint_warnings"]:
                raise FlowError(f"check_setup lists {figures['constraint_warnings']:.0f} objects "
                                f"at {corner} (see {out}/{corner}/check_setup.txt)")
        volts = liberty_voltage(read_text(settings["TYP_LIB_FILES"][0]))
        idle = dump_current_ua(corners["typ"], volts)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner in ("slow", "fast"):
        figures = corners[corner]
        print(f"slack_{corner}_ns = {worst_slack(figures):.4f}")
        print(f"setup_slack_{corner}_ns = {setup_slack(figures):.4f}")
        print(f"hold_slack_{corner}_ns = {hold_slack(figures):.4f}")
        print(f"gate_hold_{corner}_ns = {figures['gate_hold_ns']:.4f}")
        print(f"address_delay_{corner}_ns = {figures['address_delay_ns']:.4f}")
        print(f"strobe_delay_{corner}_ns = {figures['strobe_delay_ns']:.4f}")
    print(f"electrical_violations = {max(corners[c]['electrical_violations'] for c in corners):.0f}")
    print(f"unregistered_outputs = {max(corners[c]['unregistered_outputs'] for c in corners):.0f}")
    typical = corners["typ"]
    print(f"cell_area_um2 = {typical['cell_area_um2']:.1f}")
    print(f"core_area_um2 = {typical['core_area_um2']:.1f}")
    print(f"die_area_um2 = {typical['die_area_um2']:.1f}")
    print(f"idle_current_ua = {idle:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
