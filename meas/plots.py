# ==============================================================================================
# plots.py: the datasheet's curves from a sign-off run
# ==============================================================================================
"""The datasheet's main curves, from the benches' raw files and spec/values.csv of a sign-off run.

usage: python3 meas/plots.py SPEC --bits build/stim/prbs16g.bits --png-dir doc
"""
import argparse
import csv
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import eye  # noqa: E402
import rawfile  # noqa: E402
import sparam  # noqa: E402
import stress  # noqa: E402
from figures import MeasError, run  # noqa: E402

CORNERS = ("tt", "slow", "slow_cold", "fast", "fast_hot")
RUN_ONES = (8.9375e-9, 16.9375e-9)      # the 64 ones of stress64 (its post's phase 'run')
STACK = {"xmt": "Mt", "xm1p": "M1p", "xm2p": "M2p", "xm3p": "M3p"}   # the tail, then the p stack
LIMIT_LV = 1.3


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def one(pattern):
    found = sorted(glob.glob(pattern))
    if len(found) != 1:
        raise MeasError(f"{pattern}: {len(found)} matches, one expected")
    return found[0]


def values(spec):
    """{(row, where): value} of spec/values.csv."""
    path = os.path.join(spec, "values.csv")
    out = {}
    with open(path, newline="") as fh:
        for r in csv.DictReader(fh):
            out[(r["row"], r["where"])] = float(r["value"])
    if not out:
        raise MeasError(f"{path} holds no values")
    return out


def figures_of(path):
    """'name = value' lines of a post.log as {name: float}."""
    out = {}
    for line in open(path):
        name, sep, value = line.partition(" = ")
        if sep:
            out[name.strip()] = float(value)
    return out


def plot_sdd21(spec, path):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(5, 3.5), dpi=80)
    for corner in CORNERS:
        f, s = sparam.read_s4(one(os.path.join(spec, "ac", corner, "ac.raw")))
        ax.semilogx(f / 1e9, sparam.db(sparam.mixed_mode(f, s)[:, 1, 0]), label=corner)
    ax.axhline(10, color="k", lw=0.6, ls=":")
    ax.set_xlim(0.1, 30)
    ax.set_ylim(-10, 15)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|Sdd21| (dB)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_eye_slow(spec, bits_path, path):
    raw = one(os.path.join(spec, "prbs16g", "slow", "prbs16g.raw"))
    t, d = eye.load_diff(raw, "v(op)", "v(on)")
    bits = eye.read_bits(bits_path)
    a = eye.align(t, d, bits, 16e9, 1e-9, 3e-9)
    eye.plot_eye(t, d, a, path)
    return eye.eye_figures(bits, a)


def plot_stress(spec, vals, path):
    worst = max(((v, where) for (row, where), v in vals.items() if row == "stress_64_ones"),
                default=None)
    if worst is None:
        raise MeasError("values.csv has no stress_64_ones value")
    folder = one(os.path.join(spec, "stress64", worst[1].replace(" ", "_").replace("=", "_")))
    vecs = rawfile.read_raw(os.path.join(folder, "stress64.raw"))
    t = np.real(rawfile.vector(vecs, "time", "stress64.raw"))
    devs = {name.split(".")[-2]: (d, g, s) for name, d, g, s, b, kind, pol in
            stress.devices(os.path.join(folder, "listing.txt"))
            if ".xcell1." in name and kind == "lv"}
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(5, 3.5), dpi=80)
    for key, label in STACK.items():
        if key not in devs:
            raise MeasError(f"{folder}: no {key} in the first gain cell's listing")
        d, g, s = (np.real(rawfile.vector(vecs, f"v({n})", "stress64.raw")) if n != "0"
                   else np.zeros_like(t) for n in devs[key])
        worst_pair = np.max(np.abs([g - s, g - d, d - s]), axis=0)
        ax.plot(t * 1e9, worst_pair, label=label)
    ax.axhline(LIMIT_LV, color="k", lw=0.8, ls="--")
    ax.axvspan(RUN_ONES[0] * 1e9, RUN_ONES[1] * 1e9, color="0.9")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("largest |Vgs|, |Vgd|, |Vds| (V)")
    ax.set_title(f"first gain cell, p side, {worst[1]}")
    ax.legend(fontsize=8)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return worst


