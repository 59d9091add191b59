# ==============================================================================================
# testpin.py: test-pin reading against the true output swing
# ==============================================================================================
"""Test-pin reading against the true output swing, swing by swing.

usage: python3 meas/testpin.py RAW [RAW ...] --p 'v(op)' --n 'v(on)' --pin 'v(tpin)' --bits FILE
       --rate 500e6 --t0 T0 --base-window A:B --peak-window A:B --swing-window A:B --k K
       [--segments N --segment-time T]
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import eye  # noqa: E402
import rawfile  # noqa: E402
from figures import MeasError, print_figures, run  # noqa: E402


def window_mean(t, v, a, b):
    """Time average of v over [a, b] (trapezoids on the samples, ends interpolated)."""
    if not t[0] <= a < b <= t[-1]:
        raise MeasError(f"window {a:g} .. {b:g} s is not inside the data ({t[0]:g} .. {t[-1]:g} s)")
    inner = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inner], [b]))
    vv = np.interp(tt, t, v)
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (b - a))


def crossing_delay(t, d, bits, rate, start, lag, pol, tmin, tmax):
    """Median delay of the output's zero crossings after the bit edges sent (lag bits late)."""
    ui = 1.0 / rate
    delays = []
    for j in np.flatnonzero(bits[1:] != bits[:-1]) + 1:
        edge = start + (j + lag) * ui
        if edge - ui / 2 < tmin or edge + ui / 2 > tmax:
            continue
        w = (t >= edge - ui / 2) & (t <= edge + ui / 2)
        tw, yw = t[w], pol * d[w] * (1 if bits[j] == 1 else -1)
        up = np.flatnonzero((yw[:-1] < 0) & (yw[1:] >= 0))
        if len(up) != 1:
            continue
        k = up[0]
        delays.append(tw[k] + (tw[k + 1] - tw[k]) * -yw[k] / (yw[k + 1] - yw[k]) - edge)
    if len(delays) < 8:
        raise MeasError(f"fewer than 8 clean crossings between {tmin:g} and {tmax:g} s")
    return float(np.median(delays))


def true_swing(t, d, bits, rate, start, tmin, tmax):
    """Mean one level minus mean zero level of d at the bit centres.

    The bits sent are matched to d as in eye.py (lag and polarity), and each bit is sampled half
    a bit after the output's own crossings, not at the eye's widest opening: at 500 Mb/s that
    opening can sit on the overshoot just after an edge.
    """
    a = eye.align(t, d, bits, rate, start, tmin, tmax)
    ui = 1.0 / rate
    delay = crossing_delay(t, d, bits, rate, start, a["lag"], a["polarity"], tmin, tmax)
    centres = start + (np.arange(len(bits)) + a["lag"]) * ui + delay + ui / 2
    use = (centres - ui / 2 >= tmin) & (centres + ui / 2 <= tmax)
    y, b = np.interp(centres[use], t, d), bits[use]
    if not (b == 1).any() or not (b == 0).any():
        raise MeasError(f"no ones or no zeros between {tmin:g} and {tmax:g} s")
    return float(y[b == 1].mean() - y[b == 0].mean())


def window(text):
    """'A:B' in seconds, A < B."""
    try:
        a, b = (float(x) for x in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a window A:B: {text!r}")
    if not a < b:
        raise argparse.ArgumentTypeError(f"window {text!r} does not end after it starts")
    return a, b


def read_swing(t, d, pin, bits, o, start):
    """(true swing, reading) of the segment that starts at start.

    Windows are times from the segment's start. base and peak are the pin's means over their
    windows, and reading = K (peak - base) with K fixed, never fitted.
    """
    base = window_mean(t, pin, start + o.base_window[0], start + o.base_window[1])
    peak = window_mean(t, pin, start + o.peak_window[0], start + o.peak_window[1])
    swing = true_swing(t, d, bits, o.rate, start,
                       start + o.swing_window[0], start + o.swing_window[1])
    if swing == 0:
        raise MeasError("true swing is 0")
    return swing, o.k * (peak - base)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0], allow_abbrev=False)
    ap.add_argument("raw", nargs="+")
    ap.add_argument("--p", required=True)
    ap.add_argument("--n", required=True)
    ap.add_argument("--pin", required=True, help="test pin vector, e.g. 'v(tpin)'")
    ap.add_argument("--bits", required=True, help=".bits file of one segment")
    ap.add_argument("--rate", type=float, required=True)
    ap.add_argument("--t0", type=float, required=True)
    ap.add_argument("--base-window", type=window, required=True)
    ap.add_argument("--peak-window", type=window, required=True)
    ap.add_argument("--swing-window", type=window, required=True)
    ap.add_argument("--segments", type=int, default=1)
    ap.add_argument("--segment-time", type=float)
    ap.add_argument("--k", type=float, required=True, help="datasheet K (fixed, not fitted)")
    o = ap.parse_args()
    if o.segments < 1 or (o.segments > 1 and not (o.segment_time or 0) > 0):
        raise MeasError("need segments >= 1, and a segment time > 0 for more than one")
    bits = eye.read_bits(o.bits)
    swings, readings = [], []
    for path in o.raw:
        t, d = eye.load_diff(path, o.p, o.n)
        pin = rawfile.real_vector(rawfile.read_raw(path), o.pin, path)
        if not np.all(np.isfinite(pin)):
            raise MeasError(f"{path}: {o.pin} holds NaN or inf")
        # each RAW holds one swing, or N segments T apart that each send the bits from their start
        for k in range(o.segments):
            start = o.t0 + k * (o.segment_time or 0.0)
            try:
                swing, reading = read_swing(t, d, pin, bits, o, start)
            except MeasError as e:
                raise MeasError(f"{path}, segment {k + 1}: {e}")
            swings.append(swing)
            readings.append(reading)
    # swings numbered in the order read, from 1
    figs, errs = {}, []
    for i, (swing, reading) in enumerate(zip(swings, readings), 1):
        figs[f"swing_{i}_vpp"] = swing
        figs[f"reading_{i}_vpp"] = reading
        figs[f"ratio_{i}"] = reading / swing
        errs.append(abs(reading - swing) / abs(swing) * 100)
    figs["error_pct"] = max(errs)
    figs["swing_min_vpp"] = min(swings)
    figs["swing_max_vpp"] = max(swings)
    print_figures(figs)


if __name__ == "__main__":
    run(main)
