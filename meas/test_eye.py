# ==============================================================================================
# test_eye.py: tests of eye.py
# ==============================================================================================
"""meas/eye.py on the ngspice eye cases, on ideal waveforms with a known answer, and on bad input."""
import struct

import numpy as np
import pytest

from conftest import assert_failed, case, figures, run_script
import eye
import prbs

RATE, T0, SKIP = 16e9, 0.5e-9, 2.5e-9


def run_eye(raw, p="v(op)", n="v(on)", *extra):
    return run_script("eye", raw, "--p", p, "--n", n, "--bits", case("eye_prbs7.bits"),
                      "--rate", str(RATE), "--t0", str(T0), "--skip", str(SKIP), *extra)


def expected_checked(delay, tend=11e-9, nbits=160):
    ts = T0 + (np.arange(nbits) + 0.5) / RATE + delay
    return int(np.sum((ts > SKIP) & (ts <= tend)))


def test_eye_case_open(tmp_path):
    png = tmp_path / "eye.png"
    f = figures(run_eye(case("eye_prbs7.raw"), "v(op)", "v(on)", "--png", str(png)))
    assert f["bit_errors"] == 0
    assert f["bits_checked"] == expected_checked(f["delay_ps"] * 1e-12)
    # 90 ps line plus the 20 ps pole; the sampling point is inside the next 62.5 ps bit
    assert 90 < f["delay_ps"] < 90 + 62.5
    assert 1.4 < f["swing_vpp"] < 1.6 and 0 < f["eye_height_v"] < f["swing_vpp"]
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 100_000


def test_eye_swapped_pair_reads_every_bit_wrong():
    """eye_swapped.raw: the deck with the output pair crossed."""
    good = figures(run_eye(case("eye_prbs7.raw")))
    f = figures(run_eye(case("eye_swapped.raw")))
    assert f["bits_checked"] == good["bits_checked"] > 100
    assert f["bit_errors"] == f["bits_checked"]
    assert f["swing_vpp"] == pytest.approx(-good["swing_vpp"], rel=1e-6)
    assert f["eye_height_v"] < 0
    assert f["delay_ps"] == pytest.approx(good["delay_ps"])


def test_eye_p_and_n_given_swapped_reads_every_bit_wrong():
    f = figures(run_eye(case("eye_prbs7.raw"), "v(on)", "v(op)"))
    assert f["bit_errors"] == f["bits_checked"] > 100


def ideal(bits, rate, t0, delay, edge=10e-12, step=1e-12, tend=None):
    """NRZ +-0.5 V with linear edges, each crossing on a boundary, delayed by delay."""
    ui = 1 / rate
    tend = tend or t0 + delay + (len(bits) + 2) * ui
    t = np.arange(0, tend, step)
    lv = np.array([1.0 if b else -1.0 for b in bits]) * 0.5
    x = (t - t0 - delay) / ui                     # position in bits
    i = np.clip(np.floor(x).astype(int), 0, len(bits) - 1)
    d = np.where((x >= 0) & (x < len(bits)), lv[i], 0.0)
    # edges: ramp across the boundary at the nearest bit start
    k = np.round(x).astype(int)
    near = (np.abs(x - k) * ui < edge / 2) & (k >= 1) & (k < len(bits))
    a, b = lv[np.clip(k - 1, 0, len(bits) - 1)], lv[np.clip(k, 0, len(bits) - 1)]
    frac = ((x - k) * ui + edge / 2) / edge
    d = np.where(near, a + (b - a) * frac, d)
    return t, d


@pytest.mark.parametrize("delay_ui", [0.0, 1.0, 3.3, 17.75, 63.2])
def test_align_finds_a_known_delay(delay_ui):
    bits = np.array(prbs.prbs7(300))
    rate, t0 = 16e9, 1e-9
    t, d = ideal(bits, rate, t0, delay_ui / rate)
    a = eye.align(t, d, bits, rate, t0, tmin=3e-9)
    # the ideal eye is flat between edges: the phase is in its middle, the bit centre
    assert a["delay"] * rate == pytest.approx(delay_ui, abs=1.5 / 64)
    f = eye.eye_figures(bits, a)
    assert f["bit_errors"] == 0 and f["swing_vpp"] == pytest.approx(1.0)
    assert f["eye_height_v"] == pytest.approx(1.0)


def test_align_counts_known_errors_and_inversion():
    bits = np.array(prbs.prbs7(300))
    rate, t0 = 16e9, 1e-9
    sent = bits.copy()
    flips = [150, 151, 200, 250, 280]
    sent[flips] ^= 1                          # the output carries five wrong bits
    t, d = ideal(sent, rate, t0, 2.4 / rate)
    a = eye.align(t, d, bits, rate, t0, tmin=3e-9)
    assert eye.eye_figures(bits, a)["bit_errors"] == 5
    a = eye.align(t, -d, bits, rate, t0, tmin=3e-9)
    f = eye.eye_figures(bits, a)
    assert f["bit_errors"] == f["bits_checked"] - 5
    assert a["delay"] * rate == pytest.approx(2.4, abs=1.5 / 64)


def test_missing_file():
    assert_failed(run_eye("tests/cases/no_such.raw"), "cannot read")


def test_truncated_raw(tmp_path):
    p = tmp_path / "cut.raw"
    p.write_bytes(open(case("eye_prbs7.raw"), "rb").read()[:-1000])
    assert_failed(run_eye(str(p)), "truncated binary data")


def test_corrupted_header(tmp_path):
    p = tmp_path / "bad.raw"
    data = open(case("eye_prbs7.raw"), "rb").read()
    p.write_bytes(data.replace(b"Flags: real", b"Flags: rael", 1))
    assert_failed(run_eye(str(p)), "unknown or unsupported flag")


def test_nan_in_data(tmp_path):
    p = tmp_path / "nan.raw"
    data = open(case("eye_prbs7.raw"), "rb").read()
    p.write_bytes(data[:-8] + struct.pack("<d", float("nan")))
    assert_failed(run_eye(str(p)), "NaN")


def test_missing_vector():
    assert_failed(run_eye(case("eye_prbs7.raw"), "v(outp)", "v(on)"), "no vector 'v(outp)'")


def test_bad_bits_file(tmp_path):
    p = tmp_path / "x.bits"
    p.write_text("# rate = 1.6e+10\n0101201\n")
    r = run_script("eye", case("eye_prbs7.raw"), "--p", "v(op)", "--n", "v(on)", "--bits", str(p),
                   "--rate", "16e9", "--t0", "0.5e-9", "--skip", "2.5e-9")
    assert_failed(r, "one line of 0/1")


def test_skip_past_the_data_finds_nothing():
    r = run_script("eye", case("eye_prbs7.raw"), "--p", "v(op)", "--n", "v(on)", "--bits",
                   case("eye_prbs7.bits"), "--rate", "16e9", "--t0", "0.5e-9", "--skip", "20e-9")
    assert_failed(r, "fewer than")


def test_missing_argument():
    r = run_script("eye", case("eye_prbs7.raw"), "--p", "v(op)", "--n", "v(on)")
    assert_failed(r, "required")
