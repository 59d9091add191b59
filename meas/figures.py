# ==============================================================================================
# figures.py: error type, figure printer and runner
# ==============================================================================================
"""Shared plumbing of the measurement scripts: the error type, the figure printer, the runner.

A script prints its figures as 'name = number' lines only when every figure is a finite number;
any error goes to stderr with no figure line, and the exit code is 1.

usage: from figures import MeasError, print_figures, run
"""
import math
import sys

from rawfile import RawFileError


class MeasError(Exception):
    pass


def print_figures(figs):
    """Print {name: value} as 'name = value' lines, all or none."""
    for name, v in figs.items():
        if not math.isfinite(v):
            raise MeasError(f"figure {name} is {v}")
    for name, v in figs.items():
        print(f"{name} = {v:.6g}" if isinstance(v, float) else f"{name} = {v}")


def run(main):
    """Call main(); on a measurement, raw-file or I/O error print it and exit 1."""
    prog = sys.argv[0].rsplit("/", 1)[-1]
    try:
        main()
    except (MeasError, RawFileError, OSError, ValueError) as e:
        print(f"{prog}: error: {e}", file=sys.stderr)
        sys.exit(1)
    sys.exit(0)
