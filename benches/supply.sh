#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# supply.sh    mid-scale code at both ends of the supply
# ------------------------------------------------------------------------------
# d_cosim does not restart after an ngspice reset, so the convert deck is run
# once at each supply, with one mid-scale conversion each.
set -euo pipefail

root=$(pwd)
. "$root/benches/deck.sh"
hirange=$(printf '%.0f' "${SIGNOFF_HIRANGE:?SIGNOFF_HIRANGE is not set}")
cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

codes=()
for supply in 1.62 1.98; do
    deck=supply_$supply.sp
    make_deck "$deck" convert.sp vdd="$supply" inputs=2 hirange="$hirange"
    run_deck "$deck"
    code=$(sed -n 's/^conversion 0: input .* code \([0-9]*\) ideal.*/\1/p' "${deck%.sp}.log")
    [ -n "$code" ] || { echo "no mid-scale code at $supply V" >&2; exit 1; }
    echo "code at $supply V: $code"
    codes+=("$code")
done

shift=$(( codes[1] - codes[0] ))
echo "midscale_shift_lsb = ${shift#-}"
