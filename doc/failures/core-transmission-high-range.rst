Held-current error of the drawn core on the high range
======================================================

What failed
    The core bench on the extracted core (``signoff run
    signoff/zebsi_core.toml``) gave 0.166% FS at tt, 0.301% at ss_cold and
    0.157% at ff_hot on the high range, against 0.15. The low range stayed
    within 0.051%. The same bench on the schematic core (``signoff sim
    signoff/zebsi_core.toml core --at hirange=1 --schematic``) gives
    0.121%, 0.068% and 0.131%, so the layout added up to 0.23% FS. At
    ss_cold the worst term was H on the input, which moved from +0.12% at
    -0.25 FS to -0.30% at 1.25 FS. At tt and ff_hot it was A on H at
    1.25 FS.

Cause
    Copies of the extracted netlist were run with one group of coupling
    capacitors removed at a time. At ss_cold, removing every wiring
    capacitor left 0.242%, so the wiring was not the main cause. The J
    cascode-gate pass switch was. It is one 8.4 um finger in the schematic
    and was drawn as ten 0.84 um fingers in the band. At ss_cold, 1.62 V
    and -40 C the NMOS is barely on, and ten narrow fingers passed far less
    current than one wide one. The cascode gates of legs 2 to 4 then
    followed the drain steps. Replacing the ten extracted fingers by one
    8.4 um device gave 0.084% with the wiring and 0.058% without it. In a
    copy of the schematic, the same switch at nf=2, 5 and 10 gave 0.123%,
    0.136% and 0.138% against 0.068% for one finger.

    At tt the remaining 0.045% came from the held gate. Without its
    coupling capacitors the bench gave 0.118%. The 0.149 fF from each held
    gate to its own drain gave 0.035%, and 22 fF from the held gate to the
    four memory drains (x1 to x4) gave 0.014%. The first is the li of the
    gate switch's drain strips, which ran beside the held-gate strip over
    the whole finger. The second is the first metal over the memory drain
    strips, next to the held-gate fingers along 24 um.

Attempt 1
    The pass switch is one 8.4 um finger beside the J cascode row, with its
    gate pad reaching rng in the middle channel. ss_cold dropped to 0.085%
    on the high range, but tt stayed at 0.166% and ff_hot at 0.157%.

Attempt 2
    Each strip of the gate switches and dummies has one contact, at the end
    that faces its tab. The li of the drain and held-gate strips then runs
    side by side for 0.16 um instead of 0.42 um. The memory drain strips
    carry li alone and meet first metal below the gate bar. The extracted
    coupling of A's held gate fell to 0.080 fF to its drain and 3.4 fF to
    each memory drain.

Fix
    Attempt 2 is kept. The extracted core gives the figures below
    (``signoff run signoff/zebsi_core.toml -j 2 --out build/core-run``).

    ========  ==========  ==========
    corner    low range   high range
    ========  ==========  ==========
    tt        0.034%      0.143%
    ss_cold   0.037%      0.068%
    ff_hot    0.039%      0.140%
    ========  ==========  ==========

    These figures include the J rows of A and B in two fingers a leg
    (doc/failures/core-extracted-cost.rst).
