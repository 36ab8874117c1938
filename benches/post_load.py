"""usage: python3 benches/post_load.py [RUN_FOLDER]"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import flow  # noqa: E402
import numbr_meas as m  # noqa: E402

# The deck and the gate-level bench must span the same load: both start at PD falling and
# end at READY rising, a few routed gate delays apart. A settle wait or clock that differs
# between them moves the end by whole cycles.
WINDOW_TOLERANCE_US = 0.005
DUMPED = re.compile(r"load: dumped ([0-9.]+) ns from ([0-9.]+) ns, MR ([01]{2})")


def analog_figures(text):
    """VDD current and load time of the deck, from its log."""
    figures = m.read_figures(text, ["idd_vdd_ua", "t_load_us"])
    if figures["idd_vdd_ua"] <= 0 or figures["t_load_us"] <= 0:
        raise m.MeasureError(f"the deck gives {figures['idd_vdd_ua']} uA over {figures['t_load_us']} us")
    return figures


def read_mode(text):
    """The deck's parameter mr (signoff passes it as SIGNOFF_MR, 0 when unset): 0 to 3."""
    try:
        value = float(text)
    except ValueError:
        raise m.MeasureError(f"read mode {text!r} is no number")
    if value not in (0, 1, 2, 3):
        raise m.MeasureError(f"read mode {text!r} is none of 0, 1, 2 and 3")
    return int(value)


def dump_window_us(log, mode=0):
    """Length of the gate-level load dump, from its bench's log, which must be of the mode."""
    found = DUMPED.findall(log)
    if len(found) != 1:
        raise m.MeasureError(f"the load bench's log has {len(found)} lines 'load: dumped ... ns'")
    if int(found[0][2], 2) != mode:
        raise m.MeasureError(f"the gate-level load ran with MR {found[0][2]}, the deck in mode {mode}")
    return float(found[0][0]) * 1e-3


def same_window(deck_us, dump_us):
    if abs(deck_us - dump_us) > WINDOW_TOLERANCE_US:
        raise m.MeasureError(f"the deck's load takes {deck_us:.4f} us and the gate-level one "
                             f"{dump_us:.4f} us, so they are not the same load")


def load_current_ua(vdd_ua, vddd_ua):
    """Row 5's figure: both supplies over the same load. A sequencer drawing nothing ran no load."""
    if not vddd_ua > 0:
        raise m.MeasureError(f"the sequencer draws {vddd_ua} uA over the load")
    return vdd_ua + vddd_ua


def vddd_current_ua(run, mode):
    """VDDD current of the routed sequencer over one load: its own dump, typical Liberty."""
    settings = flow.flow_settings(os.path.abspath(flow.WORK))
    results = settings["RESULTS_DIR"][0]
    flow.check_current(results)
    libraries = settings["TYP_LIB_FILES"]
    folder = os.path.join(run, "vddd")
    vcd, log = flow.gate_dump(libraries, results, folder, flow.LOAD_DUMP, [f"+mr={mode}"])
    figures = flow.run_sta(libraries, results, folder, vcd, flow.LOAD_DUMP)
    volts = flow.liberty_voltage(flow.read_text(libraries[0]))
    return flow.dump_current_ua(figures, volts, "load"), dump_window_us(log, mode)


def main(argv):
    if len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    run = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not run:
        print("post_load: no run folder (give one, or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    run = os.path.abspath(run)
    try:
        mode = read_mode(os.environ.get("SIGNOFF_MR", "0"))
        analog = analog_figures(m.check_log(os.path.join(run, "run.log")))
        vddd, window = vddd_current_ua(run, mode)
        same_window(analog["t_load_us"], window)
        total = load_current_ua(analog["idd_vdd_ua"], vddd)
    except (m.MeasureError, flow.FlowError) as error:
        print(f"post_load: {error}", file=sys.stderr)
        return 1

    print(f"post_load: VDDD from the routed sequencer's own dump over {window:.4f} us, "
          "OpenSTA at the typical Liberty (1.2 V, 25 C)")
    print(f"idd_vddd_ua = {vddd:.2f}")
    print(f"idd_ua = {total:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
