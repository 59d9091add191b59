#!/usr/bin/env bash
# Runs one bench deck at the typical corner (tt, 3.3 V, 27 C, vdd12 1.2 V) outside signoff, for
# make eye: the kit's typical models, the kit's ngspice start-up file, one thread.
# usage: benches/run_tt.sh DECK OUTDIR [NAME=VALUE ...]
#   writes OUTDIR/run.sp, OUTDIR/run.log and the deck's raw file; NAME=VALUE sets a parameter
#   (vdd=3.465, say) after the deck, as signoff sets a corner's, so that it wins
set -euo pipefail
deck=$(realpath "$1"); out=$(realpath -m "$2"); shift 2; params=("$@"); mkdir -p "$out"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
{ echo "* $deck at tt, written by benches/run_tt.sh"
  echo "set num_threads=1"
  grep -v '^\*' "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" | grep -v '^$'
} > "$out/.spiceinit"
{ echo "* $(basename "$deck") at tt (benches/run_tt.sh)"
  for part in MOSlv:mos_tt MOShv:mos_tt RES:res_typ CAP:cap_typ HBT:hbt_typ DIO:dio_tt; do
    echo ".lib $models/corner${part%%:*}.lib ${part#*:}"; done
} > "$out/run.sp"
# The deck with its project includes read in and $ROOT (the logic's model path, which signoff
# substitutes) replaced by the project's root; the kit's includes are kept as they are.
python3 - "$deck" "$(realpath .)" >> "$out/run.sp" <<'PY'
import os, re, sys
def lines(path):
    for line in open(path):
        m = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if m and not m[1].startswith("/"):
            yield from lines(os.path.join(os.path.dirname(path), m[1]))
        else:
            yield line.replace("$ROOT", sys.argv[2])
sys.stdout.write("".join(line for line in lines(sys.argv[1]) if line.strip().lower() != ".end"))
PY
{ echo ".param vdd=3.3 vdd12=1.2"; for p in "${params[@]}"; do echo ".param $p"; done; echo ".end"; } >> "$out/run.sp"
cd "$out"
PDK=ihp-sg13g2 SPICE_USERINIT_DIR="$out" ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log >&2; exit 1; }
if grep -qiE '^(error|.*timestep too small)' run.log; then grep -iE 'error|too small' run.log | head >&2; exit 1; fi
