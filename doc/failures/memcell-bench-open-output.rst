Memory cell bench left H's output open
======================================

What failed
    The first memcell bench showed an 8% error for cell A and a 32 mV drop
    of the cascode bias of the range legs.

Cause
    After A left H's node, H held with nothing on its output, so the node
    fell to 0.07 V. H's NMOS stack collapsed and pulled vbn and vbnc through
    its device capacitances while A was being measured.

Fix
    The bench parks H on the dump node once A leaves, as the sequencer does.
    vbnc, which every cascode gate hangs on, was given 0.8 pF of MIM.
