# ==============================================================================================
# test_model.py: tests of the model fits
# ==============================================================================================
"""meas/model.py: the response and transfer fits, and a refusal outside signoff."""
import numpy as np
import pytest

from conftest import assert_failed, run_script
import model
import sparam
from figures import MeasError

F = np.logspace(7, np.log10(50e9), 150)
TRUE = (3.3, 4.2e9, 7.5e9, 2.4e9)


def response(p):
    gain, fp1, fp2, fz = p
    return 20 * np.log10(np.abs(gain * (1 + 1j * F / fz) / ((1 + 1j * F / fp1) * (1 + 1j * F / fp2))))


def test_response_fit_recovers_a_known_answer():
    p, rms, band = model.fit_response(F, response(TRUE))
    assert rms < 0.02
    assert band[0] == model.F_LOW and 5e9 < band[1] < 50e9
    g1 = sparam.at(F, model.model_db(F, p), 1e9, "fit")
    assert g1 == pytest.approx(sparam.at(F, response(TRUE), 1e9, "true"), abs=0.01)
    assert p[0] == pytest.approx(TRUE[0], rel=0.02)


def test_response_fit_sees_a_halved_gain():
    p, _, _ = model.fit_response(F, response(TRUE))
    q, _, _ = model.fit_response(F, response(TRUE) - 20 * np.log10(2))
    assert q[0] == pytest.approx(p[0] / 2, rel=0.01)


def test_response_fit_orders_the_poles():
    swapped = (TRUE[0], TRUE[2], TRUE[1], TRUE[3])
    p, _, _ = model.fit_response(F, response(swapped))
    assert p[1] <= p[2]


def test_response_fit_refuses_a_short_band():
    with pytest.raises(MeasError):
        model.fit_response(np.linspace(1e9, 1.1e9, 20), np.full(20, 10.0))


@pytest.mark.parametrize("vos", [-0.012, 0.007])
@pytest.mark.parametrize("sign", [1, -1])
def test_tanh_fit_recovers_gm_knee_and_offset(vos, sign):
    v = np.linspace(-0.9, 0.9, 73)
    i = sign * 0.05 * np.tanh(0.125 * (v + vos) / 0.05)
    g, isat, got, rms = model.fit_tanh(v[::-1], i[::-1])        # descending sweep too
    assert g == pytest.approx(sign * 0.125, rel=1e-3)
    assert isat == pytest.approx(0.05, rel=1e-3)
    assert got == pytest.approx(vos, abs=1e-4)
    assert rms < 1e-4


def test_tanh_fit_refuses_no_current():
    with pytest.raises(MeasError):
        model.fit_tanh(np.linspace(-1, 1, 20), np.zeros(20))
    with pytest.raises(MeasError):
        model.fit_tanh(np.zeros(5), np.zeros(5))


def test_outside_signoff_fails():
    r = run_script("model")
    assert_failed(r, "is not set")
