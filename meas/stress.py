# ==============================================================================================
# stress.py: largest terminal voltages of the lv devices
# ==============================================================================================
"""Largest voltage across any pair of terminals of every sg13_lv device, from a transient.

usage: python3 meas/stress.py RAW --listing FILE --t0 T0 [--phase NAME:START:END ...] [--group NAME:TEXT ...]
"""
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402
from figures import MeasError, print_figures, run  # noqa: E402

DEVICE = re.compile(r"^\s*(?:\d+\s*:\s*)?(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S*:sg13g2_(lv|hv)_([np])mos_psp\b", re.I)


def devices(path):
    """[(name, d, g, s, b, kind 'lv'/'hv', 'n'/'p')] from an ngspice expanded listing.

    The listing is the deck's own ('listing e > FILE'): each MOS line reads
    'n.PATH.nsg13_lv_Xmos D G S B PATH:sg13g2_lv_Xmos_psp ...', with the nodes as the raw file
    names them, so no hierarchy is parsed here.
    """
    found = []
    with open(path, errors="replace") as fh:
        for line in fh:
            m = DEVICE.match(line)
            if m:
                found.append((m[1].lower(), *(node.lower() for node in m.group(2, 3, 4, 5)), m[6].lower(), m[7].lower()))
    if not any(kind == "lv" for *_, kind, _ in found):
        raise MeasError(f"{path}: no sg13_lv device found in the listing")
    return found


def node(vecs, name, path):
    if name in ("0", "gnd"):
        return None
    for key in (name, f"v({name})"):
        if key in vecs:
            return np.real(vecs[key])
    raise MeasError(f"{path}: no vector for node {name} (the deck must 'save all')")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("raw")
    ap.add_argument("--listing", required=True)
    ap.add_argument("--t0", type=float, required=True, help="start of the judged span, s")
    ap.add_argument("--phase", action="append", default=[], help="NAME:START:END, s")
    ap.add_argument("--group", action="append", default=[], help="NAME:TEXT, devices whose name holds TEXT")
    a = ap.parse_args()
    vecs = rawfile.read_raw(a.raw)
    t = rawfile.real_vector(vecs, "time", a.raw)
    keep = t >= a.t0
    if keep.sum() < 10:
        raise MeasError(f"{a.raw}: fewer than 10 points after t0 = {a.t0}")
    phases = []
    for text in a.phase:
        name, start, end = text.split(":")
        win = (t >= float(start)) & (t <= float(end))
        if win.sum() < 2:
            raise MeasError(f"phase {name}: no time points in {start}..{end}")
        phases.append((name, win))
    groups = [text.split(":", 1) for text in a.group]
    if any(len(g) != 2 or not all(g) for g in groups):
        raise MeasError("--group takes NAME:TEXT")
    in_group = {name: (0.0, "", 0.0) for name, _ in groups}
    zero = np.zeros_like(t)
    worst, junction, per_phase = (0.0, "", 0.0), 0.0, {name: 0.0 for name, _ in phases}
    # |Vgs|, |Vgd| and |Vds| of every lv device at every point after t0; the worst device of the
    # whole span and of each group is printed on a plain line, not as a figure
    for name, d, g, s, b, kind, pol in devices(a.listing):
        vd, vg, vs, vb = (zero if (x := node(vecs, n, a.raw)) is None else x for n in (d, g, s, b))
        # vjunction_v: the largest reverse bias of an nMOS drain or source junction to its bulk,
        # the grounded substrate (lv and hv)
        if kind == "hv":
            if pol == "n":
                junction = max(junction, float(np.max((np.maximum(vd, vs) - vb)[keep])))
            continue
        if pol == "n":
            junction = max(junction, float(np.max((np.maximum(vd, vs) - vb)[keep])))
        for pair, v in (("gs", vg - vs), ("gd", vg - vd), ("ds", vd - vs)):
            mag = np.abs(v)
            k = int(np.argmax(np.where(keep, mag, -1)))
            if mag[k] > worst[0]:
                worst = (float(mag[k]), f"{name} {pair}", float(t[k]))
            for gname, text in groups:
                if text in name and mag[k] > in_group[gname][0]:
                    in_group[gname] = (float(mag[k]), f"{name} {pair}", float(t[k]))
            for pname, win in phases:
                per_phase[pname] = max(per_phase[pname], float(np.max(mag[win])))
    print(f"worst: {worst[1]} {worst[0]:.4f} V at {worst[2] * 1e9:.3f} ns")
    for gname, (value, where, when) in in_group.items():
        if not where:
            raise MeasError(f"--group {gname}: no sg13_lv device matched")
        print(f"worst in {gname}: {where} {value:.4f} V at {when * 1e9:.3f} ns")
    figs = {"vmax_lv_v": worst[0], "vjunction_v": junction}
    figs.update({f"vmax_{name}_v": value for name, value in per_phase.items()})
    figs.update({f"vmax_{name}_v": value for name, (value, _, _) in in_group.items()})
    print_figures(figs)


if __name__ == "__main__":
    run(main)
