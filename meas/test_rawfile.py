# ==============================================================================================
# test_rawfile.py: tests of rawfile.py
# ==============================================================================================
"""meas/rawfile.py on raw files written by a real ngspice run, and on garbled copies of them."""
import os
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES
import rawfile


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    """Run tests/cases/rc_raw.cir with ngspice; a missing ngspice fails the tests."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    d = tmp_path_factory.mktemp("rc")
    shutil.copy(os.path.join(CASES, "rc_raw.cir"), d)
    r = subprocess.run(["ngspice", "-b", "rc_raw.cir"], cwd=d, capture_output=True, text=True,
                       timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    return d


def test_binary_and_ascii_real(rc):
    b = rawfile.read_raw(rc / "tran_bin.raw")
    a = rawfile.read_raw(rc / "tran_asc.raw")
    assert list(b) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert list(a) == list(b)
    for k in b:
        assert b[k].dtype == np.float64 and len(b[k]) == len(b["time"]) > 50
        np.testing.assert_allclose(a[k], b[k], rtol=1e-14, atol=1e-25)
    t = b["time"]
    # v(a) is the PWL source, i(v1) the current into its + node: -(v(a) - v(b)) / 1 kohm
    np.testing.assert_allclose(b["v(a)"], np.interp(t, [0, 1e-9, 1.1e-9, 3e-9, 3.1e-9, 1],
                                                    [0, 0, 1, 1, 0, 0]), atol=1e-9)
    np.testing.assert_allclose(b["i(v1)"], -(b["v(a)"] - b["v(b)"]) / 1e3, atol=1e-9)
    # RC charging: 1 - exp(-(t - 1.1 ns)/1 ns) after the edge, within the step's error
    k = np.argmin(abs(t - 3e-9))
    assert b["v(b)"][k] == pytest.approx(1 - 0.95 * np.exp(-1.9), abs=0.01)


def test_binary_and_ascii_complex(rc):
    b = rawfile.read_raw(rc / "ac_bin.raw")
    a = rawfile.read_raw(rc / "ac_asc.raw")
    assert list(b) == list(a) == ["frequency", "v(a)", "v(b)"]
    f = b["frequency"]
    assert np.iscomplexobj(f) and np.all(f.imag == 0) and len(f) == 21
    np.testing.assert_allclose(f.real, np.logspace(6, 10, 21), rtol=1e-9)
    expect = 1 / (1 + 2j * np.pi * f.real * 1e3 * 1e-12)
    np.testing.assert_allclose(b["v(b)"], expect, rtol=1e-9)
    np.testing.assert_allclose(a["v(b)"], b["v(b)"], rtol=1e-14)


def test_two_plots(rc):
    plots = rawfile.read_plots(rc / "two_bin.raw")
    assert [p["plotname"] for p in plots] == ["AC Analysis", "Transient Analysis"]
    assert np.iscomplexobj(plots[0]["vectors"]["v(b)"])
    assert not np.iscomplexobj(plots[1]["vectors"]["v(b)"])
    np.testing.assert_array_equal(rawfile.read_raw(rc / "two_bin.raw", plot=1)["v(b)"],
                                  rawfile.read_raw(rc / "tran_bin.raw")["v(b)"])
    with pytest.raises(rawfile.RawFileError, match="more than one plot"):
        rawfile.read_raw(rc / "two_bin.raw")


def garble(src, dst, edit):
    data = open(src, "rb").read()
    new = edit(data)
    assert new != data, "the edit changed nothing"
    open(dst, "wb").write(new)
    return dst


GARBLES = {
    # name: (file, edit, words of the expected error)
    "binary cut short": ("tran_bin.raw", lambda d: d[:-100], "truncated binary data"),
    "binary one byte short": ("ac_bin.raw", lambda d: d[:-1], "truncated binary data"),
    "ascii cut short": ("tran_asc.raw", lambda d: d[:len(d) // 2], "truncated ascii"),
    "ascii cut inside a value": ("tran_asc.raw", lambda d: d[:-9], "no newline"),
    "ascii bad value": ("ac_asc.raw", lambda d: d.replace(b"e+00,", b"e+0x,", 1),
                        "unparsable value"),
    "trailing bytes": ("tran_bin.raw", lambda d: d + b"\0\0\0\0", "trailing or corrupted"),
    "more points than data": ("tran_bin.raw",
                              lambda d: d.replace(b"No. Points: 120", b"No. Points: 121"),
                              "truncated binary data"),
    "fewer points than data": ("tran_asc.raw",
                               lambda d: d.replace(b"No. Points: 120", b"No. Points: 119"),
                               "trailing or corrupted"),
    "more variables than listed": ("tran_bin.raw",
                                   lambda d: d.replace(b"No. Variables: 4", b"No. Variables: 5"),
                                   "bad variable line"),
    "fewer variables than listed": ("tran_asc.raw",
                                    lambda d: d.replace(b"No. Variables: 4", b"No. Variables: 3"),
                                    "expected 'Binary:' or 'Values:'"),
    "unknown flag": ("ac_bin.raw", lambda d: d.replace(b"Flags: complex", b"Flags: complex odd"),
                     "unknown or unsupported flag"),
    "unpadded": ("tran_bin.raw", lambda d: d.replace(b"Flags: real", b"Flags: real unpadded"),
                 "unknown or unsupported flag"),
    "garbled header key": ("tran_bin.raw", lambda d: d.replace(b"Plotname:", b"Plotnam#:"),
                           "unknown header line"),
    "non-ascii header": ("ac_asc.raw", lambda d: d.replace(b"Flags", b"Fl\xffgs"), "non-ascii"),
    "no point count": ("ac_asc.raw", lambda d: d.replace(b"No. Points: 21\n", b""),
                       "no 'no. points'"),
    "point index out of order": ("ac_asc.raw", lambda d: d.replace(b"\n 1\t", b"\n 2\t", 1),
                                 "expected point 1"),
    "not a raw file": ("rc_raw.cir", lambda d: b"garbage" + d, "expected 'Title:'"),
}


@pytest.mark.parametrize("name", list(GARBLES))
def test_garbled_raises(rc, tmp_path, name):
    src, edit, reason = GARBLES[name]
    srcpath = os.path.join(CASES, src) if src.endswith(".cir") else rc / src
    path = garble(srcpath, tmp_path / "bad.raw", edit)
    with pytest.raises(rawfile.RawFileError) as e:
        rawfile.read_raw(path)
    assert str(path) in str(e.value) and reason in str(e.value)


def test_missing_and_empty(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="cannot read"):
        rawfile.read_raw(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(rawfile.RawFileError, match="empty file"):
        rawfile.read_raw(tmp_path / "empty.raw")


def test_missing_vector_names_the_others(rc):
    v = rawfile.read_raw(rc / "tran_bin.raw")
    with pytest.raises(rawfile.RawFileError, match=r"no vector 'v\(x\)'.*v\(a\)"):
        rawfile.vector(v, "v(x)", "tran_bin.raw")


def test_committed_sp_case_reads():
    v = rawfile.read_raw(os.path.join(CASES, "sp_13db.raw"))
    assert list(v) == ["frequency"] + [f"s_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]
