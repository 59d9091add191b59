#!/usr/bin/env bash
# ==============================================================================================
# review.sh: recorded runs of the design review on changed copies
# ==============================================================================================
# usage: benches/review.sh r2|r5|r7|r10|r18|r21|r22|r25|r26
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
run=${1:?usage: benches/review.sh r2|r5|r7|r10|r18|r21|r22|r25|r26}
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
# gain cell's own netlist needs VIEW --schematic, or a new layout (relayout), because the driver
# otherwise simulates its extraction. CONFIG names another configuration (the crossed corners), AT
# bench parameters, space-separated (each a signoff sim --at).
sim() {
  local dir="build/review/$run/$1" view=${4:-} out="out_$2_$3"
  echo "== $1 ($2, $3${view:+, $view})"
  # a missed row makes signoff sim exit non-zero; a run with no figures line is the failure here
  (cd "$dir/project" && signoff sim "${CONFIG:-signoff/moorstack.toml}" "$2" --corner "$3" $view $(for a in ${AT:-}; do printf -- '--at %s ' "$a"; done) \
     --out "$root/$dir/$out") \
    > "$dir/$out.log" 2>&1 || true
  grep -E "^$2 $3" "$dir/$out.log" || { tail -5 "$dir/$out.log" >&2; exit 1; }
  if grep -rqs 'Transient op' "$dir/$out/spec/$2"/*/run.log; then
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
def relayout():
    import subprocess
    subprocess.run(["make", "netlists", "layout"], check=True, capture_output=True)
'
export REVIEW_EDITS

# ---- the runs -------------------------------------------------------------------------------

gcell=build/netlists/ms_gcell.spice
mux_short='sub("spice/moorstack.spice", r"^(ximux .*)$", r"* \1\nrshp imp glp 1m\nrshn imn gln 1m\nrimb imb vdd 10k", 1)'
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
sub('$gcell', r'^\.ends', 'vcmx vcmx vss {0.51*vdd}\n.ends', 1)"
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
sub('build/netlists/ms_bias.spice', r'^(XMd .*) w=[0-9.]+u', r'\1 w=2u', 1)
sub('build/netlists/ms_bias.spice', r'^(XRk .*)$', r'* \1', 1)
sub('benches/static.sp', r'0\.48\*vdd', '0.318*vdd', 1)"
      sim raised static tt; sim first_cut static tt ;;
  # ac, slow and fast_hot, gain cells extracted: the input mux as built before its gates followed
  # the line (the last commit with vhi and vlo rails), a wire with the pin bias kept, and the mux
  # whose gates follow their channels
  r21) old=
      for c in $(git log --format=%h -- cells/ms_imux.sch); do
        git show "$c:cells/ms_imux.sch" | grep -q 'name=Rh1 ' && { old=$c; break; }; done
      [ -n "$old" ] || { echo "review: no commit with the rail-driven mux in this clone's history" >&2; exit 1; }
      variant rail_mux "import subprocess
open('cells/ms_imux.sch', 'w').write(subprocess.run(['git', '-C', '$root', 'show', '$old:cells/ms_imux.sch'], capture_output=True, text=True, check=True).stdout)
subprocess.run(['make', 'netlists'], check=True, capture_output=True)
sub('spice/moorstack.spice', r'^(ximux .*) vg1 imb vdd ', r'\1 vg1 vdd ', 1)
sub('spice/moorstack.spice', r'^(\.ends moorstack)', r'rimb imb vdd 10k\n\1', 1)"
      variant wire "sub('spice/moorstack.spice', r'^(ximux .*)$', r'* \1\nrwp imp glp 1m\nrwn imn gln 1m\nrbp imp vg1 10k\nrbn imn vg1 10k\nrimb imb vdd 10k', 1)"
      variant follower_mux ''
      for c in slow fast_hot; do for v in rail_mux wire follower_mux; do sim $v ac $c; done; done ;;
  # sequencing up and down, slow and fast, order 1, 100 nF blocks: the termination centre on the
  # ladder through Rc (the last commit whose top level ties the termination to vg1), the same with
  # vg2 and vg3 held at most their nominal offsets above the line's common mode (ideal sources
  # standing in for such a circuit), and the buffer that drives the centre
  r22) old=
      for c in $(git log --format=%h -- spice/moorstack.spice); do
        git show "$c:spice/moorstack.spice" | grep -q '^xgterm gep gen vg1 ' && { old=$c; break; }; done
      [ -n "$old" ] || { echo "review: no commit with the termination on vg1 in this clone's history" >&2; exit 1; }
      restore="import subprocess
for f in ['cells/ms_gterm.sch', 'spice/moorstack.spice']:
    open(f, 'w').write(subprocess.run(['git', '-C', '$root', 'show', '$old:' + f], capture_output=True, text=True, check=True).stdout)
subprocess.run(['make', 'netlists'], check=True, capture_output=True)"
      variant centre_on_ladder "$restore"
      variant gates_follow_line "$restore
sub('spice/moorstack.spice', r'^xbias ibias vt vg1 vg2 vg3 ', 'xbias ibias vt vg1 vg2l vg3l ', 1)
sub('spice/moorstack.spice', r'^(\.ends moorstack)', r'bvg2 vg2 vss v = min(v(vg2l), (v(gep) + v(gen))/2 + 0.305*v(vdd))\nbvg3 vg3 vss v = min(v(vg3l), (v(gep) + v(gen))/2 + 0.44*v(vdd))\n\1', 1)"
      variant buffer ''
      for c in slow fast; do for v in centre_on_ladder gates_follow_line buffer; do
        AT=order=1 sim $v sequencing $c; done; done ;;
  # The cell's levers priced on the extracted cell (each variant redrawn): ac at slow and fast_hot,
  # static at slow_cold and fast, ac at the crossed corner ss, 3.135 V, 100 C, bcs
  r25) gsch=cells/ms_gcell.sch tcl=layout/ms_gcell.tcl bsch=cells/ms_bias.sch
      m1="sub('$gsch', r'(name=M1[pn] l=0.13u w=5u ng=1) m=22', r'\\1 m=FINGERS', 2)
sub('$tcl', r'set M1_m  22', 'set M1_m  FINGERS', 1)"
      tail44="sub('$gsch', r'(name=Mt l=0.2u w=5u ng=1) m=42', r'\\1 m=44', 1)
sub('$tcl', r'set Mt_m  42', 'set Mt_m  44', 1)"
      rk40="sub('$bsch', r'name=Md l=0.2u w=2.28u', 'name=Md l=0.2u w=2.66u', 1)
sub('$bsch', r'name=Rk w=0.5e-6 l=44.71e-6', 'name=Rk w=0.5e-6 l=22.30e-6', 1)"
      variant as_built ''
      variant m1_20 "${m1//FINGERS/20}
relayout()"
      variant m1_24 "${m1//FINGERS/24}
relayout()"
      variant tail_44 "$tail44
relayout()"
      variant rk_40 "$rk40
relayout()"
      variant tail_44_rk_40 "$tail44
$rk40
relayout()"
      variant m1_24_rk_40 "${m1//FINGERS/24}
$rk40
relayout()"
      for v in as_built m1_20 m1_24 tail_44 rk_40 tail_44_rk_40 m1_24_rk_40; do
        sim $v ac slow; sim $v ac fast_hot; sim $v static slow_cold; sim $v static fast
        CONFIG=benches/crossed.toml sim $v ac ss_bcs_hot; done ;;
  # code_change at fast_hot, 3.465 V, 30 us with no edge before its end: the drains' common mode
  # through a code change (3 to 0, 0 to 3) with the switched share's 10 us RC and with Rs at its
  # least length (about 1.4 kohm, so the RC is about 30 ns and the share follows the pins)
  r26) variant rc_10us ''
      variant no_rc "sub('build/netlists/ms_bias.spice', r'^(XRs ps pg vss rhigh w=0.5e-6) l=[0-9.e-]+', r'\1 l=0.5e-6', 1)"
      for v in rc_10us no_rc; do for c in 3 0; do
        AT="vdd=3.465 cfrom=$c tedge=30e-6" sim $v code_change fast_hot; done; done ;;
  *) echo "usage: benches/review.sh r2|r5|r7|r10|r18|r21|r22|r25|r26" >&2; exit 2 ;;
esac
