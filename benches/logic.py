#!/usr/bin/env python3
# ==============================================================================================
# logic.py: the PRBS7 logic's Verilator and Icarus testbenches
# ==============================================================================================
"""Build and run the PRBS7 logic's two testbenches in $SIGNOFF_DIR and print their figures.

usage: signoff sim signoff/moorstack.toml logic
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ms_prbs7.sv"
TB_SEQUENCE = ROOT / "tb" / "ms_prbs7_tb.sv"
TB_RESET = ROOT / "tb" / "ms_prbs7_reset_tb.sv"

# Forcing lfsr_q (the all-zero case) makes Verilator report it as flopped both synchronously and
# asynchronously, so that one warning is not an error here. --no-sched-zero-delay is safe, because
# every delay in the testbench is non-zero.
VERILATOR_FLAGS = ["--binary", "--timing", "-Wall", "-Wno-SYNCASYNCNET", "--no-sched-zero-delay",
                   "--x-initial", "unique", "--build-jobs", "2"]
# registers start from random values drawn from a fixed seed
VERILATOR_RUN = ["+verilator+rand+reset+2", "+verilator+seed+7"]


def step(name, command, out_dir):
    """Run one command, log it in out_dir/name.log, stop on a non-zero exit."""
    result = subprocess.run([str(word) for word in command], cwd=out_dir,
                            capture_output=True, text=True)
    log = out_dir / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
        sys.exit(f"logic: {name} failed (exit {result.returncode}), see {log}")
    return result.stdout


def figure(name, text, source):
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        sys.exit(f"logic: {source} printed {len(values)} lines '{name} = N', one expected")
    return int(values[0])


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("logic: SIGNOFF_DIR is not set (run through signoff sim)")
    out_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"logic: {tool} is not on PATH")

    # ---- Verilator: sequence, release, escape, toggle, near-edge cases ----

    build_dir = out_dir / "verilator"
    shutil.rmtree(build_dir, ignore_errors=True)
    step("verilator_build",
         ["verilator", *VERILATOR_FLAGS, "--top-module", "ms_prbs7_tb", "-Mdir", build_dir,
          "-o", "ms_prbs7_tb", RTL, TB_SEQUENCE], out_dir)
    text = step("verilator_run", [build_dir / "ms_prbs7_tb", *VERILATOR_RUN], out_dir)
    print("".join(line + "\n" for line in text.splitlines() if not line.startswith("- ")), end="")
    figure("failures", text, "the Verilator testbench")

    # ---- Icarus: outputs known after te = 0 ----

    image = out_dir / "ms_prbs7_reset_tb.vvp"
    image.unlink(missing_ok=True)
    step("iverilog_build",
         ["iverilog", "-g2012", "-Wall", "-s", "ms_prbs7_reset_tb", "-o", image, RTL, TB_RESET],
         out_dir)
    text = step("iverilog_run", ["vvp", "-n", image], out_dir)
    print("".join(line + "\n" for line in text.splitlines() if "$finish" not in line), end="")
    figure("unknown_outputs", text, "the Icarus testbench")
    return 0


if __name__ == "__main__":
    sys.exit(main())
