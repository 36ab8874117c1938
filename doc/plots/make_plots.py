#!/usr/bin/env python3
"""usage: python3 doc/plots/make_plots.py RUN (the out folder of signoff run signoff/numbr.toml)"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))
import numbr_meas as m  # noqa: E402


SOURCE = "schematic, drawn blocks extracted"


def load_wave(path):
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"make_plots: {path}: expected {len(names)} columns")
    return {n: data[:, i] for i, n in enumerate(names)}


def load_fs(path):
    sites = {}
    with open(path) as f:
        for line in f:
            p = line.split()
            if p and p[0] == "fs":
                sites[int(p[1])] = (float(p[2]), float(p[3]))
    if sorted(sites) != list(range(64)):
        raise SystemExit(f"make_plots: {path}: expected fs lines for sites 0 to 63")
    return sites


def plot_read(run, out):
    w = load_wave(os.path.join(run, "read_wave.txt"))
    for n in ("time", "pd", "ready", "sa_clk", "dis", "rbl", "vrefc"):
        if n not in w:
            raise SystemExit(f"make_plots: read_wave.txt has no column {n}")
    t = w["time"] * 1e6
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 5), dpi=90)
    a1.plot(t, w["pd"], label="PD")
    a1.plot(t, w["ready"], label="READY")
    a1.set_xlabel("time (us)")
    a1.set_ylabel("V")
    a1.set_title(f"read, pattern A, tt ({SOURCE}): PD release to READY", fontsize=9)
    a1.legend(loc="center right")
    # the first bits: from just before the first strobe, 650 ns
    first = t[np.argmax(w["sa_clk"] > 0.5 * w["sa_clk"].max())] - 0.1
    m = (t > first) & (t < first + 0.65)
    a2.plot(t[m], w["sa_clk"][m] * 0.25, label="SA_CLK / 4")
    a2.plot(t[m], w["dis"][m] * 0.25, label="DIS / 4")
    a2.plot(t[m], w["rbl"][m], label="RBL")
    a2.plot(t[m], w["vrefc"][m], "--", label="VREF")
    a2.set_xlabel("time (us)")
    a2.set_ylabel("V")
    a2.set_title("first bits: gap (DIS high), RBL to VREF from below, strobe")
    a2.legend(loc="upper right", fontsize=7)
    fig.tight_layout()
    fig.savefig(out)


def plot_fs(run, out):
    s = load_fs(os.path.join(run, "read_summary.txt"))
    k = np.arange(64)
    hi = np.array([s[i][0] for i in k])
    lo = np.array([s[i][1] for i in k])
    fig, ax = plt.subplots(figsize=(7, 3), dpi=90)
    ax.bar(k, hi, color="tab:red", label="max V(FS[k])")
    ax.bar(k, lo, color="tab:blue", label="min V(FS[k])")
    for y in (0.25, -0.25):
        ax.axhline(y, color="k", ls=":", lw=1)
    ax.axhline(0.3, color="k", lw=1)
    ax.set_xlabel("fuse site k")
    ax.set_ylabel("V")
    ax.set_title(f"read, pattern A, ff_hot ({SOURCE})\nfuse node extremes (limit 0.3 V)", fontsize=9)
    ax.legend(loc="lower right", fontsize=7)
    fig.tight_layout()
    fig.savefig(out)


def figures(path, names):
    with open(path) as f:
        return m.read_figures(f.read(), names)


def plot_threshold(run, out):
    names = ["rth_intact_ohm", "rth_open_ohm", "rth_static_ohm", "rth_model_ohm"]
    rows = [figures(os.path.join(run, "threshold", c, "command.log"), names) for c in CORNERS]
    x = np.arange(len(CORNERS))
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    ax.plot(x, [r["rth_intact_ohm"] for r in rows], "o", label="strobed, intact bit before")
    ax.plot(x, [r["rth_open_ohm"] for r in rows], "s", mfc="none", label="strobed, open bit before")
    ax.plot(x, [r["rth_static_ohm"] for r in rows], "_", ms=14, label="static, V(SN) = V(PG)")
    ax.plot(x, [r["rth_model_ohm"] for r in rows], "x", label="model")
    ax.axhspan(1400, 2800, color="g", alpha=0.08, label="specified 1.4 to 2.8 kohm")
    ax.set_xticks(x, CORNERS)
    ax.set_ylim(1300, 2900)
    ax.set_ylabel("read threshold (ohm)")
    ax.set_title(f"Read threshold over corners ({SOURCE})", fontsize=9)
    ax.legend(fontsize=7, loc="upper left")
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)


def plot_mirror(run, out):
    spec = os.path.join(run, "mirror")
    ratios = [figures(os.path.join(spec, f"tt_sample_{n}", "run.log"), ["ratio"])["ratio"]
              for n in range(1, 31)]
    fig, ax = plt.subplots(figsize=(6.4, 3.2))
    ax.hist(ratios, bins=12, color="tab:blue")
    sd = np.std(ratios, ddof=1) / np.mean(ratios)
    ax.set_xlabel("mirror ratio OUT / REF")
    ax.set_ylabel("samples")
    ax.set_title(f"Mirror ratio, 30 samples at tt, core extracted (sigma {100 * sd:.3f} %)", fontsize=9)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    run = os.path.join(argv[1], "spec")
    plot_read(os.path.join(run, "read", "tt"), os.path.join(HERE, "read_tt.png"))
    plot_fs(os.path.join(run, "read", "ff_hot"), os.path.join(HERE, "fs_ff_hot.png"))
    plot_threshold(run, os.path.join(HERE, "threshold.png"))
    plot_mirror(run, os.path.join(HERE, "mirror_ratio.png"))


if __name__ == "__main__":
    main(sys.argv)
