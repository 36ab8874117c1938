import os
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from make_read_cases import CLEAN_LOG, VDD, at, wave  # noqa: E402


def write_case(name, columns, q, fs):
    waves = dict(columns)
    ts = sorted(set(x for t, _ in waves.values() for x in t))
    d = os.path.join(HERE, name)
    os.makedirs(d, exist_ok=True)
    shutil.copyfile(CLEAN_LOG, os.path.join(d, "run.log"))
    with open(os.path.join(d, "read_wave.txt"), "w") as f:
        f.write(" time " + " ".join(waves) + "\n")
        for x in ts:
            f.write(" ".join(f"{y:.10e}" for y in [x] + [at(*w, x) for w in waves.values()]) + "\n")
    with open(os.path.join(d, "read_summary.txt"), "w") as f:
        f.write(f"vdd {VDD}\n")
        f.write(f"tend {ts[-1]} {ts[-1]}\n")
        for k in range(64):
            f.write(f"q {k} {q[k]}\n")
        for k in range(64):
            f.write(f"fs {k} {fs[k][0]} {fs[k][1]}\n")


def read_b_case():
    """read_b_ok: PD falls at 200 ns, rises in bit 2, falls again and rises after READY.

    SA_Q is high in the first 100 ns of each power-down, which is not judged, then rests at
    0.3 V with a bump to 0.35 V in the first and at 0.12 V in the second: 350 mV.
    """
    end = 10.23e-6
    pd = wave([(200e-9, 0), (1.73e-6, 1), (1.93e-6, 0), (9.63e-6, 1)], end, start=1)
    ready = wave([(9.6e-6, 1), (9.634e-6, 0)], end)
    dis = wave([(0.5e-6, 1), (1.51e-6, 0), (1.6e-6, 1), (1.603e-6, 0), (1.731e-6, 1),
                (3.21e-6, 0), (3.3e-6, 1), (3.307e-6, 0), (3.4e-6, 1), (3.41e-6, 0),
                (9.6e-6, 1)], end)
    first = [(1.548e-6, 1), (1.595e-6, 0), (1.648e-6, 1), (1.695e-6, 0)]
    full = [e for k in range(64) for e in ((3.248e-6 + k * 1e-7, 1), (3.295e-6 + k * 1e-7, 0))]
    stb = wave(first + full, end)
    rbl = ([0.0, 3.33e-6, 3.33e-6 + 1e-12, 3.36e-6, 3.36e-6 + 1e-12, end],
           [0.2, 0.2, 0.205, 0.205, 0.2, 0.2])
    vref = ([0.0, end], [0.2, 0.2])
    sa_q = ([0.0, 1.70e-6, 1.701e-6, 1.80e-6, 1.801e-6, 1.88e-6, 1.91e-6, 3.5e-6, 3.501e-6, 3.6e-6,
             3.601e-6, 9.70e-6, 9.701e-6, end],
            [0.0, 0.0, VDD, VDD, 0.3, 0.35, 0.3, 0.3, VDD, VDD, 0.0, VDD, 0.12, 0.12])
    q = {k: VDD if k % 2 else 0.0 for k in range(64)}
    fs = {k: (0.1, -0.02) for k in range(64)}
    fs[40] = (0.05, -0.29)
    write_case("read_b_ok", [("pd", pd), ("ready", ready), ("dis", dis), ("sa_clk", stb),
                             ("rbl", rbl), ("vrefc", vref), ("sa_q", sa_q)], q, fs)


def pd_cases():
    """pd_ok: PD rises 2.4 ns into a column gap. pd_garbled: the same without READY."""
    end = 2.903e-6
    pd = wave([(200e-9, 0), (1.903e-6, 1)], end, start=1)
    ready = ([0.0, end], [0.0, 0.0])
    dis = wave([(0.5e-6, 1), (1.51e-6, 0), (1.6e-6, 1), (1.607e-6, 0), (1.7e-6, 1),
                (1.707e-6, 0), (1.8e-6, 1), (1.807e-6, 0), (1.9006e-6, 1)], end)
    stb = wave([e for k in range(4) for e in ((1.548e-6 + k * 1e-7, 1), (1.595e-6 + k * 1e-7, 0))],
               end)
    q = {k: 0.0 for k in range(64)}
    fs = {k: (0.2, -0.05) for k in range(64)}
    fs[12] = (0.285, -0.1)
    cols = [("pd", pd), ("ready", ready), ("dis", dis), ("sa_clk", stb)]
    write_case("pd_ok", cols, q, fs)
    write_case("pd_garbled", [c for c in cols if c[0] != "ready"], q, fs)


if __name__ == "__main__":
    read_b_case()
    pd_cases()
