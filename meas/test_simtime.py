# ==============================================================================================
# test_simtime.py: tests of simtime.py
# ==============================================================================================
"""meas/simtime.py on run folders with set file times, and on unfinished or garbled ones."""
import os
import time

from conftest import assert_failed, run_script


def folder(top, path, logs):
    """A run folder under top: each log (name: seconds) last changed that long after it was created."""
    d = top / path
    d.mkdir(parents=True)
    (d / "run.log.cmd").write_text("cd . && ngspice -b run.sp\n")
    for name, seconds in logs.items():
        born = time.time()
        (d / name).write_text("x\n")
        os.utime(d / name, (born + seconds, born + seconds))
    return d


def parse(r):
    assert r.returncode == 0, r.stderr
    return {name: float(value) for name, _, value in (s.partition(" = ") for s in r.stdout.splitlines()) if value}


def test_known_sum(tmp_path):
    folder(tmp_path, "moorstack/spec/prbs16g/tt", {"run.log": 130, "post.log": 6})
    folder(tmp_path, "moorstack/spec/logic/tt", {"run.log": 30})
    folder(tmp_path, "gaincell/spec/cellstress/fast", {"run.log": 3600, "post.log": 4})
    # a fault's own signoff run, whose simulation below counts alone
    folder(tmp_path, "gaincell/faults/ri_taps_exchanged", {"run.log": 5000})
    folder(tmp_path, "gaincell/faults/ri_taps_exchanged/run/spec/cellstress/tt", {"run.log": 40, "post.log": 2})
    # the logs of other tools are no run
    d = tmp_path / "gaincell/cells/ms_gcell"
    d.mkdir(parents=True)
    (d / "extract.log.cmd").write_text("magic\n")
    (d / "extract.log").write_text("x\n")
    r = run_script("simtime", str(tmp_path) + "/", "--cores", "2")
    f = parse(r)
    assert f["sim_runs"] == 4
    assert f["sim_seconds"] == 136 + 30 + 3604 + 42
    assert f["sim_core_hours"] == round(3812 / 3600, 2)
    assert f["sim_wall_minutes_2_cores"] == round(3604 / 60, 1)
    assert "simulation moorstack: 2 runs, 166 s" in r.stdout
    assert "simulation gaincell: 2 runs, 3646 s" in r.stdout
    assert "longest run: gaincell/spec/cellstress/fast, 3604 s" in r.stdout


def test_unfinished_run(tmp_path):
    folder(tmp_path, "moorstack/spec/prbs16g/tt", {"run.log": 100})
    folder(tmp_path, "moorstack/spec/testpin/tt", {})
    assert_failed(run_script("simtime", str(tmp_path)), "did not finish")


def test_unfinished_post(tmp_path):
    d = folder(tmp_path, "moorstack/spec/static/fast", {"run.log": 100})
    (d / "post.log.cmd").write_text("python3 meas/stress.py\n")
    assert_failed(run_script("simtime", str(tmp_path)), "did not finish")


def test_changed_before_born(tmp_path):
    folder(tmp_path, "moorstack/spec/static/fast", {"run.log": -50})
    assert_failed(run_script("simtime", str(tmp_path)), "before it was created")


def test_no_runs(tmp_path):
    (tmp_path / "moorstack/spec").mkdir(parents=True)
    (tmp_path / "moorstack/spec/table.md").write_text("x\n")
    assert_failed(run_script("simtime", str(tmp_path)), "no run folder")
    assert_failed(run_script("simtime", str(tmp_path / "missing")), "no such folder")
