Comparator reset kicks the dump node
====================================

What failed
    The dump node moved up to 121 mV from vmid while converting (high range,
    tt), against 50 mV.

Cause
    At each reset the 8 pF ncmp node, up to 0.3 V away after integration,
    is joined to the dump node and shares about 2.4 pC with it.

Fix
    Open. It stands in signoff/pending under dump_hold.
