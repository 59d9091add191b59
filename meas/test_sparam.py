# ==============================================================================================
# test_sparam.py: tests of sparam.py
# ==============================================================================================
"""meas/sparam.py on ngspice .sp runs of tests/cases/sp_amp.cir, against the analytic answer."""
import numpy as np
import pytest

from conftest import assert_failed, case, figures, run_script
import sparam

GAIN_ROW_DB = 10.0      # gain row: at least 10 dB differential at 1 GHz

# sp_amp.cir parameters of each case (make_cases.py)
CASES = {"sp_13db": dict(gd=0.089337, gc=0.02, cin=0.2e-12, cout=0.5e-12, rdiff=1e9),
         "sp_halved": dict(gd=0.0446685, gc=0.02, cin=0.2e-12, cout=0.5e-12, rdiff=1e9),
         "sp_rdiff": dict(gd=0.089337, gc=0.02, cin=0.2e-12, cout=0.5e-12, rdiff=200.0)}


def par(*zs):
    return 1 / sum(1 / z for z in zs)


def analytic(f, gd, gc, cin, cout, rdiff):
    """Mixed-mode S (d1 d2 c1 c2) of sp_amp.cir from its half circuits, Z0 = 50 ohm a side."""
    jw = 2j * np.pi * f
    zi_d = par(50, 1 / (jw * cin), rdiff / 2)
    zi_c = par(50, 1 / (jw * cin))
    zo = par(50, 1 / (jw * cout))
    zx = par(25, 1 / (jw * cout))
    g = lambda z: (z - 50) / (z + 50)
    m = np.zeros((len(f), 4, 4), dtype=complex)
    m[:, 0, 0], m[:, 1, 1] = g(zi_d), g(zo)
    m[:, 1, 0] = 2 * gd * zx * (1 + g(zi_d))
    m[:, 2, 2], m[:, 3, 3] = g(zi_c), g(zo)
    m[:, 3, 2] = gc * zx * (1 + g(zi_c))
    return m


@pytest.mark.parametrize("name", list(CASES))
def test_mixed_mode_matches_analytic(name):
    """Checks the port order: skrf's se2gmm(p=2) on ngspice's s_i_j with pairs (1,2), (3,4)."""
    f, s = sparam.read_s4(case(name + ".raw"))
    mm = sparam.mixed_mode(f, s)
    np.testing.assert_allclose(mm, analytic(f, **CASES[name]), atol=1e-6)


def test_rdiff_case_tells_modes_apart():
    f, s = sparam.read_s4(case("sp_rdiff.raw"))
    mm = sparam.mixed_mode(f, s)
    assert mm[0, 0, 0].real == pytest.approx(-0.2, abs=1e-4)   # 100 ohm || 200 ohm in 100
    assert abs(mm[0, 2, 2]) < 1e-3                              # common mode matched
    assert mm[0, 1, 0].real == pytest.approx(0.8 * 50 * 0.089337, rel=1e-4)  # non-inverting


def test_figures_of_the_13db_case():
    fig = figures(run_script("sparam", case("sp_13db.raw")))
    f, s = sparam.read_s4(case("sp_13db.raw"))
    m = analytic(f, **CASES["sp_13db"])
    g = 20 * np.log10(abs(m[:, 1, 0]))
    ff = np.logspace(8, 10.5, 200001)
    gf = 20 * np.log10(abs(analytic(ff, **CASES["sp_13db"])[:, 1, 0]))
    g1 = np.interp(9, np.log10(ff), gf)
    assert fig["gain_1g_db"] == pytest.approx(g1, abs=0.01)
    assert fig["gain_1g_db"] == pytest.approx(13.0, abs=0.1)
    bw = ff[np.argmax((ff > 1e9) & (gf < g1 - 3))] / 1e9
    assert fig["bw_3db_ghz"] == pytest.approx(bw, rel=0.02)        # log-f interpolation
    mu = 1 / abs(m[:, 1, 1])                                        # unilateral: 1 / |S22|
    assert fig["mu_min"] == pytest.approx(mu.min(), rel=1e-4)
    band = f <= 8e9
    s11 = 20 * np.log10(abs(analytic(np.array([8e9]), **CASES["sp_13db"])[0, 0, 0]))
    assert fig["s11_max_db"] == pytest.approx(s11, abs=0.05)
    assert fig["s22_max_db"] >= 20 * np.log10(abs(m[band, 1, 1])).max() - 1e-9
    assert fig["cm_gain_1g_db"] == pytest.approx(20 * np.log10(25 * 0.02), abs=0.05)
    assert np.all(g[f < 1e9] > g1 - 0.1)


def test_halved_gain_reads_6db_less_and_misses_the_gain_row():
    good = figures(run_script("sparam", case("sp_13db.raw")))
    half = figures(run_script("sparam", case("sp_halved.raw")))
    assert good["gain_1g_db"] >= GAIN_ROW_DB
    assert half["gain_1g_db"] == pytest.approx(good["gain_1g_db"] - 20 * np.log10(2), abs=0.01)
    assert half["gain_1g_db"] < GAIN_ROW_DB


def test_mu_of_known_two_ports():
    # matched 6 dB attenuator: S11 = S22 = 0, S12 = S21 = 0.5: mu = 1 / 0.25
    s = np.array([[[0, 0.5], [0.5, 0]]], dtype=complex)
    assert sparam.mu(s)[0] == pytest.approx(4.0)
    # unilateral with S22 = 0.5: mu = 1 / |S22| whatever S11
    s = np.array([[[0.3j, 0], [3, 0.5]]], dtype=complex)
    assert sparam.mu(s)[0] == pytest.approx(2.0)


def test_data_that_stop_short_are_an_error():
    f, s = sparam.read_s4(case("sp_13db.raw"))
    keep = f < 5e9
    mm = sparam.mixed_mode(f[keep], s[keep])
    g = sparam.db(mm[:, 1, 0])
    with pytest.raises(sparam.MeasError, match="stays within 3 dB"):
        sparam.bandwidth(f[keep], g, sparam.at(f[keep], g, 1e9, "gain"))
    with pytest.raises(sparam.MeasError, match="below 8e"):
        sparam.figures(f[keep], mm)
    keep = f > 2e9
    with pytest.raises(sparam.MeasError, match="outside the data"):
        sparam.figures(f[keep], sparam.mixed_mode(f[keep], s[keep]))


def test_png(tmp_path):
    png = tmp_path / "sp.png"
    figures(run_script("sparam", case("sp_13db.raw"), "--png", str(png)))
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 100_000


@pytest.mark.parametrize("name, reason", [("sp_truncated.raw", "truncated binary data"),
                                          ("sp_badheader.raw", "header")])
def test_garbled_case_fails_cleanly(name, reason):
    assert_failed(run_script("sparam", case(name)), reason)


def test_missing_s_vector():
    # the eye case is a transient: no frequency, no S vectors
    assert_failed(run_script("sparam", case("eye_prbs7.raw")), "no vector 'frequency'")


def test_missing_file():
    assert_failed(run_script("sparam", "tests/cases/no_such.raw"), "cannot read")
