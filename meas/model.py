# ==============================================================================================
# model.py: driver model fitted to the transistors, then run
# ==============================================================================================
"""The model bench: fits models/ms_driver.va to the whole driver at one corner and runs it.

usage: python3 meas/model.py   (as signoff's command bench, with SIGNOFF_DIR, _HEADER, _NETLIST and _VDD set)
"""
import argparse
import glob
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import eye  # noqa: E402
import rawfile  # noqa: E402
import sparam  # noqa: E402
from figures import MeasError, print_figures, run  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "models", "ms_driver.osdi")

F_LOW = 0.2e9       # fit band starts here, above the DC blocks and chokes
FIT_DROP = 6.0      # and ends where |Sdd21| is this many dB below its 1 GHz value
W_ANCHOR = 5.0      # weight of the 1 GHz gain (the figure judged) and of the 3 dB point
EYE_RATE = 25e9
EYE_BITS = 32767
EYE_T0 = 1e-9
EYE_SKIP = 3e-9


# ---- Fits ----

def model_db(f, p):
    """|H| in dB of gain * (1 + jf/fz) / ((1 + jf/fp1)(1 + jf/fp2)); p = (gain, fp1, fp2, fz)."""
    gain, fp1, fp2, fz = p
    h = gain * (1 + 1j * f / fz) / ((1 + 1j * f / fp1) * (1 + 1j * f / fp2))
    return 20 * np.log10(np.abs(h))


def fit_response(f, gdb):
    """Gain, poles and zero fitted to |Sdd21| in dB over the fit band; returns (p, rms dB, band)."""
    from scipy.optimize import least_squares
    g1 = sparam.at(f, gdb, 1e9, "gain")
    above = np.nonzero((f > 1e9) & (gdb < g1 - FIT_DROP))[0]
    f_hi = f[above[0]] if len(above) else f[-1]
    band = (f >= F_LOW) & (f <= f_hi)
    if band.sum() < 8:
        raise MeasError(f"only {band.sum()} points in the fit band {F_LOW:g} .. {f_hi:g} Hz")
    fb, gb = f[band], gdb[band]
    bw = sparam.bandwidth(f, gdb, g1)

    # Beyond the band the lines' cut-off falls faster than two poles can follow, so the band
    # stops 6 dB down, and the 1 GHz gain and the 3 dB point are held as anchors.
    def residual(x):
        p = np.exp(x)
        anchors = model_db(np.array([1e9, bw]), p) - np.array([g1, g1 - 3.0])
        return np.concatenate([model_db(fb, p) - gb, W_ANCHOR * anchors])

    # starts with the zero below, at and above the bandwidth; the least cost is taken
    best = None
    for zero in (0.2, 0.3, 0.5, 1.0, 2.0):
        x0 = np.log([10 ** (g1 / 20), bw, 2 * bw, zero * bw])
        r = least_squares(residual, x0, method="trf", xtol=1e-12, ftol=1e-12, max_nfev=2000)
        if np.all(np.isfinite(r.x)) and (best is None or r.cost < best.cost):
            best = r
    if best is None:
        raise MeasError("response fit gave no finite parameters")
    gain, fa, fb2, fz = np.exp(best.x)
    p = (gain, min(fa, fb2), max(fa, fb2), fz)
    rms = float(np.sqrt(np.mean((model_db(fb, p) - gb) ** 2)))
    return p, rms, (F_LOW, float(f_hi))


