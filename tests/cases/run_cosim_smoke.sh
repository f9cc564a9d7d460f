#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run_cosim_smoke.sh    run the sequencer d_cosim smoke deck
# -----------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
cd "$root"

deck=tests/cases/cosim_smoke.sp
sources=(rtl/zebsi_cosim.sv rtl/zebsi_sequencer.sv)

# Tools and sources
for tool in iverilog ngspice; do
    if ! command -v "$tool" > /dev/null; then
        echo "run_cosim_smoke.sh: $tool not found" >&2
        exit 2
    fi
done
for file in "$deck" "${sources[@]}"; do
    if [[ ! -f "$file" ]]; then
        echo "run_cosim_smoke.sh: missing $file" >&2
        exit 2
    fi
done

# Compiled sequencer, named in the deck
mkdir -p build/rtl
iverilog -g2012 -o build/rtl/zebsi_cosim.vvp "${sources[@]}"

work="$(mktemp -d build/cosim_smoke.XXXXXX)"
trap 'rm -rf "$work"' EXIT

sed "s|\\\$ROOT|$root|g" "$deck" > "$work/cosim_smoke.sp"

# ngspice can hang when ivlng fails to open its file, so check it first.
for model in $(sed -n 's/.*sim_args=\["\([^"]*\)"\].*/\1/p' "$work/cosim_smoke.sp"); do
    if [[ ! -f "$model" ]]; then
        echo "run_cosim_smoke.sh: missing $model" >&2
        exit 2
    fi
done

# Run
status=0
(cd "$work" && ngspice -b cosim_smoke.sp < /dev/null) > "$work/cosim_smoke.log" 2>&1 || status=$?
grep -E '^[a-z_]+ = ' "$work/cosim_smoke.log" || true

# ngspice exits 0 after a failed measurement, so the log is searched too.
errors="$(sed -n 's/^smoke_errors = \([0-9][0-9]*\)$/\1/p' "$work/cosim_smoke.log")"

if (( status != 0 )) || [[ "$errors" != 0 ]] || grep -qiE '^error|unable to open|mismatched' "$work/cosim_smoke.log"; then
    grep -iE 'error|unable to open|mismatched' "$work/cosim_smoke.log" >&2 || true
    echo "run_cosim_smoke.sh: failed" >&2
    exit 1
fi