def plot_testpin(spec, path):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(5, 3.5), dpi=80)
    top = 0.0
    for corner in CORNERS:
        figs = figures_of(one(os.path.join(spec, "testpin", corner, "post.log")))
        k = sorted(int(n.split("_")[1]) for n in figs if n.startswith("swing_") and n.endswith("_vpp")
                   and n.split("_")[1].isdigit())
        if not k:
            raise MeasError(f"testpin {corner}: no swing figures in post.log")
        sw = [figs[f"swing_{i}_vpp"] for i in k]
        rd = [figs[f"reading_{i}_vpp"] for i in k]
        ax.plot(sw, rd, "o-", ms=4, label=corner)
        top = max(top, *sw, *rd)
    x = np.linspace(0, 1.1 * top, 10)
    ax.plot(x, x, "k", lw=0.6)
    ax.fill_between(x, 0.9 * x, 1.1 * x, color="0.9")
    ax.set_xlabel("true output swing (Vpp)")
    ax.set_ylabel("test-pin reading (Vpp)")
    ax.legend(fontsize=8)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def trim_table(path):
    """Codes -31 to 31 and the gate differential (mV) of trim_sweep's wrdata file."""
    rows = []
    for n, line in enumerate(open(path), 1):
        if not line.strip():
            continue
        try:
            code, vg = (float(x) for x in line.split())
        except ValueError:
            raise MeasError(f"{path}:{n}: not a code and a value: {line.strip()!r}") from None
        rows.append((code, vg))
    codes = [c for c, _ in rows]
    if codes != [float(k) for k in range(-31, 32)]:
        raise MeasError(f"{path}: {len(rows)} rows, codes -31 to 31 in order expected")
    return np.array(codes), np.array([v for _, v in rows])


def plot_trim(spec, path):
    plt = pyplot()
    fig, (ax, ax2) = plt.subplots(2, 1, figsize=(5, 4.5), dpi=80, sharex=True,
                                  gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        code, vg = trim_table(one(os.path.join(spec, "trim_sweep", corner, "trim_sweep.txt")))
        step = (vg[-1] - vg[0]) / (len(vg) - 1)
        ax.plot(code, vg - vg[31], lw=1, label=corner)
        ax2.plot(code[1:] - 0.5, np.diff(vg) / step - 1, ".-", ms=2, lw=0.6, label=corner)
    ax.set_ylabel("gate differential (mV)")
    ax.legend(fontsize=8)
    ax.grid(True, lw=0.3)
    ax2.set_xlabel("trim code")
    ax2.set_ylabel("DNL (steps)")
    ax2.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0], allow_abbrev=False)
    ap.add_argument("spec")
    ap.add_argument("--bits", required=True, help="prbs16g's .bits file")
    ap.add_argument("--png-dir", required=True)
    o = ap.parse_args()
    vals = values(o.spec)
    os.makedirs(o.png_dir, exist_ok=True)
    plot_sdd21(o.spec, os.path.join(o.png_dir, "sdd21_corners.png"))
    e = plot_eye_slow(o.spec, o.bits, os.path.join(o.png_dir, "eye_slow.png"))
    worst = plot_stress(o.spec, vals, os.path.join(o.png_dir, "stress64.png"))
    plot_testpin(o.spec, os.path.join(o.png_dir, "testpin.png"))
    plot_trim(o.spec, os.path.join(o.png_dir, "trim.png"))
    print(f"eye at slow: {e['eye_height_v']:.3f} V high, {e['swing_vpp']:.3f} Vpp; "
          f"stress plotted at {worst[1]} ({worst[0]:.3f} V)")


if __name__ == "__main__":
    run(main)
