import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import seq  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SDF_SCRIPT = os.path.join(ROOT, "flow", "sdf.tcl")
ANNOTATOR = ("numbr_seq_gate", "tb/numbr_seq_gate.sv")
SDF_MESSAGE = re.compile(r"SDF (ERROR|WARNING)")


class GateError(Exception):
    pass


# SDF FOR ICARUS

def groups(text, start=0):
    """(begin, end) of each top-level parenthesised group in text[start:], end exclusive."""
    found, depth, begin = [], 0, None
    for index in range(start, len(text)):
        char = text[index]
        if char == "(":
            if depth == 0:
                begin = index
            depth += 1
        elif char == ")":
            depth -= 1
            if depth < 0:
                raise GateError(f"SDF: unbalanced ')' at character {index}")
            if depth == 0:
                found.append((begin, index + 1))
    if depth:
        raise GateError("SDF: a group is not closed (cut short)")
    return found


def keyword(group):
    match = re.match(r"\(\s*([A-Za-z_]+)", group)
    return match.group(1).upper() if match else ""


def children(group):
    """The groups directly inside one group, as strings."""
    inner = group[1:-1]
    return [inner[begin:end] for begin, end in groups(inner)]


def iopath_pins(group):
    words = group.strip("()").split()
    return tuple(words[1:3])


def sdf_for_icarus(text):
    """The routed SDF as Icarus reads it.

    Icarus stops at OpenSTA's COND expressions, takes no timing checks and warns on the
    header's operating point. Each COND entry whose arc also has an unconditional entry
    is dropped, any other is kept as a plain IOPATH (the first of its arc), and the
    TIMINGCHECK blocks and the header's VOLTAGE, PROCESS and TEMPERATURE go.
    """
    top = groups(text)
    if len(top) != 1 or keyword(text[top[0][0]:top[0][1]]) != "DELAYFILE":
        raise GateError("SDF: no single DELAYFILE")
    kept, cells = [], 0
    for item in children(text[top[0][0]:top[0][1]]):
        name = keyword(item)
        if name in ("VOLTAGE", "PROCESS", "TEMPERATURE"):
            continue
        if name == "CELL":
            item = cell_for_icarus(item)
            cells += 1
        kept.append(item)
    if not cells:
        raise GateError("SDF: no CELL")
    return "(DELAYFILE\n " + "\n ".join(kept) + "\n)\n"


def cell_for_icarus(cell):
    parts = []
    for item in children(cell):
        name = keyword(item)
        if name == "TIMINGCHECK":
            continue
        if name == "DELAY":
            item = delay_for_icarus(item)
        parts.append(item)
    return "(CELL\n  " + "\n  ".join(parts) + ")"


def delay_for_icarus(delay):
    blocks = []
    for block in children(delay):
        entries = children(block)
        plain = {iopath_pins(entry) for entry in entries if keyword(entry) == "IOPATH"}
        kept = []
        for entry in entries:
            if keyword(entry) == "COND":
                paths = [inner for inner in children(entry) if keyword(inner) == "IOPATH"]
                if len(paths) != 1:
                    raise GateError(f"SDF: COND without one IOPATH: {entry[:60]!r}")
                pins = iopath_pins(paths[0])
                if pins in plain:
                    continue
                plain.add(pins)
                entry = paths[0]
            kept.append(entry)
        blocks.append(f"({keyword(block)}\n    " + "\n    ".join(kept) + ")")
    return "(DELAY\n   " + "\n   ".join(blocks) + ")"


# NAMES
# Flattening names the gate's cell \u_gate.latch, and Icarus's SDF reader takes the dot
# for a level of hierarchy even when escaped. Both copies name it u_gate_latch instead.

ESCAPED = re.compile(r"\\(\S+)(?=\s)")


def undotted_netlist(text):
    """The netlist with '.' as '_' inside escaped names, and the names so changed."""
    changed = {}

    def undot(match):
        name = match.group(1)
        if "." not in name:
            return match.group(0)
        changed[name] = name.replace(".", "_")
        return "\\" + changed[name]

    taken = set(re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", text)) | set(ESCAPED.findall(text))
    text = ESCAPED.sub(undot, text)
    for name in changed.values():
        if name in taken:
            raise GateError(f"netlist: {name} is taken")
    return text, changed


def undotted_sdf(text, changed):
    for name, plain in changed.items():
        escaped = re.sub(r"([^A-Za-z0-9_])", r"\\\1", name)
        text = text.replace(escaped, plain)
    if "\\." in text:
        raise GateError("SDF: an escaped '.' is left in a name that the netlist lacks")
    return text


def redotted_vcd(text, changed):
    """A dump of the undotted netlist with each changed instance and net under its flow name again."""
    for name, plain in changed.items():
        declaration = re.compile(r"^(\$scope module |\$var \S+ \d+ \S+ )" + re.escape(plain)
                                 + r"( \$end|\s*\[)", re.MULTILINE)
        text, count = declaration.subn(lambda match: match.group(1) + name + match.group(2), text)
        if not count:
            raise GateError(f"VCD: {plain} names no scope and no variable")
    return text


# SIMULATION

def prepare_netlist(results, folder):
    """The flow's final netlist copied into folder, names undotted: (path, names changed)."""
    try:
        with open(os.path.join(results, "6_final.v")) as handle:
            text, changed = undotted_netlist(handle.read())
    except OSError as error:
        raise GateError(f"cannot read the final netlist: {error.strerror}")
    netlist = os.path.join(folder, "6_final.v")
    with open(netlist, "w") as handle:
        handle.write(text)
    return netlist, changed


def write_sdf(libraries, results, sdc, target, changed):
    """OpenSTA's SDF of the routed netlist at the given Liberty, then its copy for Icarus."""
    env = dict(os.environ, STA_LIB=" ".join(libraries), STA_RESULTS=results, STA_SDC=sdc,
               STA_SDF=target)
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", SDF_SCRIPT],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    with open(target + ".log", "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or not os.path.isfile(target):
        raise GateError(f"OpenSTA wrote no SDF ({run.returncode}): {(run.stdout + run.stderr).strip()[-300:]}")
    with open(target) as handle:
        text = undotted_sdf(sdf_for_icarus(handle.read()), changed)
    with open(target + ".icarus", "w") as handle:
        handle.write(text)
    return target + ".icarus"


def compile_gate(folder, top, sources, netlist, sdf, scope, defines=()):
    """A bench on the netlist with its delays: the annotator is a second top level."""
    target = os.path.join(folder, top + ".vvp")
    command = (["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-I", "tb", "-I", "rtl",
                f'-DSEQ_SDF="{sdf}"', f"-DSEQ_SCOPE={scope}"] + [f"-D{d}" for d in defines]
               + ["-s", top, "-s", ANNOTATOR[0], "-o", target] + list(sources)
               + [ANNOTATOR[1], netlist] + seq.kit_cells())
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, top + ".compile.log"), "w") as handle:
        handle.write(done.stdout)
    if done.returncode != 0 or not os.path.isfile(target):
        raise GateError(f"{top} on the netlist did not compile (iverilog exit {done.returncode})")
    return target


def sdf_trouble(text):
    """Icarus's complaints about the annotation, which void a run."""
    return [line.strip() for line in text.splitlines() if SDF_MESSAGE.search(line)]
