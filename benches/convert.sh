#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# convert.sh    whole-converter conversions and the converter model
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
. "$root/benches/deck.sh"

# signoff passes parameters as reals (0.0)
hirange=$(printf '%.0f' "${SIGNOFF_HIRANGE:?SIGNOFF_HIRANGE is not set}")
inputs=$(printf '%.0f' "${SIGNOFF_INPUTS:-0}")
convert=$(printf '%.0f' "${SIGNOFF_CONVERT:-1}")
python=${PYTHON_EXE:-python3}
cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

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
# Conversions
# ==============================================================================
# The transient goes first, because it is the long part of the run
codes=""
if [ "$convert" != 0 ]; then
    make_deck convert.sp convert.sp hirange="$hirange" inputs="$inputs" vreturn="$vreturn"
    run_deck convert.sp
    grep -E '^[a-z_0-9]+ = |^conversion |^startup|^wake' convert.log

    if [ "$inputs" = 0 ]; then
        for k in 0 1 2 3 4 5 6 7; do
            code=$(sed -n "s/^code$k = \([0-9][0-9]*\)\$/\1/p" convert.log)
            [ -n "$code" ] || { echo "no transistor code for test input $k" >&2; exit 1; }
            codes="$codes${codes:+,}$code"
        done
        echo "transistor codes: $codes"
    fi
fi

# The code rows' input sets are judged on their codes alone
[ "$inputs" = 0 ] || exit 0

# ==============================================================================
# Block decks at this corner
# ==============================================================================
blocks=(memcell doubling subtractor offset first excursion noise_h noise_ab)
make_deck memcell.sp    memcell.sp        hirange="$hirange"
make_deck doubling.sp   doubling.sp       hirange="$hirange"
make_deck subtractor.sp subtractor.sp     hirange="$hirange"
make_deck offset.sp     model_offset.sp   hirange="$hirange"
make_deck first.sp      model_first.sp    hirange="$hirange"
make_deck excursion.sp  model_excursion.sp hirange="$hirange"
make_deck noise_h.sp    noise.sp          hirange="$hirange" jlegs=2 carried=0.5
make_deck noise_ab.sp   noise.sp          hirange="$hirange" jlegs=1 carried=0.5
# A deck that finds the circuit outside the range the model describes stops
# with "Error: first cycle ..." (model_excursion.sp). The model is then not
# made and its rows get no figure, but the codes above are the transistors'
# own and stand. Any other failure of a block deck fails the whole run.
for block in "${blocks[@]}"; do
    if ! (run_deck "$block.sp") 2> "$block.err"; then
        node=$(sed -n 's/^Error: first cycle 2r - FS is \([^ ]*\) FS, expected.*/\1/p' "$block.log")
        if [ -n "$node" ] && [ -n "$codes" ] && [ "$(grep -c '^Error' "$block.log")" = 1 ]; then
            echo "model not made at this corner: $block.sp reads the first cycle's 2r - FS as $node FS, outside the quarter of FS about -FS or +FS that the model takes"
            exit 0
        fi
        cat "$block.err" >&2
        exit 1
    fi
done

"$python" "$root/model/zebsi_fit.py" --corner "${SIGNOFF_CORNER:?}" --hirange "$hirange" \
    --temp "${SIGNOFF_TEMP:?}" --source-ohms "$source_ohms" --source-return-v "$vreturn" \
    --out parameters.json "${blocks[@]/%/.log}"

# ==============================================================================
# Model figures
# ==============================================================================
if [ -n "$codes" ]; then
    "$python" "$root/model/zebsi_model.py" parameters.json --codes "$codes"
else
    "$python" "$root/model/zebsi_model.py" parameters.json
fi
