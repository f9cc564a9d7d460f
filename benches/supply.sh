#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# supply.sh    mid-scale code at both ends of the supply
# ------------------------------------------------------------------------------
# d_cosim does not restart after an ngspice reset, so the convert deck is run
# once at each supply, with one mid-scale conversion each.
set -euo pipefail

root=$(pwd)
cd "$SIGNOFF_DIR"
ln -sf "$root/build/rtl/zebsi_cosim.vvp" cosim.vvp
test -f cosim.vvp

codes=()
for supply in 1.62 1.98; do
    deck=supply_$supply.sp
    {
        echo "* zebsi supply at $supply V"
        cat "$SIGNOFF_HEADER"
        echo ".include \"$SIGNOFF_NETLIST\""
        echo ".include \"$root/circuits/zebsi_analog.spice\""
        sed -e '1d' -e '/^\.include \.\.\/circuits\//d' -e '/^\.end$/d' \
            -e 's|\$ROOT/build/rtl/zebsi_cosim.vvp|./cosim.vvp|' "$root/benches/convert.sp"
        echo ".param vdd=$supply inputs=2 range_request=${SIGNOFF_HIRANGE:?}"
        # ngspice can lose a redefined parameter that is the last on its card
        echo ".param supply_spare0=0 supply_spare1=0 supply_spare2=0"
        echo ".end"
    } > "$deck"

    # Wrong models or a dead sequencer must not pass as a code.
    ngspice -b "$deck" < /dev/null > "${deck%.sp}.log" 2>&1 || { echo "ngspice failed at $supply V" >&2; exit 1; }
    if grep -qE '^(Error|ERROR)|error:|simulation\(s\) aborted' "${deck%.sp}.log"; then
        grep -E '^(Error|ERROR)|error:' "${deck%.sp}.log" | head -5 >&2
        exit 1
    fi
    code=$(sed -n 's/^conversion 0: input .* code \([0-9]*\) ideal.*/\1/p' "${deck%.sp}.log")
    [ -n "$code" ] || { echo "no mid-scale code at $supply V" >&2; exit 1; }
    echo "code at $supply V: $code"
    codes+=("$code")
done

shift=$(( codes[1] - codes[0] ))
echo "midscale_shift_lsb = ${shift#-}"
