# ==============================================================================================
# eye.py: eye figures of a differential transient
# ==============================================================================================
"""Eye of a differential transient: height, swing, bit errors and delay against the bits sent.

usage: python3 meas/eye.py RAW --p 'v(op)' --n 'v(on)' --bits FILE --rate 16e9 --t0 T0 --skip TS [--png PNG]
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402
from figures import MeasError, print_figures, run  # noqa: E402

NPHASE = 64         # sampling phases a bit
MAXLAG = 64         # integer lags searched, bits
MINBITS = 32        # fewest bits a lag's correlation may rest on


def load_diff(path, pname, nname):
    """(time, p - n) from a transient raw file, checked."""
    vecs = rawfile.read_raw(path)
    t = rawfile.real_vector(vecs, "time", path)
    d = rawfile.real_vector(vecs, pname, path) - rawfile.real_vector(vecs, nname, path)
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise MeasError(f"{path}: time is not increasing")
    if not np.all(np.isfinite(d)):
        raise MeasError(f"{path}: {pname} - {nname} holds NaN or inf")
    return t, d


def read_bits(path):
    """The bits of a .bits file: '#' comment lines and one line of 0/1 characters."""
    with open(path) as fh:
        lines = [s.strip() for s in fh if s.strip() and not s.lstrip().startswith("#")]
    if len(lines) != 1 or not lines[0] or set(lines[0]) - set("01"):
        raise MeasError(f"{path}: expected one line of 0/1 characters")
    return np.array([int(c) for c in lines[0]])


def sample(t, d, times):
    """d at the given times (linear interpolation); NaN outside the simulated span."""
    y = np.interp(times, t, d)
    y[(times < t[0]) | (times > t[-1])] = np.nan
    return y


def align(t, d, bits, rate, t0, tmin, tmax=None):
    """Lag, phase and samples of the output against the bits sent from t0.

    The signal is p - n, and bit i is sent from t0 + i/rate. Only bit slots and sample times
    inside [tmin, tmax] are used (tmax: end of the data).
    Returns a dict: lag (bits), phase (0..NPHASE-1), polarity (+1/-1), delay (s, sample instant
    minus the centre of the bit sent), ts (sample time of each bit), y (p - n there), use (bits
    that count).
    """
    if not rate > 0:
        raise MeasError(f"bit rate must be > 0, got {rate}")
    ui = 1.0 / rate
    tmax = t[-1] if tmax is None else min(tmax, t[-1])
    nb = len(bits)
    s = 2.0 * bits - 1.0
    frac = np.arange(NPHASE) / NPHASE
    slot = np.arange(nb + MAXLAG + 2)
    grid = t0 + (slot[:, None] + frac[None, :]) * ui             # slots x phases
    ygrid = sample(t, d, grid)
    inside = (t0 + slot * ui >= tmin) & (t0 + (slot + 1) * ui <= tmax)
    ybar = np.where(inside, ygrid.mean(axis=1), np.nan)          # bit-averaged output

    # lag: the bit-averaged output's largest |correlation| with the +-1 bits
    best = None
    for lag in range(MAXLAG + 1):
        yl = ybar[lag:lag + nb]
        ok = np.isfinite(yl)
        if ok.sum() < MINBITS:
            continue
        c = np.mean(s[ok] * (yl[ok] - yl[ok].mean()))
        if best is None or abs(c) > abs(best[1]):
            best = (lag, c)
    if best is None:
        raise MeasError(f"fewer than {MINBITS} bits inside {tmin:g} .. {tmax:g} s for any lag")
    lag, c = best
    if c == 0:
        raise MeasError("output does not correlate with the bits sent")
    pol = 1.0 if c > 0 else -1.0

    # phase: offsets m/NPHASE bits over the correlated slot and its neighbours, so that an
    # eye centred near a slot edge is not cut in two
    ms = np.arange(max(0, lag - 1) * NPHASE, (lag + 2) * NPHASE)
    ts_all = t0 + (np.arange(nb)[:, None] + ms[None, :] / NPHASE) * ui     # bits x offsets
    y_all = np.stack([ygrid[m // NPHASE:m // NPHASE + nb, m % NPHASE] for m in ms], axis=1)
    use_all = (ts_all > tmin) & (ts_all <= tmax) & np.isfinite(y_all)
    common = use_all.all(axis=1)       # phases are compared on the same bits
    ones, zeros = common & (bits == 1), common & (bits == 0)
    if not ones.any() or not zeros.any():
        raise MeasError("no ones or no zeros sampled inside the window at every phase")
    y1, y0 = pol * y_all[ones], pol * y_all[zeros]
    opening = y1.min(axis=0) - y0.max(axis=0)
    sep = y1.mean(axis=0) - y0.mean(axis=0)             # mean separation, for ties
    # widest opening for the polarity found; among equal ones (a flat ideal eye, or a few wrong
    # bits that pin the opening) the widest mean separation; then the middle of that run of phases
    best = opening >= opening.max() - 1e-9
    best &= sep >= sep[best].max() - 1e-9
    k = k1 = int(np.argmax(best))
    while k1 + 1 < len(ms) and best[k1 + 1]:
        k1 += 1
    k = (k + k1) // 2
    m = int(ms[k])
    return {"lag": m // NPHASE, "phase": m % NPHASE, "polarity": pol, "ui": ui,
            "delay": (m / NPHASE - 0.5) * ui,
            "ts": ts_all[:, k], "y": y_all[:, k], "use": use_all[:, k]}


def eye_figures(bits, a):
    """Eye height, swing, errors and bits checked at the aligned phase, against bits as sent.

    The bits are never inverted, because the driver is non-inverting, and each is decided at 0 V.
    """
    use = a["use"]
    y, b = a["y"][use], bits[use]
    if not (b == 1).any() or not (b == 0).any():
        raise MeasError("the bits checked hold no ones or no zeros")
    return {"eye_height_v": float(y[b == 1].min() - y[b == 0].max()),
            "swing_vpp": float(y[b == 1].mean() - y[b == 0].mean()),
            "bit_errors": int(np.sum((y > 0) != (b == 1))),
            "bits_checked": int(use.sum())}


def plot_eye(t, d, a, path):
    """Folded eye: two bits of p - n centred on each checked bit's sampling instant."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ui = a["ui"]
    x = np.linspace(-ui, ui, 65)
    traces = sample(t, d, a["ts"][a["use"]][:, None] + x[None, :])
    fig, ax = plt.subplots(figsize=(5, 3.5), dpi=80)
    ax.plot(x * 1e12, traces.T, color="tab:blue", lw=0.5, alpha=0.3)
    ax.axvline(0, color="k", lw=0.8)
    ax.axhline(0, color="k", lw=0.8)
    ax.set_xlabel("time from sampling instant (ps)")
    ax.set_ylabel("p - n (V)")
    ax.set_title(f"eye, delay {a['delay'] * 1e12:.1f} ps")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0], allow_abbrev=False)
    ap.add_argument("raw")
    ap.add_argument("--p", required=True, help="positive output vector, e.g. 'v(op)'")
    ap.add_argument("--n", required=True, help="negative output vector")
    ap.add_argument("--bits", required=True, help=".bits file written by stim.py")
    ap.add_argument("--rate", type=float, required=True, help="bit rate, b/s")
    ap.add_argument("--t0", type=float, required=True, help="start of the first bit sent, s")
    ap.add_argument("--skip", type=float, required=True, help="settling: count bits after, s")
    ap.add_argument("--png")
    o = ap.parse_args()
    bits = read_bits(o.bits)
    t, d = load_diff(o.raw, o.p, o.n)
    a = align(t, d, bits, o.rate, o.t0, o.skip)
    figs = eye_figures(bits, a)
    figs["delay_ps"] = a["delay"] * 1e12
    if o.png:
        plot_eye(t, d, a, o.png)
    print_figures(figs)


if __name__ == "__main__":
    run(main)
