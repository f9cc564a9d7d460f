ncmp leaves the saturation window at full scale
===============================================

What failed
    The comparator bench prints the least Vds - Vdsat of A, B and the
    subtractor while they are on ncmp. At plus and minus FS and 2 FS it
    is negative at every corner on the high range and at tt and ff_hot on
    the low range (worst -270 mV, ff_hot, 2 FS); ncmp reaches 0.02 V and
    1.48 V. Only ss_cold on the low range keeps 18 mV or more. The
    subtractor's mirror device sits at about 50 mV at every input, because
    its cascode gate sets its drain, not ncmp.

Cause
    The clamp acts through a loop whose output gates must slew 0.5 to
    1.2 V before it conducts. When the cells join ncmp in clock 5, or when a
    current too small to engage the clamp through the weak reset switch is
    released in clock 6, ncmp moves at up to 200 mV/ns on its 0.2 pF for
    the 3 to 5 ns that this takes. The NMOS cascodes of the cells then
    leave saturation, the drains kick the shared bias lines, and the next
    decision carries an offset: on the high range at tt, in a +0.5 LSB
    cycle after minus FS, ncmp rose 35 mV more than the signal gives. The
    bench order (a full-scale decision of the other sign before each 0.5
    LSB one) makes that offset help the decision, so wrong_decisions does
    not catch it; a -0.5 LSB decision after minus FS would carry it
    against the signal.

Fix
    Open. A clamp whose output gates idle near threshold, with their
    standing currents cancelled, or a reset that is strong while the cells
    join and weak from the next clock (one more phase from the sequencer),
    are the candidates. Not a locked row; the figures are
    margin_fs_mv, margin_2fs_mv, ncmp_min_v and ncmp_max_v.
