#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh    build and run the sequencer testbench
# -----------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
cd "$root"

sources=(tests/sequencer/zebsi_sequencer_tb.sv rtl/zebsi_sequencer.sv)

require_pass=0
case "${1:-}" in
    --require-pass) require_pass=1 ;;
    "") ;;
    *) echo "run.sh: unknown option $1" >&2; exit 2 ;;
esac

# Tools and sources
for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "run.sh: $tool not found" >&2
        exit 2
    fi
done
for file in "${sources[@]}"; do
    if [[ ! -f "$file" ]]; then
        echo "run.sh: missing $file" >&2
        exit 2
    fi
done

mkdir -p build
work="$(mktemp -d build/sequencer.XXXXXX)"
trap 'rm -rf "$work"' EXIT

# Build and run
iverilog -g2012 -Wall -Wno-timescale -o "$work/tb.vvp" "${sources[@]}"

status=0
vvp -n "$work/tb.vvp" > "$work/tb.log" 2>&1 || status=$?
cat "$work/tb.log"

# Figures
failures="$(sed -n 's/^sequencer failures = \([0-9][0-9]*\)$/\1/p' "$work/tb.log")"
unknown="$(sed -n 's/^sequencer unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/tb.log")"

if [[ -z "$failures" || -z "$unknown" ]]; then
    echo "run.sh: testbench printed no figures" >&2
    exit 1
fi

echo "failures = $failures"
echo "unknown_outputs = $unknown"

# A count of failures is a figure for signoff to judge, not an error of the
# run; --require-pass fails on any failure (make test)
if (( status != 0 )); then
    echo "run.sh: testbench exited with status $status" >&2
    exit 1
fi
if [[ "$require_pass" == 1 ]] && (( failures != 0 || unknown != 0 )); then
    exit 1
fi