def fit_tanh(v, i):
    """isat * tanh(g (v + vos) / isat) fitted to the current difference; returns (g, isat, vos, rms)."""
    from scipy.optimize import least_squares
    if len(v) < 10 or np.ptp(v) <= 0:
        raise MeasError("the transfer sweep holds fewer than 10 points or no range")
    k = np.argsort(v)
    v, i = v[k], i[k]
    slope = np.gradient(i, v)
    g0 = float(np.max(np.abs(slope)))
    isat0 = float(np.max(np.abs(i)))
    if g0 <= 0 or isat0 <= 0:
        raise MeasError("the transfer sweep shows no current difference")
    sign = 1.0 if slope[np.argmax(np.abs(slope))] > 0 else -1.0

    def residual(x):
        g, isat, vos = sign * np.exp(x[0]), np.exp(x[1]), x[2]
        return (isat * np.tanh(g * (v + vos) / isat) - i) / isat0

    r = least_squares(residual, [np.log(g0), np.log(isat0), 0.0], method="lm", xtol=1e-12,
                      max_nfev=4000)
    if not r.success:
        raise MeasError(f"transfer fit did not converge: {r.message}")
    g, isat, vos = sign * np.exp(r.x[0]), np.exp(r.x[1]), float(r.x[2])
    rms = float(np.sqrt(np.mean(residual(r.x) ** 2)))
    return g, isat, vos, rms


# ---- Simulation ----

def ngspice(folder, deck):
    """Run one deck in folder; a non-zero exit, an error line or no raw file fails the run."""
    log = os.path.abspath(os.path.join(folder, os.path.splitext(deck)[0] + ".log"))
    done = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder,
                          stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = open(log, errors="replace").read() if os.path.exists(log) else ""
    bad = [ln for ln in text.splitlines()
           if re.match(r"\s*(error|fatal)", ln, re.I) or "simulation(s) aborted" in ln]
    if done.returncode or bad:
        raise MeasError(f"ngspice {deck} in {folder} failed (exit {done.returncode}): "
                        f"{bad[0] if bad else 'see ' + log}")
    # a failed operating point silently becomes a transient one: its figures are of an unsettled circuit
    if re.search(r"transient op started", text, re.I):
        raise MeasError(f"ngspice {deck}: the operating point converged only by the transient fallback")
    return text


