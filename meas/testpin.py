"""Test-pin reading against the true output swing, segment by segment.

  python3 meas/testpin.py RAW --p 'v(op)' --n 'v(on)' --pin 'v(tpin)' --bits FILE
      --rate 500e6 --t0 T0 --segments 4 --segment-time 800e-9 --base-time 200e-9
      --read-time 40e-9 --k K

Segment k (from 0) starts at t0 + k T and sends the bits of FILE.  tsel is 1 (peak to the pin)
until T - base-time into the segment, then 0 (baseline).  peak_k is the mean of the pin over the
read-time window ending when tsel falls, base_k over the read-time window ending at the end of
the segment, and reading_k = K (peak_k - base_k), with K fixed (never fitted).  The true swing is
the mean one level minus the mean zero level of p - n at the bit centres, found as in eye.py,
over the bits from 30% of the segment to the start of the baseline window.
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


def true_swing(t, d, bits, rate, start, tmin, tmax):
    """Mean one level minus mean zero level of d at the bit centres found by eye.align."""
    a = eye.align(t, d, bits, rate, start, tmin, tmax)
    y, b = a["y"][a["use"]], bits[a["use"]]
    if not (b == 1).any() or not (b == 0).any():
        raise MeasError(f"no ones or no zeros between {tmin:g} and {tmax:g} s")
    return float(y[b == 1].mean() - y[b == 0].mean())


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0], allow_abbrev=False)
    ap.add_argument("raw")
    ap.add_argument("--p", required=True)
    ap.add_argument("--n", required=True)
    ap.add_argument("--pin", required=True, help="test pin vector, e.g. 'v(tpin)'")
    ap.add_argument("--bits", required=True, help=".bits file of one segment")
    ap.add_argument("--rate", type=float, required=True)
    ap.add_argument("--t0", type=float, required=True)
    ap.add_argument("--segments", type=int, required=True)
    ap.add_argument("--segment-time", type=float, required=True)
    ap.add_argument("--base-time", type=float, required=True)
    ap.add_argument("--read-time", type=float, required=True)
    ap.add_argument("--k", type=float, required=True, help="datasheet K (fixed, not fitted)")
    o = ap.parse_args()
    T, tb, tr = o.segment_time, o.base_time, o.read_time
    if o.segments < 1 or not (0 < tr <= tb and tb + tr < T and tr < 0.7 * T):
        raise MeasError("need segments >= 1, 0 < read-time <= base-time, "
                        "base-time + read-time < segment-time, read-time < 0.7 segment-time")
    bits = eye.read_bits(o.bits)
    t, d = eye.load_diff(o.raw, o.p, o.n)
    pin = rawfile.real_vector(rawfile.read_raw(o.raw), o.pin, o.raw)
    if not np.all(np.isfinite(pin)):
        raise MeasError(f"{o.raw}: {o.pin} holds NaN or inf")
    figs, errs, swings = {}, [], []
    for k in range(o.segments):
        start = o.t0 + k * T
        peak = window_mean(t, pin, start + T - tb - tr, start + T - tb)
        base = window_mean(t, pin, start + T - tr, start + T)
        reading = o.k * (peak - base)
        swing = true_swing(t, d, bits, o.rate, start, start + 0.3 * T, start + T - tr)
        if swing == 0:
            raise MeasError(f"segment {k + 1}: true swing is 0")
        figs[f"swing_{k + 1}_vpp"] = swing
        figs[f"reading_{k + 1}_vpp"] = reading
        figs[f"ratio_{k + 1}"] = reading / swing
        errs.append(abs(reading - swing) / abs(swing) * 100)
        swings.append(swing)
    figs["error_pct"] = max(errs)
    figs["swing_min_vpp"] = min(swings)
    figs["swing_max_vpp"] = max(swings)
    print_figures(figs)


if __name__ == "__main__":
    run(main)
