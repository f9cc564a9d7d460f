Clamp gates kicked at release offset the decision
=================================================

What failed
    A first cut of the follower clamp (comparator-clamp-limit-cycle) held its follower gates at a replica level
    through clock 5 and kicked them towards off at release. At ss_cold the
    0.5 LSB decisions read +8 mV for either sign, and at plus and minus
    2 FS ncmp jumped by 0.2 V when the conducting follower lost its gate
    drive (clamp bench, schematic).

Cause
    The kick couples about 10 fC into ncmp and nref through the gates of
    the follower and of its copy. The two nodes do not carry the same
    capacitance, so the common kick left a difference, and the reset that
    would have absorbed it had just opened.

Fix
    The kick happens when the join ends the zero phase, through an RC of
    about 5 ns, while the reset still holds both nodes. A strong switch to
    dump that fades over about 30 ns after the join holds ncmp while the
    cells' current moves into the clamp.
