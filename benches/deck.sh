# ------------------------------------------------------------------------------
# deck.sh    project benches as decks of a command bench
# ------------------------------------------------------------------------------
# Sourced by the command benches. Each deck is a project bench with its
# .include lines dropped, on the corner's header and netlist, with its
# parameters set after the bench's own. Needs root, SIGNOFF_HEADER and
# SIGNOFF_NETLIST.

# make_deck DECK BENCH [NAME=VALUE ...]
make_deck() {
    local deck=$1 bench=$2
    shift 2
    {
        echo "* zebsi $bench $*"
        cat "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
        echo ".include \"${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}\""
        echo ".include \"$root/circuits/zebsi_analog.spice\""
        sed -e '1d' -e '/^\.include \.\.\/circuits\//d' -e '/^\.end$/d' \
            -e "s|\\\$ROOT/|$root/|g" "$root/benches/$bench"
        [ $# -eq 0 ] || echo ".param $*"
        # ngspice can lose a redefined parameter that is the last on its card
        echo ".param deck_spare0=0 deck_spare1=0 deck_spare2=0"
        echo ".end"
    } > "$deck"
}

# run_deck DECK: the log beside it; wrong models, a dead sequencer or a
# failed measure must not pass as a figure
run_deck() {
    local deck=$1 log=${1%.sp}.log
    ngspice -b "$deck" < /dev/null > "$log" 2>&1 || { echo "ngspice failed on $deck" >&2; tail -5 "$log" >&2; exit 1; }
    if grep -qE '^(Error|ERROR)|error:|simulation\(s\) aborted' "$log"; then
        grep -E '^(Error|ERROR)|error:' "$log" | head -5 >&2
        echo "$deck failed" >&2
        exit 1
    fi
}
