# ==============================================================================================
# conftest.py: helpers of the meas/ tests
# ==============================================================================================
"""Helpers of the meas/ tests: run a script as a subprocess and read or reject its figures."""
import os
import re
import subprocess
import sys

import pytest

MEAS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(MEAS)
CASES = os.path.join(ROOT, "tests", "cases")
FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*\S+")


def run_script(name, *args):
    """Run meas/NAME.py from the repository root; return the CompletedProcess."""
    return subprocess.run([sys.executable, os.path.join("meas", name + ".py"), *args],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def figures(r):
    """Figures of a successful run as {name: float}; every stdout line must be one."""
    assert r.returncode == 0, f"exit {r.returncode}: {r.stderr}"
    out = {}
    for line in r.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        assert sep and FIGURE.match(line), f"not a figure line: {line!r}"
        out[name] = float(value)
    assert out, "no figure printed"
    return out


def assert_failed(r, reason=None):
    """A clear error: non-zero exit, a message on stderr, no figure line on stdout."""
    assert r.returncode != 0, f"exit 0 with stdout {r.stdout!r}"
    assert r.stderr.strip(), "no error message on stderr"
    bad = [s for s in r.stdout.splitlines() if FIGURE.match(s)]
    assert not bad, f"figure lines printed on failure: {bad}"
    if reason:
        assert reason in r.stderr, f"{reason!r} not in {r.stderr!r}"


def case(name):
    path = os.path.join(CASES, name)
    if not os.path.exists(path):
        pytest.fail(f"missing case {path}: run python3 tests/cases/make_cases.py")
    return path
