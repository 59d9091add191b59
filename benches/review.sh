#!/usr/bin/env bash
# Recorded runs that the design review asks for beside the sign-off rows (doc/design_review.rst), each on
# a copy of the deck at tt, changed by sed, never on the product's files:
#   r1   testpin at tt with a 1010 pattern in place of PRBS7, same amplitudes (R1: the detector's
#        reading against the true swing for the two patterns)
#   r2   stress64 at 3.465 V with R_i = 50 kohm on G2 and G3 (against the chosen 0.25/0.5 Mohm)
#   r5   ac with the input mux shorted (1 mohm resistors in its place), against ac with the mux
#   r7   offset with a deliberate 5 mV threshold shift on M1p of the first cell only (a 5 mV source in
#        series with its gate, in a copy of the cell), which should read about 5/4 = 1.25 mV
# usage: benches/review.sh r1|r2|r5|r7   (writes build/review/NAME/ and prints the figures)
set -euo pipefail
cd "$(dirname "$0")/.."
run=$1; out=build/review/$run; mkdir -p "$out"
K=$(sed -n 's/^testpin_k *= *//p' meas/testpin_k.txt)
case $run in
  r1) python3 meas/stim.py --pattern alt --rate 500e6 --bits 125 --edge 50e-12 --t0 10e-9 --amp ain \
        --nodes sp sn --segments 4 --segment-time 450e-9 --out "$out/alt" >/dev/null
      sed -e "s#../build/stim/testpin.inc#$(realpath "$out")/alt.inc#" benches/testpin.sp > "$out/testpin_alt.sp"
      for v in prbs7 alt; do
        deck=benches/testpin.sp; bits=build/stim/testpin.bits
        [ $v = alt ] && deck="$out/testpin_alt.sp" && bits="$out/alt.bits"
        bash benches/run_tt.sh "$deck" "$out/$v" >/dev/null
        echo "== $v"
        python3 meas/testpin.py "$out/$v/testpin.raw" --p 'v(op)' --n 'v(on)' --pin 'v(tpin)' --bits "$bits" \
          --rate 500e6 --t0 10e-9 --segments 4 --segment-time 450e-9 --base-time 200e-9 --read-time 40e-9 --k "$K"
      done ;;
  r2) bash benches/run_tt.sh benches/stress64.sp "$out/ref" vdd=3.465 >/dev/null
      mkdir -p "$out/low"; cp "$out/ref/.spiceinit" "$out/low/"
      # R_i of 50 kohm: rhigh w 0.5 um, l 16.9 um
      sed -e 's/^\(XRi[23][pn] .* rhigh w=0.5e-6\) l=[0-9.e-]*/\1 l=16.9e-6/' "$out/ref/run.sp" > "$out/low/run.sp"
      grep -c 'l=16.9e-6' "$out/low/run.sp" | grep -q '^4$' || { echo "r2: the R_i edit did not apply" >&2; exit 1; }
      (cd "$out/low" && PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PWD ngspice -b run.sp > run.log 2>&1)
      for v in ref low; do echo "== R_i $v"
        python3 meas/stress.py "$out/$v/stress64.raw" --listing "$out/$v/listing.txt" --t0 2e-9 \
          --phase leadin:2e-9:8.9375e-9 --phase run:8.9375e-9:16.9375e-9 --phase after:16.9375e-9:22e-9 --group gcell:.xcell; done ;;
  r5) bash benches/run_tt.sh benches/ac.sp "$out/mux" >/dev/null
      mkdir -p "$out/short"; cp "$out/mux/.spiceinit" "$out/short/"
      sed -e 's/^\(ximux .* ms_imux\)$/* \1\nrshortp inp glp 1m\nrshortn inn gln 1m/' "$out/mux/run.sp" > "$out/short/run.sp"
      grep -q '^rshortp' "$out/short/run.sp" || { echo "r5: the short did not apply" >&2; exit 1; }
      (cd "$out/short" && PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PWD ngspice -b run.sp > run.log 2>&1)
      for v in mux short; do echo "== $v"; python3 meas/sparam.py "$out/$v/ac.raw"; done ;;
  r7) bash benches/run_tt.sh benches/offset.sp "$out/ref" >/dev/null
      mkdir -p "$out/planted"; cp "$out/ref/.spiceinit" "$out/planted/"
      python3 - "$out/ref/run.sp" > "$out/planted/run.sp" <<'PY'
import re, sys
text = open(sys.argv[1]).read()
# a copy of ms_gcell with a deliberate 5 mV shift on M1p's gate, used by the first cell alone
cell = re.search(r"(?ms)^\.subckt ms_gcell .*?^\.ends", text)[0]
planted = cell.replace(".subckt ms_gcell ", ".subckt ms_gcell_planted ", 1)
planted = re.sub(r"(?m)^(XM1p x1p) gp ", r"vplant gpx gp 5m\n\1 gpx ", planted)
assert "vplant" in planted and "xcell1 " in text
text = text.replace(cell, cell + "\n" + planted, 1)
text = re.sub(r"(?m)^(xcell1 .*) ms_gcell$", r"\1 ms_gcell_planted", text)
sys.stdout.write(text)
PY
      (cd "$out/planted" && PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$PWD ngspice -b run.sp > run.log 2>&1)
      for v in ref planted; do echo "== $v"; grep -E '^(offset_mv|gm_ms) ' "$out/$v/run.log"; done ;;
  *) echo "usage: $0 r1|r2|r5|r7" >&2; exit 2 ;;
esac
