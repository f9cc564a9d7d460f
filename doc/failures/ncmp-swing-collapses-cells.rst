Comparator node swing collapses the cells
=========================================

What failed
    The first whole-converter run (high range, tt) gave codes up to 13 LSB
    off. A decision with 44 LSB of margin came out wrong.

Cause
    During integration ncmp fell to 0.26 V with about 0.85 pF on it. The
    NMOS J stacks of A and B and the subtractor left saturation, their drains
    pulled the shared vbn and vbnc lines, and the lines were still recovering
    when H sampled A + B in the next clock. The clamp of the comparator was
    too weak to hold the node.

Fix
    ncmp and the matched reference node nref each carry 8 pF, so full scale
    moves ncmp by about 0.3 V in a clock. A 0.5 LSB input still gives about
    0.6 mV. The same run then gave codes within 4 LSB. The 8 pF shares its
    charge with the dump node at each reset (see dump-charge-sharing).
