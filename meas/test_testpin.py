# ==============================================================================================
# test_testpin.py: tests of testpin.py
# ==============================================================================================
"""meas/testpin.py on the ngspice test-pin case (tests/cases/testpin_dut.cir) and on bad input."""
import numpy as np
import pytest

from conftest import assert_failed, case, figures, run_script
import rawfile
import testpin

# the case: four segments of 300 ns from 20 ns, tsel 1 (peak) for the first 220 ns of each
ARGS = ["--bits", None, "--rate", "500e6", "--t0", "20e-9", "--segments", "4",
        "--segment-time", "300e-9", "--peak-window", "200e-9:220e-9",
        "--base-window", "280e-9:300e-9", "--swing-window", "90e-9:280e-9"]
K = 20.0                # the case's detector: 0.1 V/V of mean |p - n|, so K = 20 reads Vpp


def run_tp(*raws, p="v(op)", n="v(on)", pin="v(tpin)", k=K, args=None):
    a = list(args or ARGS)
    a[1] = case("testpin_prbs7.bits")
    ka = [] if k is None else ["--k", str(k)]
    return run_script("testpin", *(raws or [case("testpin.raw")]), "--p", p, "--n", n,
                      "--pin", pin, *a, *ka)


def test_case_reads_the_swing():
    f = figures(run_tp())
    v = rawfile.read_raw(case("testpin.raw"))
    t, pin = v["time"], v["v(tpin)"]
    for k in range(4):
        assert f[f"swing_{k + 1}_vpp"] == pytest.approx(0.4 * (k + 1), rel=0.005)
        # the case's baseline is 0.3 V; the pin is flat over the peak window
        a = 20e-9 + k * 300e-9 + 200e-9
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


def test_halved_k_reads_half():
    f = figures(run_tp(k=K / 2))
    for k in range(1, 5):
        assert 0.47 < f[f"ratio_{k}"] <= 0.5
    assert f["error_pct"] == pytest.approx(50, abs=3)


def test_negative_k_reads_far_off():
    f = figures(run_tp(k=-K))
    assert all(f[f"reading_{k}_vpp"] < 0 for k in range(1, 5))
    assert f["error_pct"] == pytest.approx(200, abs=5)


def test_swapped_pair_reads_far_off():
    f = figures(run_tp(p="v(on)", n="v(op)"))
    assert all(f[f"swing_{k}_vpp"] < 0 for k in range(1, 5))
    assert f["error_pct"] == pytest.approx(200, abs=5)


def synth_raw(path, swing, ratio, k=-10.0, overshoot=0.0):
    """One swing as the driver's deck writes it: PRBS7 of the case's bits from 20 ns, 100 ps
    edges, p - n = +/- swing / 2 (after each edge, overshoot x swing / 2 more for 200 ps); the
    pin at 0.5 V, and from 100 ns on at the level that reads ratio x swing with this K."""
    bits = np.array([int(c) for c in open(case("testpin_prbs7.bits")).read().split()[-1]])
    ui, t0, edge = 2e-9, 20e-9, 100e-12
    t = [0.0, t0]
    lv = [0.0, 0.0]
    for i, b in enumerate(bits):
        if overshoot and i and b != bits[i - 1]:
            peak = (b - 0.5) * (1 + overshoot)
            t += [t0 + i * ui + edge, t0 + i * ui + 300e-12, t0 + i * ui + 400e-12]
            lv += [peak, peak, b - 0.5]
        else:
            t += [t0 + i * ui + edge]
            lv += [b - 0.5]
        t += [t0 + (i + 1) * ui]
        lv += [b - 0.5]
    t, d = np.array(t), swing * np.array(lv)
    pin = np.where(t < 100e-9, 0.5, 0.5 + ratio * swing / k)
    vals = np.stack([t, 1 + d / 2, 1 - d / 2, pin], axis=1)
    head = ("Title: synthetic test-pin swing\nDate: none\nPlotname: Transient Analysis\n"
            "Flags: real\nNo. Variables: 4\nNo. Points: %d\nVariables:\n"
            "\t0\ttime\ttime\n\t1\tv(op)\tvoltage\n\t2\tv(on)\tvoltage\n"
            "\t3\tv(tpin)\tvoltage\nBinary:\n" % len(t))
    with open(path, "wb") as fh:
        fh.write(head.encode() + vals.astype("<f8").tobytes())
    return str(path)


ONE = ["--bits", None, "--rate", "500e6", "--t0", "20e-9", "--base-window", "10e-9:30e-9",
       "--peak-window", "250e-9:290e-9", "--swing-window", "20e-9:280e-9"]


def test_one_swing_a_raw_known_answer(tmp_path):
    f = figures(run_tp(synth_raw(tmp_path / "a.raw", 0.4, 1.05), k=-10, args=ONE))
    assert f["swing_1_vpp"] == pytest.approx(0.4, rel=1e-3)
    assert f["reading_1_vpp"] == pytest.approx(0.42, rel=1e-6)
    assert f["error_pct"] == pytest.approx(5.0, abs=0.05)


def test_swing_is_the_settled_level_not_the_overshoot(tmp_path):
    # a 20% overshoot for 200 ps after each edge widens the eye there; the true swing is read
    # half a bit after the crossings
    f = figures(run_tp(synth_raw(tmp_path / "o.raw", 0.8, 1.0, overshoot=0.2), k=-10, args=ONE))
    assert f["swing_1_vpp"] == pytest.approx(0.8, rel=1e-3)
    assert f["ratio_1"] == pytest.approx(1.0, rel=1e-3)


def test_worst_swing_is_picked_in_both_orders(tmp_path):
    a = synth_raw(tmp_path / "a.raw", 0.4, 1.05)
    b = synth_raw(tmp_path / "b.raw", 1.6, 0.92)
    for order in ((a, b), (b, a)):
        f = figures(run_tp(*order, k=-10, args=ONE))
        assert f["error_pct"] == pytest.approx(8.0, abs=0.05)
        assert f["swing_min_vpp"] == pytest.approx(0.4, rel=1e-3)
        assert f["swing_max_vpp"] == pytest.approx(1.6, rel=1e-3)
    f = figures(run_tp(b, a, k=-10, args=ONE))
    assert f["swing_1_vpp"] == pytest.approx(1.6, rel=1e-3)
    assert f["ratio_2"] == pytest.approx(1.05, rel=1e-3)


def test_window_mean_is_exact_on_a_ramp():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = 2 * t
    assert testpin.window_mean(t, v, 0.5, 3.5) == pytest.approx(4.0)
    with pytest.raises(testpin.MeasError, match="not inside the data"):
        testpin.window_mean(t, v, 3.5, 4.5)


def test_k_is_required():
    assert_failed(run_tp(k=None), "--k")


def test_backward_window_fails():
    a = list(ARGS)
    a[a.index("--peak-window") + 1] = "220e-9:200e-9"
    assert_failed(run_tp(args=a), "does not end after it starts")


def test_missing_raw_fails():
    assert_failed(run_tp(case("testpin.raw") + ".absent"), "No such file")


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
