Held-current error of the memcell bench on the extracted core
==============================================================

What failed
    With the models configuration simulating the drawn core, the row
    memcell_transmission (at most 0.15% FS) gave 0.155% at tt on the high
    range (``signoff sim signoff/zebsi.toml memcell --corner tt --at
    hirange=1``, extracted core at 41b777a), against 0.132% on the
    schematic. The worst point was A's held current at 1.25 FS, frame 4,
    with A's memory device carrying 2.25 FS.

Cause
    Copies of that run folder were run by hand in ngspice with the run
    folder's own .spiceinit, which reproduces the 0.155425% of signoff sim,
    and with chosen capacitors of the extracted netlist deleted. The
    figures below are extracted, tt, high range.

    ==============================================  ==========
    capacitors deleted                              error
    ==============================================  ==========
    none                                            0.1554%
    na to A's held gate (0.080 fF)                  0.1372%
    A's memory drains to its held gate (14 fF)      0.1458%
    every coupling of H's held gate                 0.1556%
    every coupling of A's held gate but vdd         0.1263%
    ==============================================  ==========

    The drain is worth about 0.2% FS per fF on the held gate, the memory
    drains about 0.0007% FS per fF. Magic runs on copies of the GDS with
    shapes deleted or nets split by labels placed 0.063 fF of the 0.080 fF
    in the gate switches of the band, where the li of the drain strips and
    of the held-gate strip ran side by side for 0.16 um at 0.27 um, and
    0.014 fF on the cascode drain strips, 1.5 aF each, which only a shield
    of vdd over the cascode row removed. The memory drains couple through
    their li, which runs beside the held-gate fingers along the whole 24 um
    strip: with contacts at the tab end only, the coupling fell from 3.4 fF
    a leg to 0.5 fF for leg 1 and under 0.02 fF for the others.

    Spreading the switch strips apart does little in the extraction. One
    switch drawn alone gave 0.025 fF from drain to held gate, 0.019 fF
    with its outer drain strips 0.3 um and its held-gate strip 0.4 um
    wider, and still 0.014 fF with every strip 1.2 um wider.

Attempt 1
    Outer drain strips of the gate switches 0.59 um and the held-gate strip
    0.69 um, contacts at the outer edges. The drain coupling fell to
    0.074 fF and the row gave 0.1527% (tt, high range, extracted). Not
    kept.

Attempt 2
    As attempt 1, and the memory drains contacted at the tab end only:
    0.1449%. Not kept, because the whole 24 um strip would then carry its
    current lengthwise through about 16 kohm of diffusion, up to 90 mV at
    2.25 FS, which the extracted netlist does not hold.

Attempt 3
    Each contact of the gate switches and dummies at the tab end carries a
    li collar, 0.08 um beyond the contact at its sides and flush with it on
    the side that faces the channel. The li of the drain and of the held
    gate then meet only corner to corner, 0.18 um apart, which needs outer
    drain strips of 0.36 um. The drain coupling fell to 0.044 fF and the
    row gave 0.1449%.

Attempt 4
    Attempt 3 and a plane of vdd on the third metal from the cascode row up
    to the bottom plate. The drain coupling fell to 0.032 fF, but the row
    rose to 0.1454%: the plane added 3.3 fF from the drain to vdd and 1 to
    2.4 fF to the memory drains and to the cascode gate pc. Not kept.

Attempt 5
    Attempt 3 and a strip of vdd on the third metal over each cascode drain
    strip only, joined to the bottom plate: 0.032 fF and 0.1426% at tt,
    0.0813% at ss_cold and 0.1394% at ff_hot on the high range.

Attempt 6
    Attempt 5 and the memory drains contacted over the lower two thirds of
    each strip, li included. The memory drains then couple 2.3 to 2.6 fF a
    leg onto the held gate. The top 8 um of each strip carries its current
    down through the diffusion and drops at most 10 mV at 2.25 FS, the same
    in both phases; the extraction holds no resistance, so this is an
    estimate at about 200 ohm a square. Contacts over the lower half gave
    0.1380%. With attempt 3 alone, contacts over the lower half gave
    0.1408% and over the lower third 0.1393%. A second metal over the upper
    part of each strip, so that both ends could be contacted, put 3.2 to
    3.3 fF a leg back on the gate in the extraction, so it was not kept.

Fix
    Attempt 6, with contacts over two thirds of each strip, is kept. The
    memcell bench on the extracted core gives the figures below
    (``signoff sim signoff/zebsi.toml memcell --corner tt,ss_cold,ff_hot
    -j 2``).

    ========  ==========  ==========
    corner    low range   high range
    ========  ==========  ==========
    tt        0.0321%     0.1393%
    ss_cold   0.0330%     0.0796%
    ff_hot    0.0454%     0.1353%
    ========  ==========  ==========

    The other benches on the same extracted core give the figures below.
    The settling bench was also run on the low range, which its row does
    not ask for.

    ============================  ==========  =============  =============
    figure                        corner      low range      high range
    ============================  ==========  =============  =============
    settling change (max 0.01%)   tt          0.0019%        0.0016%
    settling change               ss_cold     0.0035%        0.0030%
    settling change               ff_hot      0.0060%        0.0024%
    loop phase margin (min 45)    tt          88.0 degrees   63.2 degrees
    core_transmission (max 0.15)  tt          0.0328%        0.1189%
    core_transmission             ss_cold     0.0401%        0.0666%
    core_transmission             ff_hot      0.0363%        0.1280%
    ============================  ==========  =============  =============

    The core_transmission figures are from ``signoff run
    signoff/zebsi_core.toml -j 2``, which also passed DRC, LVS and the
    extraction and still caught the fault dummy_gate_phase by LVS.
