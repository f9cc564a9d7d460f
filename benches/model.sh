#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# model.sh    converter model fed by this corner's block simulations
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
# signoff passes parameters as reals (0.0)
hirange=$(printf '%.0f' "${SIGNOFF_HIRANGE:?SIGNOFF_HIRANGE is not set}")
convert=$(printf '%.0f' "${SIGNOFF_CONVERT:-1}")
python=${PYTHON_EXE:-python3}
cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

# ==============================================================================
# Decks
# ==============================================================================
# Each deck is a project bench with its .include lines dropped, on the
# corner's header and netlist, with its parameters set after the bench's own.
make_deck() {
    local deck=$1 bench=$2
    shift 2
    {
        echo "* zebsi model: $bench $*"
        cat "$SIGNOFF_HEADER"
        echo ".include \"$SIGNOFF_NETLIST\""
        echo ".include \"$root/circuits/zebsi_analog.spice\""
        sed -e '1d' -e '/^\.include \.\.\/circuits\//d' -e '/^\.end$/d' \
            -e "s|\\\$ROOT/|$root/|g" "$root/benches/$bench"
        echo ".param $* hirange=$hirange"
        # ngspice can lose a redefined parameter that is the last on its card
        echo ".param model_spare0=0 model_spare1=0 model_spare2=0"
        echo ".end"
    } > "$deck"
}

run_deck() {
    local deck=$1 log=${1%.sp}.log
    ngspice -b "$deck" < /dev/null > "$log" 2>&1 || { echo "ngspice failed on $deck" >&2; tail -5 "$log" >&2; exit 1; }
    if grep -qE '^(Error|ERROR)|error:|simulation\(s\) aborted' "$log"; then
        grep -E '^(Error|ERROR)|error:' "$log" | head -5 >&2
        echo "$deck failed" >&2
        exit 1
    fi
}

# ==============================================================================
# Input source
# ==============================================================================
# The model's input term uses the convert deck's own source resistance and
# return voltage, so that both sides see the same source
convert_deck="$root/benches/convert.sp"
source_ohms=$(sed -n 's/^rin[[:space:]]\+isrc[[:space:]]\+ret[[:space:]]\+\([^[:space:]]\+\).*/\1/p' "$convert_deck")
vreturn=$(sed -n 's/^\.param[[:space:]]\+vreturn[[:space:]]*=[[:space:]]*\([^[:space:]]\+\).*/\1/p' "$convert_deck")
vreturn=${SIGNOFF_VRETURN:-$vreturn}
[ -n "$source_ohms" ] || { echo "no source resistance rin in $convert_deck" >&2; exit 1; }
[ -n "$vreturn" ] || { echo "no vreturn in $convert_deck" >&2; exit 1; }

# ==============================================================================
# Block parameters
# ==============================================================================
make_deck memcell.sp memcell.sp
make_deck doubling.sp doubling.sp
make_deck subtractor.sp subtractor.sp
make_deck offset.sp model_offset.sp
make_deck first.sp model_first.sp
make_deck noise_h.sp noise.sp jlegs=2 carried=0.5
make_deck noise_ab.sp noise.sp jlegs=1 carried=0.5
for deck in memcell.sp doubling.sp subtractor.sp offset.sp first.sp noise_h.sp noise_ab.sp; do
    run_deck "$deck"
done

"$python" "$root/model/zebsi_fit.py" --corner "${SIGNOFF_CORNER:?}" --hirange "$hirange" \
    --temp "${SIGNOFF_TEMP:?}" --source-ohms "$source_ohms" --source-return-v "$vreturn" \
    --out parameters.json \
    memcell.log doubling.log subtractor.log offset.log first.log noise_h.log noise_ab.log

# ==============================================================================
# Transistor conversions of the test inputs
# ==============================================================================
codes=""
if [ "$convert" != 0 ]; then
    make_deck convert.sp convert.sp inputs=0 vreturn="$vreturn"
    run_deck convert.sp
    for k in 0 1 2 3 4 5 6 7; do
        code=$(sed -n "s/^code$k = \([0-9][0-9]*\)\$/\1/p" convert.log)
        [ -n "$code" ] || { echo "no transistor code for test input $k" >&2; exit 1; }
        codes="$codes${codes:+,}$code"
    done
    echo "transistor codes: $codes"
fi

# ==============================================================================
# Model figures
# ==============================================================================
if [ -n "$codes" ]; then
    "$python" "$root/model/zebsi_model.py" parameters.json --codes "$codes"
else
    "$python" "$root/model/zebsi_model.py" parameters.json
fi
