#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_dummy.sh    held-current error with and without the dummies
# ------------------------------------------------------------------------------
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
cd "$root"
command -v signoff > /dev/null || { echo "run_dummy.sh: signoff not found" >&2; exit 2; }

copy=build/no-dummy
rm -rf "$copy"
mkdir -p "$copy"
cp -r circuits benches signoff "$copy"/
patch -s -d "$copy" -p1 < tests/cases/no_dummies.patch

# signoff sim exits non-zero when the copy misses its row, which is the
# expected result here, so each run is judged by its logs below
corners=ss_cold,ff_hot
signoff sim signoff/zebsi.toml memcell --schematic --corner $corners -j 2 --out build/dummy/with > build/dummy-with.log || true
(cd "$copy" && signoff sim signoff/zebsi.toml memcell --schematic --corner $corners -j 2 --out build/dummy/without) > build/dummy-without.log || true

# Frame errors of both copies, side by side
for run in build/dummy/with/spec/memcell/*/; do
    name=$(basename "$run")
    other="$copy/build/dummy/without/spec/memcell/$name"
    [ -f "$run/run.log" ] && [ -f "$other/run.log" ] || { echo "run_dummy.sh: no run $name" >&2; exit 1; }
    echo "== $name"
    paste <(grep '^frame' "$run/run.log" | sed 's/^/with: /') <(grep '^frame' "$other/run.log" | sed 's/^/without: /')
done
