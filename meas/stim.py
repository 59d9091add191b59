# ==============================================================================================
# stim.py: PWL bench sources for a bit pattern
# ==============================================================================================
"""Differential PWL bench source pair for a bit pattern, and a sidecar file of the bits sent.

usage: python3 meas/stim.py --pattern prbs7 --rate 16e9 --bits 254 --edge 15e-12 --t0 1e-9 --amp ain
       --nodes sp sn --out build/stim/prbs16g
"""
import argparse
import os
import shlex
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import prbs  # noqa: E402


def segment_points(bits, start, ui, edge, hold=0):
    """PWL corners of one segment as (time, level) with level in -1, 0, +1 (units of amp/2).

    Bit i spans start + i ui to start + (i+1) ui. Every change of level is a linear edge of 0-100%
    time edge centred on the bit boundary, so the differential signal crosses zero on the boundary.
    The first edge starts from 0 at start (half the swing, at the same slope), and after the last
    bit the level returns to 0 the same way, reaching it at the end of that bit. With hold +1 the
    source has sat at a one before start instead, and a first zero's edge is centred on start.
    """
    h = edge / 2
    lv = [1 if b else -1 for b in bits]
    if hold:
        pts = [(start - h, hold), (start + h, lv[0])] if lv[0] != hold else [(start, hold)]
    else:
        pts = [(start, 0), (start + h, lv[0])]
    for i in range(1, len(lv)):
        if lv[i] != lv[i - 1]:
            tb = start + i * ui
            pts += [(tb - h, lv[i - 1]), (tb + h, lv[i])]
    tend = start + len(lv) * ui
    pts += [(tend - h, lv[-1]), (tend, 0)]
    return pts


def waveform(bits, rate, edge, t0, segments=1, segment_time=None, hold=0):
    """Corners of the whole stimulus as (time, level, segment index).

    Both sources are 0 before t0, or at a one from time 0 with hold +1 (one segment), so that the
    operating point is solved with the input held at that level. With segments K the pattern is
    sent again from each segment start t0 + k segment_time, with amplitude parameters amp1..ampK.
    """
    ui = 1.0 / rate
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge:g} s must be > 0 and shorter than a bit ({ui:g} s)")
    if t0 < 0:
        raise ValueError(f"t0 must be >= 0, got {t0:g}")
    if not bits:
        raise ValueError("no bits to send")
    length = len(bits) * ui
    if segments > 1 and (segment_time is None or length > segment_time * (1 + 1e-12)):
        raise ValueError(f"{len(bits)} bits last {length:g} s, longer than a segment "
                         f"({segment_time} s)")
    if hold and (segments > 1 or t0 < edge):
        raise ValueError("a held one needs one segment and t0 >= the edge time")
    pts = [(0.0, hold, 0)] if hold else ([] if t0 == 0 else [(0.0, 0, 0)])
    for k in range(segments):
        start = t0 + k * (segment_time or 0.0)
        for t, lv in segment_points(bits, start, ui, edge, hold if k == 0 else 0):
            t = round(t, 15)    # a femtosecond grid, so that equal times compare equal
            if pts and t == pts[-1][0] and lv == 0 and pts[-1][1] == 0:
                continue        # segment starts where the previous one ended at 0
            if pts and t <= pts[-1][0]:
                raise ValueError(f"PWL time not increasing at {t:g} s")
            pts.append((t, lv, k))
    return pts


