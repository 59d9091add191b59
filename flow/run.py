#------------------------------------------------------------------------------
# run.py: ms_prbs7 through the stock OpenROAD flow, then its figures
#------------------------------------------------------------------------------
# python3 flow/run.py [OUT]    (OUT defaults to $SIGNOFF_DIR)
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "ms_prbs7" / "config.mk"
SDC = ROOT / "flow" / "ms_prbs7" / "constraint.sdc"
CORNERS = ("slow", "fast")
THREADS = 2

# The final session: both corners on the routed block and its own extraction. Every figure line
# starts with "figure" so that a missing one is seen.
FINAL_STA = r"""
read_db $env(RESULTS)/6_final.odb
define_corners slow fast
foreach lib $env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(RESULTS)/6_final.spef

check_setup -verbose > $env(OUT)/final_check_setup.rpt

# drivers without parasitics, less the clock tree's dummy loads, which drive no net
report_parasitic_annotation -report_unannotated > $env(OUT)/final_annotation.rpt
set file [open $env(OUT)/final_annotation.rpt]
set sections 0
set found 0
set listed 0
set unannotated 0
foreach line [split [read $file] "\n"] {
  if {[regexp {^Found (\d+) } $line -> count]} {
    incr sections
    incr found $count
  } elseif {[regexp {^ +(\S+)$} $line -> pin_name]} {
    incr listed
    set pin [get_pins -quiet $pin_name]
    if {[llength $pin] != 1 || [$pin net] ne "NULL"} { incr unannotated }
  }
}
close $file
if {$sections != 2 || $found != $listed} { error "unparsed annotation report" }
puts "figure unannotated_drivers $unannotated"

foreach corner {slow fast} {
  puts "figure corner $corner setup [sta::worst_slack -corner $corner -max]"
  puts "figure corner $corner hold [sta::worst_slack -corner $corner -min]"
  report_checks -scenes $corner -path_delay min_max -group_path_count 5 \
    -format full_clock_expanded -fields {slew cap} > $env(OUT)/final_$corner.rpt
}

puts "figure antenna_nets [check_antennas -report_file $env(OUT)/final_antenna.rpt]"

# a signal net with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "figure unrouted_nets $unrouted"
"""


def fail(message):
    sys.exit(f"flow: {message}")


def run(command, log, env):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {done.returncode} (see {log})")


def make_variable(make, name, env):
    done = subprocess.run(make + [f"print-{name}"], capture_output=True, text=True, env=env)
    found = re.search(rf"^{name}: (.+)$", done.stdout, re.M)
    if done.returncode != 0 or not found:
        fail(f"the flow does not define {name}")
    return found.group(1).split()


def route_drc_count(reports, logs):
    report = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    if not report.is_file() or not metrics.is_file():
        fail(f"no detailed-route DRC report or metrics in {reports.parent}")
    lines = report.read_text().splitlines()
    listed = sum(1 for line in lines if line.startswith("violation type:"))
    counted = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if counted is None or int(counted) != listed:
        fail(f"DRC report lists {listed} violations, route metrics say {counted}")
    return listed


def main():
    if len(sys.argv) > 2:
        fail("usage: python3 flow/run.py [OUT]")
    out = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not out:
        fail("no run folder: give OUT or set SIGNOFF_DIR")
    out = Path(out).resolve()
    if out == ROOT or ROOT.is_relative_to(out):
        fail(f"the run folder {out} holds the project")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")

    # stock flow, without the flags and variables that a calling make passes down
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    out.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(out / folder, ignore_errors=True)
    make = ["make", "--no-print-directory", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={out}", f"NUM_CORES={THREADS}"]
    run(make + ["finish"], out / "flow.log", env)

    stem = Path("ihp-sg13g2", "ms_prbs7", "base")
    results, reports, logs = out / "results" / stem, out / "reports" / stem, out / "logs" / stem
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"the flow wrote no {name}")

    # final timing, antennas, unrouted nets
    sta_env = dict(env, RESULTS=str(results), OUT=str(out), SDC=str(SDC),
                   SLOW_LIB_FILES=" ".join(make_variable(make, "SLOW_LIB_FILES", env)),
                   FAST_LIB_FILES=" ".join(make_variable(make, "FAST_LIB_FILES", env)))
    (out / "final_sta.tcl").write_text(FINAL_STA)
    run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
         str(out / "final_sta.tcl")], out / "final_sta.log", sta_env)
    log = (out / "final_sta.log").read_text(errors="replace")

    if (out / "final_check_setup.rpt").read_text().strip():
        fail(f"timing is not fully constrained (see {out / 'final_check_setup.rpt'})")

    slack = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            found = re.findall(rf"^figure corner {corner} {check} (\S+)$", log, re.M)
            if len(found) != 1:
                fail(f"no {check} slack at {corner} in {out / 'final_sta.log'}")
            slack[corner, check] = float(found[0])
            if not abs(slack[corner, check]) < 100:
                fail(f"no timed {check} path at {corner}")
    counts = {}
    for name in ("unannotated_drivers", "antenna_nets", "unrouted_nets"):
        found = re.findall(rf"^figure {name} (\d+)$", log, re.M)
        if len(found) != 1:
            fail(f"no {name} count in {out / 'final_sta.log'}")
        counts[name] = int(found[0])
    if counts["unannotated_drivers"]:
        fail(f"parasitics missing on some nets (see {out / 'final_annotation.rpt'})")
    drc = route_drc_count(reports, logs)

    # figures
    for corner in CORNERS:
        print(f"corner {corner}: setup slack {slack[corner, 'setup']:.3f} ns, "
              f"hold slack {slack[corner, 'hold']:.3f} ns")
    print(f"route DRC {drc}, antenna nets {counts['antenna_nets']}, "
          f"unrouted nets {counts['unrouted_nets']}")
    print(f"violations = {drc + counts['antenna_nets'] + counts['unrouted_nets']}")
    print(f"setup_slack_ns = {min(slack[c, 'setup'] for c in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slack[c, 'hold'] for c in CORNERS):.4f}")


if __name__ == "__main__":
    main()
