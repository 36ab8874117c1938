"""usage: python3 benches/post_pd_load.py [RUN_FOLDER]"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numbr_meas as m  # noqa: E402


def main(argv):
    if len(argv) > 2:
        print(__doc__, file=sys.stderr)
        return 2
    run = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not run:
        print("post_pd_load: no run folder (give one, or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        m.check_log(os.path.join(run, "run.log"))
        vdd, _, fs = m.read_summary(os.path.join(run, "read_summary.txt"))
        w = m.read_table(os.path.join(run, "read_wave.txt"))
        for col in ("pd", "ready", "dis", "sa_clk"):
            if col not in w:
                raise m.MeasureError(f"read_wave.txt has no column {col}")
        t = w["time"]
        peak = m.vfuse_peak(fs)
        fall = m.ready_fall_ns(t, w["pd"], w["ready"], vdd)
        pd_rise = m.crossings(t, w["pd"], vdd / 2, "rise")[0]
    except m.MeasureError as e:
        print(f"post_pd_load: {e}", file=sys.stderr)
        return 1

    # where PD landed, for the log
    site = max(fs, key=lambda k: max(abs(x) for x in fs[k]))
    dis_rise = [x for x in m.crossings(t, w["dis"], vdd / 2, "rise") if x <= pd_rise]
    strobes = [x for x in m.crossings(t, w["sa_clk"], vdd / 2, "rise") if x <= pd_rise + 2e-9]
    dis_high = m.sample(t, w["dis"], pd_rise) > vdd / 2
    print(f"PD rises at {pd_rise * 1e9:.2f} ns, DIS {'high' if dis_high else 'low'} there")
    if dis_rise:
        print(f"last DIS rise before it: {dis_rise[-1] * 1e9:.2f} ns")
    if strobes:
        print(f"last strobe: {strobes[-1] * 1e9:.2f} ns")
    print(f"peak at site {site}: max {fs[site][0]:.4f} V, min {fs[site][1]:.4f} V")
    print(f"vfuse_peak_v = {peak:.4f}")
    print(f"ready_fall_ns = {fall:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
