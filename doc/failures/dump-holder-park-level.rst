Dump holder at the parking level
================================

What failed
    With its level moved from vmid to vpark, the dump holder lost its loop
    gain at ss_cold (no unity crossing), and at ff_hot, high range, the
    excursion was 298 mV and the holder drew 408 uA.

Cause
    The sense devices were PMOS with their sources on vdd. At ss_cold a gate
    at 0.71 V left them below threshold, and at ff_hot a gate at 0.79 V gave
    them ten times the current that the fold could carry. An NMOS pair
    instead had no headroom for its tail at 0.49 V (ss_cold).

Fix
    The sense devices are a PMOS pair on a 10 uA tail from vbp. At ss_cold
    the tail sits in triode and the pair acts as before; at ff_hot the tail
    caps the current. dump_step: 34.5 mV worst (ss_cold, low range) against
    50 mV, phase margin at least 67 degrees.