def pwl_source(name, node, pts, amps, sign):
    """One PWL voltage source; values are expressions of the amplitude parameters.

    A one puts the positive node at +amp/2 and the negative node at -amp/2, so p - n swings 2 amp
    peak to peak: amp = 0.6 gives 600 mVpp differential at a matched 50 ohm input.
    """
    words = []
    for t, lv, k in pts:
        v = sign * lv
        val = "0" if v == 0 else ("{%s/2}" % amps[k] if v > 0 else "{-%s/2}" % amps[k])
        words.append(f"{t:.15g} {val}")
    lines = [f"{name} {node} 0 PWL("]
    for i in range(0, len(words), 4):
        lines.append("+ " + "  ".join(words[i:i + 4]))
    lines.append("+ )")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--pattern", required=True, choices=("prbs7", "prbs15", "stress64", "zeros64", "alt"))
    ap.add_argument("--rate", type=float, required=True, help="bit rate, b/s")
    ap.add_argument("--bits", type=int, required=True, help="bits sent (a segment)")
    ap.add_argument("--leadin", type=int, default=127,
                    help="stress64: PRBS7 bits before the 64 ones (the rest follow the zeros)")
    ap.add_argument("--ones-after", type=int, default=0,
                    help="zeros64: ones sent after the PRBS7 bits (counted in --bits)")
    ap.add_argument("--zeros-after", type=int, default=0,
                    help="zeros64: zeros sent after those ones (counted in --bits)")
    ap.add_argument("--hold-one", action="store_true",
                    help="the sources sit at a one from time 0 to the first edge (one segment)")
    ap.add_argument("--seed", type=lambda s: int(s, 0), default=None, help="PRBS seed (default: all ones)")
    ap.add_argument("--edge", type=float, required=True, help="0-100%% edge time, s")
    ap.add_argument("--t0", type=float, required=True, help="start of the first bit, s")
    ap.add_argument("--amp", required=True,
                    help="amplitude parameter name: each node swings it peak to peak, p - n twice")
    ap.add_argument("--nodes", nargs=2, required=True, metavar=("P", "N"))
    ap.add_argument("--segments", type=int, default=1)
    ap.add_argument("--segment-time", type=float, default=None)
    ap.add_argument("--out", required=True, help="output path without extension")
    ap.add_argument("--filesource", action="store_true",
                    help="one XSPICE filesource reading OUT.txt, in place of two PWL sources")
    a = ap.parse_args(argv)
    try:
        if a.filesource and a.segments > 1:
            raise ValueError("--filesource sends one segment")
        if a.segments < 1:
            raise ValueError("--segments must be >= 1")
        if a.segments > 1 and not a.segment_time:
            raise ValueError("--segments > 1 needs --segment-time")
        if a.pattern == "prbs7":
            bits = prbs.prbs7(a.bits, 0x7F if a.seed is None else a.seed)
        elif a.pattern == "prbs15":
            bits = prbs.prbs15(a.bits, 0x7FFF if a.seed is None else a.seed)
        elif a.pattern == "zeros64":
            n = a.bits - 64 - a.ones_after - a.zeros_after
            if n < 0 or a.ones_after < 0 or a.zeros_after < 0:
                raise ValueError("zeros64 needs --bits >= 64 + ones after + zeros after")
            bits = [0] * 64 + prbs.prbs7(n, 0x7F if a.seed is None else a.seed) \
                + [1] * a.ones_after + [0] * a.zeros_after
        elif a.pattern == "alt":
            bits = [1 - k % 2 for k in range(a.bits)]  # 1010...: the detector's best case (R1)
        else:
            after = a.bits - a.leadin - 128
            if after < 0:
                raise ValueError(f"stress64 needs --bits >= leadin + 128 = {a.leadin + 128}")
            bits = prbs.stress64(a.leadin, after, 0x7F if a.seed is None else a.seed)
        pts = waveform(bits, a.rate, a.edge, a.t0, a.segments, a.segment_time,
                       1 if a.hold_one else 0)
    except ValueError as e:
        print(f"stim.py: error: {e}", file=sys.stderr)
        return 2
    amps = [a.amp] if a.segments == 1 else [f"{a.amp}{k + 1}" for k in range(a.segments)]
    cmd = "python3 meas/stim.py " + " ".join(shlex.quote(x) for x in
                                             (sys.argv[1:] if argv is None else argv))
    head = f"generated by meas/stim.py: {cmd}"
    p, n = a.nodes
    inc = [f"* {head}",
           f"* {a.pattern}, {len(bits)} bits at {a.rate:g} b/s from t0 = {a.t0:g} s, "
           f"edges {a.edge:g} s; each node swings +-{'/2, +-'.join(amps)}/2, so p - n swings "
           f"twice the parameter peak to peak",
           pwl_source("vstim_p", p, pts, amps, +1),
           pwl_source("vstim_n", n, pts, amps, -1), ""]
    if a.hold_one:
        inc[1] += "; the sources sit at a one from time 0 to the first edge"
    if a.filesource:
        # ngspice searches a long PWL from its start at every step; filesource reads on, so it
        # serves records of thousands of bits
        table = os.path.basename(a.out) + ".txt"
        inc[2:4] = [f"astim %v([{p} {n}]) stim_table",
                    f".model stim_table filesource (file=\"{table}\" amploffset=[0 0] "
                    f"amplscale=[{{{a.amp}/2}} {{-{a.amp}/2}}] timerelative=false amplstep=false)"]
    seg = f", segments = {a.segments}, segment_time = {a.segment_time:g}" \
        if a.segments > 1 else ""
    bitsfile = [f"# {head}",
                f"# rate = {a.rate:g}, t0 = {a.t0:g}, pattern = {a.pattern}{seg}",
                "".join(str(b) for b in bits), ""]
    d = os.path.dirname(a.out)
    if d:
        os.makedirs(d, exist_ok=True)
    # OUT.inc holds vstim_p and vstim_n; OUT.bits holds the bits of one segment
    with open(a.out + ".inc", "w") as fh:
        fh.write("\n".join(inc))
    with open(a.out + ".bits", "w") as fh:
        fh.write("\n".join(bitsfile))
    if a.filesource:
        with open(a.out + ".txt", "w") as fh:
            fh.write("".join(f"{t:.15g} {lv} {lv}\n" for t, lv, _ in pts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
