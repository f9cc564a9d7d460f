#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_tolerance.sh    planted 0.1% FS step under three tolerance sets
# ------------------------------------------------------------------------------
# The reference run uses tolerances at least ten times tighter than the benches'
# and must see the planted step at 0.1% +- 0.01% FS. The benches' own options
# must then see it within 0.02% FS of the reference. ngspice's defaults are
# expected to miss it by more than that; where they do not, the case is
# reported as a miss but does not fail, because it judges the solver.
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
cd "$root"
: "${PDK_ROOT:?PDK_ROOT is not set}"
models="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$models" ] || { echo "run_tolerance.sh: no models at $models" >&2; exit 2; }
command -v ngspice > /dev/null || { echo "run_tolerance.sh: ngspice not found" >&2; exit 2; }

bench=$(sed -n 's/^options *= *"\(.*\)"$/\1/p' signoff/zebsi.toml)
[ -n "$bench" ] || { echo "run_tolerance.sh: no [spice] options in signoff/zebsi.toml" >&2; exit 2; }
reference="reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-16 method=gear"

mkdir -p build
work="$(mktemp -d build/tolerance.XXXXXX)"
trap '[ -n "${KEEP:-}" ] || rm -rf "$work"' EXIT

run() {
    local name=$1 options=$2
    {
        echo "* tolerance case, $name"
        echo ".lib \"$models\" tt"
        [ -n "$options" ] && echo ".options $options"
        echo ".temp 27"
        echo ".param vdd=1.8"
        sed -e '1d' -e "s|\.\./\.\./circuits/|$root/circuits/|" tests/cases/tolerance.sp
    } > "$work/$name.sp"
    ngspice -b "$work/$name.sp" < /dev/null > "$work/$name.log" 2>&1 || true
    if grep -qE '^(Error|ERROR)|error:|aborted' "$work/$name.log"; then
        grep -E '^(Error|ERROR)|error:|aborted' "$work/$name.log" | head -3 >&2
        echo "run_tolerance.sh: the $name run failed" >&2
        exit 1
    fi
    local value
    value=$(sed -n 's/^shift_pct = \(.*\)$/\1/p' "$work/$name.log")
    [ -n "$value" ] || { echo "run_tolerance.sh: the $name run printed no shift" >&2; exit 1; }
    echo "$value"
}

ref=$(run reference "$reference")
own=$(run bench "$bench")
loose=$(run default "")
echo "planted shift, % FS: reference $ref, bench options $own, default options $loose"

verdict=$(python3 - "$ref" "$own" "$loose" <<'PY'
import sys
ref, own, loose = (abs(float(value)) for value in sys.argv[1:])
failed = 0
if abs(ref - 0.1) > 0.01:
    print("FAIL reference run does not see the planted 0.1% step"); failed += 1
if abs(own - ref) > 0.02:
    print("FAIL bench options miss the planted step by more than 0.02% FS"); failed += 1
if abs(loose - ref) <= 0.02:
    print("MISS default tolerances show the step too, so this case does not tell them apart")
print(f"{2 - failed} passed, {failed} failed")
PY
)
echo "$verdict"
! grep -q '^FAIL' <<< "$verdict"
