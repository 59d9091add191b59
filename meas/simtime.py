# ==============================================================================================
# simtime.py: simulation time left in signoff's run folders
# ==============================================================================================
"""Simulation time of every run folder under signoff's output, in seconds of one core.

usage: python3 meas/simtime.py DIR [--cores N]
"""
import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import MeasError, print_figures, run  # noqa: E402

# A run folder holds run.log.cmd. signoff writes the command files of all its runs before it starts
# them, and runs the post scripts after the simulations, so neither file's modification time marks
# a start. Each log is created as its process starts and last written as it ends, so a run lasts
# from run.log's birth to its last change, and its post script likewise in post.log. A fault's
# folder has a run.log.cmd of its own, for the whole signoff run on the planted copy, whose
# simulations are run folders below it, so only folders with no run folder below them count.
MARK = "run.log.cmd"
LOGS = ("run.log", "post.log")


def span(path):
    """Seconds from a file's birth to its last change (GNU stat; the file system must keep birth times)."""
    r = subprocess.run(["stat", "--format=%.9W %.9Y", path], capture_output=True, text=True)
    if r.returncode != 0:
        raise MeasError(f"stat {path}: {r.stderr.strip()}")
    born, changed = (float(x) for x in r.stdout.split())
    if born == 0:
        raise MeasError(f"{path}: the file system keeps no birth time")
    if changed < born:
        raise MeasError(f"{path}: last changed before it was created")
    return changed - born


def run_seconds(folder):
    """Seconds of one run: its simulation and, where there is one, its post script."""
    seconds = 0.0
    for log in LOGS:
        path = os.path.join(folder, log)
        if os.path.exists(path):
            seconds += span(path)
        elif os.path.exists(path + ".cmd"):
            raise MeasError(f"{folder}: {log}.cmd but no {log}, so the run did not finish")
    return seconds


def runs(top):
    """{configuration: [(run folder, seconds)]}, the configuration being the first folder under top."""
    top = os.path.normpath(top)
    if not os.path.isdir(top):
        raise MeasError(f"{top}: no such folder")
    marked = [folder for folder, _, files in os.walk(top) if MARK in files]
    outer = set()
    for folder in marked:
        parent = os.path.dirname(folder)
        while len(parent) > len(top) and parent not in outer:
            outer.add(parent)
            parent = os.path.dirname(parent)
    found = {}
    for folder in marked:
        if folder in outer:
            continue
        config = os.path.relpath(folder, top).split(os.sep)[0]
        found.setdefault(config, []).append((folder, run_seconds(folder)))
    if not found:
        raise MeasError(f"{top}: no run folder (no {MARK})")
    return found


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("top", help="signoff's output, e.g. build/signoff")
    ap.add_argument("--cores", type=int, default=2, help="cores of the wall-time estimate")
    a = ap.parse_args()
    if a.cores < 1:
        raise MeasError("--cores must be at least 1")
    found = runs(a.top)
    every = [item for config in found.values() for item in config]
    total = sum(seconds for _, seconds in every)
    longest = max(every, key=lambda item: item[1])

    # per configuration
    for config, items in sorted(found.items()):
        seconds = sum(s for _, s in items)
        print(f"simulation {config}: {len(items)} runs, {seconds:.0f} s, {seconds / 3600:.2f} h of one core")
    print(f"longest run: {os.path.relpath(longest[0], a.top)}, {longest[1]:.0f} s")

    # The runs of every configuration share the cores, so the simulations take at least the sum
    # over the cores and at least the longest run.
    wall = max(total / a.cores, longest[1])
    print_figures({"sim_runs": len(every), "sim_seconds": round(total),
                   "sim_core_hours": round(total / 3600, 2),
                   f"sim_wall_minutes_{a.cores}_cores": round(wall / 60, 1)})


if __name__ == "__main__":
    run(main)
