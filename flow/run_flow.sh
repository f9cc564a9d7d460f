#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh    stock OpenROAD flow of the sequencer, with its figures
# ------------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
cd "$root"

name="run_flow.sh"
config="$root/flow/config.mk"
work="$root/build/flow"

fail() {
    echo "$name: $*" >&2
    exit 1
}

# ==============================================================================
# Tools and kit
# ==============================================================================
for tool in make yosys openroad; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME holds no flow Makefile"
[[ -n "${PDK_ROOT:-}" && -d "$PDK_ROOT/sky130A" ]] || fail "PDK_ROOT holds no sky130A"
for file in "$config" flow/constraint.sdc rtl/zebsi_sequencer.sv; do
    [[ -f "$file" ]] || fail "missing $file"
done

export NUM_CORES="${NUM_CORES:-2}"

# Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb, so every
# tool of the flow gets a short one of its own.
short_tmp="$(env -u TMPDIR mktemp -d)"
trap 'rm -rf "$short_tmp"' EXIT
export TMPDIR="$short_tmp"

flow_make() {
    make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" "$@"
}

rm -rf "$work"
mkdir -p "$work"

# ==============================================================================
# Flow settings
# ==============================================================================
settings="$work/settings.txt"
flow_make -s print-RESULTS_DIR print-LOG_DIR print-REPORTS_DIR print-SDC_FILE \
    print-SLOW_LIB_FILES print-FAST_LIB_FILES > "$settings" 2> "$work/settings.err" \
    || fail "the flow cannot read $config (see $work/settings.err)"

setting() {
    local value
    value="$(sed -n "s/^$1: *//p" "$settings")"
    [[ -n "$value" ]] || fail "the flow reports no $1"
    echo "${value#./}"
}

results="$work/$(setting RESULTS_DIR)"
logs="$work/$(setting LOG_DIR)"
reports="$work/$(setting REPORTS_DIR)"
sdc="$(setting SDC_FILE)"
slow_libs="$(setting SLOW_LIB_FILES)"
fast_libs="$(setting FAST_LIB_FILES)"

# ==============================================================================
# Flow, synthesis to GDS
# ==============================================================================
echo "$name: flow running in build/flow (NUM_CORES $NUM_CORES)"
if ! flow_make all > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed (see build/flow/flow.log)"
fi

final_odb="$results/6_final.odb"
final_spef="$results/6_final.spef"
route_log="$logs/5_2_route.log"
for file in "$final_odb" "$final_spef" "$results/6_final.gds" "$route_log"; do
    [[ -f "$file" ]] || fail "the flow left no ${file#"$root"/}"
done

# ==============================================================================
# Detailed-routing violations
# ==============================================================================
# The router's last count follows its last pass, antenna repair included
drc_count="$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$route_log" | tail -n 1)"
[[ -n "$drc_count" ]] || fail "no violation count in ${route_log#"$root"/}"

# ==============================================================================
# Slack at each corner, one corner loaded
# ==============================================================================
# The flow times both corners in one session, where clock latencies mix, so
# each corner is timed again alone on the final database and its parasitics.
corner_tcl="$work/corner_slack.tcl"
cat > "$corner_tcl" << 'EOF'
read_db $::env(FINAL_ODB)
foreach lib $::env(CORNER_LIBS) {
    read_liberty $lib
}
read_sdc $::env(CORNER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

puts [format "corner setup_ns %.4f" [sta::worst_slack -max]]
puts [format "corner hold_ns %.4f" [sta::worst_slack -min]]
puts [format "corner antenna_nets %d" [check_antennas]]
EOF

corner_figure() {
    local value
    value="$(sed -n "s/^corner $2 \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p; s/^corner $2 \([0-9][0-9]*\)$/\1/p" "$1")"
    [[ -n "$value" ]] || fail "no $2 in ${1#"$root"/}"
    echo "$value"
}

declare -A worst
for corner in slow fast; do
    libs="${corner}_libs"
    log="$work/corner_$corner.log"
    if ! FINAL_ODB="$final_odb" FINAL_SPEF="$final_spef" CORNER_SDC="$sdc" CORNER_LIBS="${!libs}" \
        openroad -no_init -no_splash -exit "$corner_tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at the $corner corner failed (see ${log#"$root"/})"
    fi
    if grep -q '^\[ERROR' "$log"; then
        fail "timing at the $corner corner reported an error (see ${log#"$root"/})"
    fi

    setup="$(corner_figure "$log" setup_ns)"
    hold="$(corner_figure "$log" hold_ns)"

    # An unconstrained design reports a slack of 1e30
    awk -v s="$setup" -v h="$hold" 'BEGIN { exit !(s < 1e6 && h < 1e6) }' \
        || fail "no timed path at the $corner corner (setup $setup, hold $hold)"

    worst[$corner]="$(awk -v s="$setup" -v h="$hold" 'BEGIN { printf "%.4f", (s < h) ? s : h }')"
    echo "$name: $corner corner, worst setup slack $setup ns, worst hold slack $hold ns"
done

antenna_count="$(corner_figure "$work/corner_slow.log" antenna_nets)"

# ==============================================================================
# Figures
# ==============================================================================
echo "$name: $drc_count detailed-routing violations, $antenna_count nets breaking the antenna rule"
echo "$name: layout picture ${reports#"$root"/}/final_all.webp.png"

echo "violations = $((drc_count + antenna_count))"
echo "slack_slow_ns = ${worst[slow]}"
echo "slack_fast_ns = ${worst[fast]}"
