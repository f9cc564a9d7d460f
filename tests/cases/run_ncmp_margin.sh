#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_ncmp_margin.sh    saturation margin of the stacks on ncmp
# ------------------------------------------------------------------------------
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
cd "$root"
command -v signoff > /dev/null || { echo "run_ncmp_margin.sh: signoff not found" >&2; exit 2; }

# Plus and minus FS in cycles 0 and 2, plus and minus 2 FS in cycles 4 and 6,
# on the extracted core
out=build/ncmp-margin
signoff sim signoff/zebsi.toml comparator --corner tt,ss_cold,ff_hot --samples 0 \
    --at hirange=0,1 --at cycles=8 -j 2 --out "$out" > build/ncmp-margin.log || true
for run in "$out"/spec/comparator/*/; do
    [ -f "$run/run.log" ] || { echo "run_ncmp_margin.sh: no run in $run" >&2; exit 1; }
    echo "== $(basename "$run")"
    grep -E '^(cycle .*(ncmp|margin)|ncmp_m|sub_mirror|wrong_decisions)' "$run/run.log" \
        || { echo "run_ncmp_margin.sh: no figures in $run" >&2; exit 1; }
done
