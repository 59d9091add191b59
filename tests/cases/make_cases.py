"""Writes the cases of meas/test_*.py: ngspice runs of the case decks here, and two garbled files.

  python3 tests/cases/make_cases.py        (from the repository root; needs ngspice on PATH)

Files written (all in tests/cases/, listed in README.md):
  sp_13db.raw, sp_halved.raw, sp_rdiff.raw   .sp runs of sp_amp.cir (binary)
  sp_truncated.raw, sp_badheader.raw         sp_13db.raw cut short / with a garbled header
  eye_prbs7.inc, eye_prbs7.bits              meas/stim.py, PRBS7 at 16 Gb/s
  eye_prbs7.raw, eye_swapped.raw             transient runs of eye_dut.cir (binary)
  testpin_prbs7.inc, testpin_prbs7.bits      meas/stim.py, four PRBS7 segments at 500 Mb/s
  testpin.raw                                transient run of testpin_dut.cir (binary)
"""
import os
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))

# sp_amp.cir parameters: gd 89.337 mS gives Sdd21 = 50 gd = 13.0 dB at low frequency
SP_CASES = {
    "sp_13db": ".param gd=0.089337 gc=0.02 cin=0.2p cout=0.5p rdiff=1e9",
    "sp_halved": ".param gd=0.0446685 gc=0.02 cin=0.2p cout=0.5p rdiff=1e9",
    "sp_rdiff": ".param gd=0.089337 gc=0.02 cin=0.2p cout=0.5p rdiff=200",
}

STIM = {
    "eye_prbs7": ["--pattern", "prbs7", "--rate", "16e9", "--bits", "160", "--edge", "15e-12",
                  "--t0", "0.5e-9", "--amp", "ain", "--nodes", "sp", "sn"],
    "testpin_prbs7": ["--pattern", "prbs7", "--rate", "500e6", "--bits", "150",
                      "--edge", "100e-12", "--t0", "20e-9", "--amp", "ain", "--nodes", "sp", "sn",
                      "--segments", "4", "--segment-time", "300e-9"],
}


def ngspice(deck, workdir, params=None):
    """Run a case deck in workdir (with its includes copied there); return the workdir."""
    shutil.copy(os.path.join(HERE, deck), workdir)
    with open(os.path.join(workdir, "params.inc"), "w") as fh:
        fh.write((params or "* no parameters") + "\n")
    r = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit(f"make_cases.py: ngspice failed on {deck}:\n{r.stdout}\n{r.stderr}")
    return workdir


def main():
    if shutil.which("ngspice") is None:
        sys.exit("make_cases.py: ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as tmp:
        for name, params in SP_CASES.items():
            w = ngspice("sp_amp.cir", tempfile.mkdtemp(dir=tmp), params)
            shutil.copy(os.path.join(w, "sp_out.raw"), os.path.join(HERE, name + ".raw"))

        for name, args in STIM.items():
            out = os.path.join("tests", "cases", name)
            subprocess.run([sys.executable, "meas/stim.py"] + args + ["--out", out],
                           cwd=ROOT, check=True)

        for name, swap in (("eye_prbs7", "1"), ("eye_swapped", "-1")):
            w = tempfile.mkdtemp(dir=tmp)
            shutil.copy(os.path.join(HERE, "eye_prbs7.inc"), w)
            ngspice("eye_dut.cir", w, f".param swap={swap}")
            shutil.copy(os.path.join(w, "eye_out.raw"), os.path.join(HERE, name + ".raw"))

        w = tempfile.mkdtemp(dir=tmp)
        shutil.copy(os.path.join(HERE, "testpin_prbs7.inc"), w)
        ngspice("testpin_dut.cir", w)
        shutil.copy(os.path.join(w, "testpin_out.raw"), os.path.join(HERE, "testpin.raw"))

    # garbled copies of sp_13db.raw
    with open(os.path.join(HERE, "sp_13db.raw"), "rb") as fh:
        good = fh.read()
    with open(os.path.join(HERE, "sp_truncated.raw"), "wb") as fh:
        fh.write(good[:len(good) * 2 // 3])              # cut inside the binary data
    bad = good.replace(b"No. Variables: 17\n", b"No. Variab\xfces: 17\n", 1)
    if bad == good:
        sys.exit("make_cases.py: sp_13db.raw has no 'No. Variables: 17' line")
    with open(os.path.join(HERE, "sp_badheader.raw"), "wb") as fh:
        fh.write(bad)
    print("make_cases.py: cases written in tests/cases/")


if __name__ == "__main__":
    main()
