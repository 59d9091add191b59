# ==============================================================================================
# sparam.py: mixed-mode figures of the driver's four-port
# ==============================================================================================
"""Mixed-mode figures of an ngspice .sp run of the driver as a four-port.

usage: python3 meas/sparam.py RAW [--png PNG]
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402
from figures import MeasError, print_figures, run  # noqa: E402

F_GAIN = 1e9        # gain and common-mode gain frequency, Hz
F_MATCH = 8e9       # S11 and S22 are judged up to here, Hz


def read_s4(path):
    """(frequency in Hz, S as an array nf x 4 x 4) from an ngspice .sp raw file.

    Ports 1 inp, 2 inn, 3 outp, 4 outn, each 50 ohm. ngspice 45 writes S_ij (response at port i,
    drive at port j) as the vectors s_i_j, and the scale as a complex 'frequency'.
    """
    vecs = rawfile.read_raw(path)
    f = rawfile.vector(vecs, "frequency", path)
    if np.iscomplexobj(f):
        if np.any(f.imag != 0):
            raise MeasError(f"{path}: frequency has an imaginary part")
        f = f.real
    if len(f) < 2 or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasError(f"{path}: frequency is not positive and increasing")
    s = np.zeros((len(f), 4, 4), dtype=complex)
    for i in range(4):
        for j in range(4):
            s[:, i, j] = rawfile.vector(vecs, f"s_{i + 1}_{j + 1}", path)
    if not np.all(np.isfinite(s)):
        raise MeasError(f"{path}: S-parameters hold NaN or inf")
    return f, s


def mixed_mode(f, s, z0=50.0):
    """Mixed-mode S (nf x 4 x 4, order d1 d2 c1 c2) of the single-ended four-port.

    se2gmm(p=2) pairs consecutive ports, (1,2) and (3,4), and takes the differential wave as the
    first port of a pair minus the second, so the ngspice port order goes in as it is
    (tests/cases/sp_amp.cir checks this against the analytic answer).
    """
    import skrf
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=z0)
    net.se2gmm(p=2)
    return net.s


def db(x):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(x))


def at(f, y, f0, what):
    """y at f0, linear in log f; f0 must lie inside the data."""
    if not f[0] <= f0 <= f[-1]:
        raise MeasError(f"{what}: {f0:g} Hz is outside the data ({f[0]:g} .. {f[-1]:g} Hz)")
    return float(np.interp(np.log(f0), np.log(f), y))


def bandwidth(f, gdb, g1):
    """Lowest frequency above F_GAIN where gdb falls 3 dB below g1 (log-f interpolation)."""
    lim = g1 - 3.0
    fa, ga = F_GAIN, g1
    for fk, gk in zip(f, gdb):
        if fk <= F_GAIN:
            continue
        if gk < lim:
            x = (ga - lim) / (ga - gk)
            return float(np.exp(np.log(fa) + x * (np.log(fk) - np.log(fa))))
        fa, ga = fk, gk
    raise MeasError(f"|Sdd21| stays within 3 dB of its 1 GHz value up to {f[-1]:g} Hz")


def mu(s2):
    """Edwards-Sinsky mu of a two-port (nf x 2 x 2)."""
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    det = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        return (1 - abs(s11) ** 2) / (abs(s22 - det * np.conj(s11)) + abs(s12 * s21))


def figures(f, mm):
    sdd, scc = mm[:, :2, :2], mm[:, 2:, 2:]
    g = db(sdd[:, 1, 0])
    g1 = at(f, g, F_GAIN, "gain")
    if f[-1] < F_MATCH:
        raise MeasError(f"data end at {f[-1]:g} Hz, below {F_MATCH:g} Hz")
    band = f <= F_MATCH
    s11 = max(db(sdd[band, 0, 0]).max(), at(f, db(sdd[:, 0, 0]), F_MATCH, "S11"))
    s22 = max(db(sdd[band, 1, 1]).max(), at(f, db(sdd[:, 1, 1]), F_MATCH, "S22"))
    return {"gain_1g_db": g1,
            "bw_3db_ghz": bandwidth(f, g, g1) / 1e9,
            "mu_min": float(mu(sdd).min()),
            "s11_max_db": float(s11),
            "s22_max_db": float(s22),
            "cm_gain_1g_db": at(f, db(scc[:, 1, 0]), F_GAIN, "common-mode gain")}


def plot(f, mm, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.5), dpi=80)
    for (i, j, name) in ((1, 0, "Sdd21"), (0, 0, "Sdd11"), (1, 1, "Sdd22")):
        ax.semilogx(f / 1e9, db(mm[:, i, j]), label=name)
    ax.semilogx(f / 1e9, db(mm[:, 3, 2]), label="Scc21", ls="--")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.set_ylim(-40, 20)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0], allow_abbrev=False)
    ap.add_argument("raw")
    ap.add_argument("--png")
    o = ap.parse_args()
    f, s = read_s4(o.raw)
    mm = mixed_mode(f, s)
    figs = figures(f, mm)
    if o.png:
        plot(f, mm, o.png)
    print_figures(figs)


if __name__ == "__main__":
    run(main)
