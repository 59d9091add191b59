#!/usr/bin/env bash
# ==============================================================================================
# review.sh: recorded runs of the design review on changed copies
# ==============================================================================================
# usage: benches/review.sh r2|r5|r7|r10|r18
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
run=${1:?usage: benches/review.sh r2|r5|r7|r10|r18}
[ -d build/netlists ] || { echo "review: run make all first" >&2; exit 1; }

# ---- copy, change, run ----------------------------------------------------------------------

# variant NAME PYTHON: copy the project into build/review/RUN/NAME/project and apply PYTHON there,
# so that the product's own files are never changed
variant() {
  local name=$1 edit=$2 dir="build/review/$run/$1"
  rm -rf "$dir"; mkdir -p "$dir/project"
  git ls-files -co --exclude-standard | grep -v '^build/' | tar -T - -c | tar -x -C "$dir/project"
  mkdir -p "$dir/project/build"
  cp -r build/netlists build/logic build/stim build/layout "$dir/project/build/"
  (cd "$dir/project" && python3 -c "$REVIEW_EDITS
$edit")
}

# sim NAME BENCH CORNER [VIEW]: signoff sim in the copy; its figures, then its notes. A change to the
# gain cell's own netlist needs VIEW --schematic, because the driver otherwise simulates its extraction.
sim() {
  local dir="build/review/$run/$1" view=${4:-}
  echo "== $1 ($2, $3${view:+, $view})"
  # a missed row makes signoff sim exit non-zero; a run with no figures line is the failure here
  (cd "$dir/project" && signoff sim signoff/moorstack.toml "$2" --corner "$3" $view --out "$root/$dir/out_$3") \
    > "$dir/sim_$3.log" 2>&1 || true
  grep -E "^$2 $3" "$dir/sim_$3.log" || { tail -5 "$dir/sim_$3.log" >&2; exit 1; }
  if grep -rqs 'Transient op' "$dir/out_$3/spec/$2"/*/run.log; then
    echo "   note: the operating point converged only by ngspice's transient fallback"
  fi
}

# Python helpers for the edits: replace text in a file, asserting that it was there
REVIEW_EDITS='
import re
def sub(path, pattern, repl, count=None):
    text = open(path).read()
    new, n = re.subn(pattern, repl, text, flags=re.M)
    assert n and (count is None or n == count), f"{path}: {pattern!r} matched {n} times"
    open(path, "w").write(new)
'
export REVIEW_EDITS

# ---- the runs -------------------------------------------------------------------------------

gcell=build/netlists/ms_gcell.spice
mux_short='sub("spice/moorstack.spice", r"^(ximux .*)$", r"* \1\nrshp imp glp 1m\nrshn imn gln 1m", 1)'
lossless='sub("spice/ms_lumped.spice", r"^\.subckt ms_lind a b lval=1n\n(.*\n)*?\.ends ms_lind", ".subckt ms_lind a b lval=1n\nl0 a b {lval}\n.ends ms_lind", 1)'

case $run in
  # stress64, tt, 3.465 V: R_i of 50 kohm on G2 and G3 against 0.25 / 0.5 Mohm
  r2) variant chosen ''
      variant ri50k "sub('$gcell', r'^(XRi[23][pn] .* rhigh w=0.5e-6) l=[0-9.e-]+', r'\1 l=16.9e-6', 4)"
      sim chosen stress64 tt --schematic; sim ri50k stress64 tt --schematic ;;
  # ac: the input mux against the mux shorted
  r5) variant mux ''
      variant short "$mux_short"
      for c in tt slow_cold; do sim mux ac $c; sim short ac $c; done ;;
  # offset: a 5 mV threshold shift planted on M1p of the first cell
  r7) variant reference ''
      variant planted "text = open('$gcell').read()
cell = re.search(r'(?ms)^\.subckt ms_gcell .*?^\.ends', text)[0]
planted = cell.replace('.subckt ms_gcell ', '.subckt ms_gcell_planted ', 1)
planted = re.sub(r'(?m)^(XM1p x1p) gp ', r'vplant gpx gp 5m\n\1 gpx ', planted)
assert 'vplant' in planted
open('$gcell', 'w').write(text + '\n' + planted + '\n')
sub('spice/moorstack.spice', r'^(xcell1 .*) ms_gcell$', r'\1 ms_gcell_planted', 1)"
      sim reference offset tt --schematic; sim planted offset tt --schematic ;;
  # ac, slow: where the bandwidth goes (lossless inductors, mux shorted, each tap extra removed,
  # the cells into ideal lines)
  r10) variant as_built ''
      variant lossless "$lossless"
      variant mux_shorted "$mux_short"
      variant no_bleed "sub('$gcell', r'^(XMb[pn] .*)$', r'* \1', 2)"
      variant no_cm_network "sub('$gcell', r'^(XRc[pn] .*|XCcm .*)$', r'* \1', 3)
sub('$gcell', r'^(XMb[pn] \S+) vcm ', r'\1 vcmx ', 2)
sub('$gcell', r'^\.ends', 'vcmx vcmx vss {0.48*vdd}\n.ends', 1)"
      variant no_wire_loads "sub('$gcell', r'^(XW\S+ .*)$', r'* \1')"
      variant ideal_lines "$lossless
$mux_short"
      for v in as_built lossless mux_shorted no_bleed no_cm_network no_wire_loads ideal_lines; do
        sim $v ac slow --schematic; done ;;
  # static, tt: the first cut's ladder and mirror (vg1 0.32 vdd, 1:100) against the raised ladder
  # (vg1 0.48 vdd, 1:105)
  r18) variant raised ''
      variant first_cut "sub('build/netlists/ms_bias.spice', r'^(XRl3 .*) l=[0-9.e-]+', r'\1 l=11.2e-6', 1)
sub('build/netlists/ms_bias.spice', r'^(XRl2 .*) l=[0-9.e-]+', r'\1 l=38e-6', 1)
sub('build/netlists/ms_bias.spice', r'^(XRl1 .*) l=[0-9.e-]+', r'\1 l=36.8e-6', 1)
sub('build/netlists/ms_bias.spice', r'^(XRl0 .*) l=[0-9.e-]+', r'\1 l=40.6e-6', 1)
sub('build/netlists/ms_bias.spice', r'^(XMd .*) w=1.9u', r'\1 w=2u', 1)
sub('benches/static.sp', r'0\.48\*vdd', '0.318*vdd', 1)"
      sim raised static tt; sim first_cut static tt ;;
  *) echo "usage: benches/review.sh r2|r5|r7|r10|r18" >&2; exit 2 ;;
esac