def write_dut(folder, header, netlist):
    """dut.inc as benches/dut.inc, with the corner's header, signoff's cells and the SPICE levels."""
    os.makedirs(os.path.join(folder, "spice"), exist_ok=True)
    for path in glob.glob(os.path.join(ROOT, "spice", "*.spice")):
        text = open(path).read().replace("$ROOT", ROOT)
        with open(os.path.join(folder, "spice", os.path.basename(path)), "w") as fh:
            fh.write(text)
    lines = [f"* written by meas/model.py from benches/dut.inc for this corner",
             f".include {header}", f".include {netlist}"]
    for ln in open(os.path.join(ROOT, "benches", "dut.inc")).read().splitlines():
        if ln.startswith(".param") and re.search(r"\bvdd1?2?\s*=", ln):
            continue            # the header's vdd and vdd12 stand; the swing code's default stays
        if ln.startswith(".include ../spice/"):
            lines.append(ln.replace("../spice/", "spice/"))
        elif ln.startswith(".include ../build/netlists/"):
            continue
        else:
            lines.append(ln)
    with open(os.path.join(folder, "dut.inc"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def write_model(folder, p, knee, vos, vcm):
    gain, fp1, fp2, fz = p
    card = (f".model ms_driver_fit ms_driver gain={gain:.6g} fp1={fp1:.6g} fp2={fp2:.6g} "
            f"fz={fz:.6g} vknee={knee:.6g} vos={vos:.6g} vcm={vcm:.6g}")
    with open(os.path.join(folder, "model.inc"), "w") as fh:
        fh.write(f"* written by meas/model.py: the driver model fitted at this corner\n{card}\n")
    shutil.copy(OSDI, os.path.join(folder, "ms_driver.osdi"))


def run_eye(folder, rate, bits, tag):
    """The model through PRBS15 at rate; returns eye figures from meas/eye.py's functions."""
    sub = os.path.join(folder, tag)
    os.makedirs(sub, exist_ok=True)
    for name in ("model.inc", "ms_driver.osdi"):
        shutil.copy(os.path.join(folder, name), sub)
    shutil.copy(os.path.join(ROOT, "benches", "model_eye.sp"), sub)
    subprocess.run([sys.executable, os.path.join(ROOT, "meas", "stim.py"), "--pattern", "prbs15",
                    "--rate", f"{rate:g}", "--bits", str(bits), "--edge", "15e-12",
                    "--t0", f"{EYE_T0:g}", "--amp", "ain", "--nodes", "sp", "sn",
                    "--out", os.path.join(sub, "stim"), "--filesource"], check=True)
    ui = 1.0 / rate
    with open(os.path.join(sub, "record.inc"), "w") as fh:
        fh.write(f"* written by meas/model.py\n.param tstep=1p tstop={EYE_T0 + (bits + 2) * ui:.6g} "
                 f"tmax={ui / 8:.6g}\n")
    ngspice(sub, "model_eye.sp")
    t, d = eye.load_diff(os.path.join(sub, "model_eye.raw"), "v(op)", "v(on)")
    sent = eye.read_bits(os.path.join(sub, "stim.bits"))
    a = eye.align(t, d, sent, rate, EYE_T0, EYE_SKIP)
    return eye.eye_figures(sent, a), (t, d, a)


def main():
    # Transistors: ac and DC transfer in SIGNOFF_DIR with signoff's cells. Fits: |Sdd21| gives gain,
    # poles and zero, the choke-current difference the tanh knee and offset. Model: the same
    # four-port, and PRBS15 at 25 Gb/s. Nothing is read from another run.
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0], allow_abbrev=False)
    ap.parse_args()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as e:
        raise MeasError(f"{e.args[0]} is not set: run through signoff's model bench")
    if not os.path.exists(OSDI):
        raise MeasError(f"{OSDI} is missing: make model")

    # transistors
    write_dut(folder, header, netlist)
    for deck in ("ac.sp", "transfer.sp"):
        shutil.copy(os.path.join(ROOT, "benches", deck), folder)
        ngspice(folder, deck)
    f, s = sparam.read_s4(os.path.join(folder, "ac.raw"))
    gdb = sparam.db(sparam.mixed_mode(f, s)[:, 1, 0])
    g1_xtor = sparam.at(f, gdb, 1e9, "transistor gain")
    vecs = rawfile.read_raw(os.path.join(folder, "transfer.raw"))
    vpin = np.real(rawfile.vector(vecs, "vpin", "transfer.raw"))
    idiff = np.real(rawfile.vector(vecs, "idiff", "transfer.raw"))

    # fits
    p, rms_db, band = fit_response(f, gdb)
    gm, isat, vos, rms_i = fit_tanh(vpin, idiff)
    knee = isat / abs(gm)
    write_model(folder, p, knee, vos, 0.51 * vdd)

    # model
    shutil.copy(os.path.join(ROOT, "benches", "model_ac.sp"), folder)
    ngspice(folder, "model_ac.sp")
    fm, sm = sparam.read_s4(os.path.join(folder, "model_ac.raw"))
    gm_db = sparam.db(sparam.mixed_mode(fm, sm)[:, 1, 0])
    g1_model = sparam.at(fm, gm_db, 1e9, "model gain")
    eye25, _ = run_eye(folder, EYE_RATE, EYE_BITS, "eye25g")

    print_figures({
        "gain_1g_db": g1_model,
        "gain_error_db": abs(g1_model - g1_xtor),
        "eye25g_open_pct": 100 * eye25["eye_height_v"] / eye25["swing_vpp"],
        "xtor_gain_1g_db": g1_xtor,
        "xtor_bw_3db_ghz": sparam.bandwidth(f, gdb, g1_xtor) / 1e9,
        "model_bw_3db_ghz": sparam.bandwidth(fm, gm_db, g1_model) / 1e9,
        "fp1_ghz": p[1] / 1e9,
        "fp2_ghz": p[2] / 1e9,
        "fz_ghz": p[3] / 1e9,
        "fit_rms_db": rms_db,
        "fit_band_ghz": band[1] / 1e9,
        "gm_ms": abs(gm) * 1e3,
        "isat_ma": isat * 1e3,
        "vknee_mv": knee * 1e3,
        "vos_mv": vos * 1e3,
        "transfer_rms_pct": rms_i * 100,
        "eye25g_height_v": eye25["eye_height_v"],
        "eye25g_swing_vpp": eye25["swing_vpp"],
    })


if __name__ == "__main__":
    run(main)
