"""meas/testpin.py on the ngspice test-pin case (tests/cases/testpin_dut.cir) and on bad input."""
import numpy as np
import pytest

from conftest import assert_failed, case, figures, run_script
import rawfile
import testpin

ARGS = ["--bits", None, "--rate", "500e6", "--t0", "20e-9", "--segments", "4",
        "--segment-time", "300e-9", "--base-time", "80e-9", "--read-time", "20e-9"]
K = 20.0                # the case's detector: 0.1 V/V of mean |p - n|, so K = 20 reads Vpp


def run_tp(raw=None, p="v(op)", n="v(on)", pin="v(tpin)", k=K, args=None):
    a = list(args or ARGS)
    a[1] = case("testpin_prbs7.bits")
    ka = [] if k is None else ["--k", str(k)]
    return run_script("testpin", raw or case("testpin.raw"), "--p", p, "--n", n, "--pin", pin,
                      *a, *ka)


def test_case_reads_the_swing():
    f = figures(run_tp())
    v = rawfile.read_raw(case("testpin.raw"))
    t, pin = v["time"], v["v(tpin)"]
    for k in range(4):
        assert f[f"swing_{k + 1}_vpp"] == pytest.approx(0.4 * (k + 1), rel=0.005)
        # the case's baseline is 0.3 V; the pin is flat over the peak window
        a = 20e-9 + k * 300e-9 + 300e-9 - 80e-9 - 20e-9
        w = (t >= a) & (t <= a + 20e-9)
        assert np.ptp(pin[w]) < 0.03 * (pin[w].mean() - 0.3)
        end = (t >= a + 80e-9) & (t <= a + 100e-9)
        assert np.all(abs(pin[end] - 0.3) < 1e-6)
        assert f[f"reading_{k + 1}_vpp"] == pytest.approx(K * (pin[w].mean() - 0.3), rel=0.002)
        # mean |p - n| is at most Vpp/2, a little less for the edges
        assert 0.95 < f[f"ratio_{k + 1}"] <= 1.0
        assert f[f"ratio_{k + 1}"] == pytest.approx(
            f[f"reading_{k + 1}_vpp"] / f[f"swing_{k + 1}_vpp"], rel=1e-5)
    assert f["error_pct"] < 10
    assert f["swing_min_vpp"] == f["swing_1_vpp"] and f["swing_max_vpp"] == f["swing_4_vpp"]


def test_swapped_pair_reads_far_off():
    f = figures(run_tp(p="v(on)", n="v(op)"))
    assert all(f[f"swing_{k}_vpp"] < 0 for k in range(1, 5))
    assert f["error_pct"] == pytest.approx(200, abs=5)


def test_window_mean_is_exact_on_a_ramp():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = 2 * t
    assert testpin.window_mean(t, v, 0.5, 3.5) == pytest.approx(4.0)
    with pytest.raises(testpin.MeasError, match="not inside the data"):
        testpin.window_mean(t, v, 3.5, 4.5)


def test_k_is_required():
    assert_failed(run_tp(k=None), "--k")


def test_truncated_raw(tmp_path):
    p = tmp_path / "cut.raw"
    p.write_bytes(open(case("testpin.raw"), "rb").read()[:-4096])
    assert_failed(run_tp(str(p)), "truncated binary data")


def test_missing_pin_vector():
    assert_failed(run_tp(pin="v(tp)"), "no vector 'v(tp)'")


def test_segment_past_the_data():
    a = list(ARGS)
    a[a.index("--segments") + 1] = "5"
    assert_failed(run_tp(args=a), "not inside the data")


def test_corrupted_header(tmp_path):
    p = tmp_path / "bad.raw"
    data = open(case("testpin.raw"), "rb").read()
    p.write_bytes(data.replace(b"No. Points:", b"No. Pints:", 1))
    assert_failed(run_tp(str(p)), "unknown header line")
