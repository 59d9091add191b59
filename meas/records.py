# ==============================================================================================
# records.py: long records on the fitted model, and its plots
# ==============================================================================================
"""Long records on the driver model of one corner (PRBS15 at 16 and 25 Gb/s), and its plots.

usage: python3 meas/records.py RUN --png-dir DIR   (RUN: the model bench's run folder of one corner)
"""
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import eye  # noqa: E402
import model  # noqa: E402
import rawfile  # noqa: E402
import sparam  # noqa: E402
from figures import MeasError, print_figures, run  # noqa: E402

RATES = (16e9, 25e9)
R_LOAD = 25.0       # a side's signal current sees 50 ohm back termination || 50 ohm load


def card(folder):
    """{parameter: value} of the fitted model card in RUN/model.inc."""
    text = open(os.path.join(folder, "model.inc")).read()
    m = re.search(r"^\.model ms_driver_fit ms_driver (.*)$", text, re.M)
    if not m:
        raise MeasError(f"{folder}/model.inc holds no ms_driver_fit card")
    return {k: float(v) for k, v in re.findall(r"(\w+)=(\S+)", m[1])}


def plot_density_eye(t, d, a, rate, path):
    """Eye of every checked bit as a density: two bits of p - n about each sampling instant."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ui = a["ui"]
    x = np.linspace(-ui, ui, 129)
    y = eye.sample(t, d, a["ts"][a["use"]][:, None] + x[None, :])
    top = 1.1 * np.abs(y).max()
    hist, _, _ = np.histogram2d(np.broadcast_to(x, y.shape).ravel(), y.ravel(),
                                bins=(128, 160), range=((-ui, ui), (-top, top)))
    fig, ax = plt.subplots(figsize=(5, 3.5), dpi=80)
    ax.imshow(np.log1p(hist.T), origin="lower", aspect="auto", cmap="Blues",
              extent=(-ui * 1e12, ui * 1e12, -top, top))
    ax.axvline(0, color="k", lw=0.6)
    ax.set_xlabel("time from sampling instant (ps)")
    ax.set_ylabel("p - n (V)")
    ax.set_title(f"model, PRBS15 at {rate / 1e9:.0f} Gb/s, {int(a['use'].sum())} bits")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_sdd21(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.5), dpi=80)
    for raw, label, style in (("ac.raw", "transistors (extracted gain cells)", "-"),
                              ("model_ac.raw", "model", "--")):
        f, s = sparam.read_s4(os.path.join(folder, raw))
        ax.semilogx(f / 1e9, sparam.db(sparam.mixed_mode(f, s)[:, 1, 0]), style, label=label)
    ax.set_xlim(0.1, 40)
    ax.set_ylim(-10, 15)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|Sdd21| (dB)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_transfer(folder, p, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    vecs = rawfile.read_raw(os.path.join(folder, "transfer.raw"))
    v = np.real(rawfile.vector(vecs, "vpin", "transfer.raw"))
    i = np.real(rawfile.vector(vecs, "idiff", "transfer.raw"))
    g, isat, vos, _ = model.fit_tanh(v, i)
    x = np.linspace(v.min(), v.max(), 200)
    fig, ax = plt.subplots(figsize=(5, 3.5), dpi=80)
    ax.plot(v, i * 1e3, "o", ms=3, label="transistors (DC sweep)")
    ax.plot(x, isat * np.tanh(g * (x + vos) / isat) * 1e3, label=f"tanh fit, knee {p['vknee'] * 1e3:.0f} mV")
    ax.set_xlabel("differential pin voltage (V)")
    ax.set_ylabel("choke-current difference (mA)")
    right = ax.secondary_yaxis("right", functions=(lambda y: y * 1e-3 * R_LOAD, lambda y: y / R_LOAD * 1e3))
    right.set_ylabel("into 2 x 50 ohm, DC (V)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0], allow_abbrev=False)
    ap.add_argument("run")
    ap.add_argument("--png-dir", required=True)
    o = ap.parse_args()
    p = card(o.run)
    os.makedirs(o.png_dir, exist_ok=True)
    figs = {}
    for rate in RATES:
        tag = f"eye{rate / 1e9:.0f}g"
        res, (t, d, a) = model.run_eye(o.run, rate, model.EYE_BITS, f"records_{tag}")
        plot_density_eye(t, d, a, rate, os.path.join(o.png_dir, f"model_{tag}.png"))
        figs[f"{tag}_height_v"] = res["eye_height_v"]
        figs[f"{tag}_swing_vpp"] = res["swing_vpp"]
        figs[f"{tag}_open_pct"] = 100 * res["eye_height_v"] / res["swing_vpp"]
        figs[f"{tag}_bit_errors"] = res["bit_errors"]
    plot_sdd21(o.run, os.path.join(o.png_dir, "model_sdd21.png"))
    plot_transfer(o.run, p, os.path.join(o.png_dir, "model_transfer.png"))
    print_figures(figs)


if __name__ == "__main__":
    run(main)
