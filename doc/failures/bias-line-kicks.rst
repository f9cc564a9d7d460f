Bias line kicks move the held current after one clock
=====================================================

What failed
    The settling bench, with H sampling the input for four clocks and A
    sampling H for one clock at 16 MHz, gave held-current errors that
    differ from those after eight clocks of sampling by 0.062% FS (tt),
    0.068% (ss_cold) and 0.097% (ff_hot), against the 0.01% of
    memcell_settling. Most of the change is in A; H changes by at most
    0.012% (ss_cold) between four and eight clocks.

Cause
    The cascode and J gate lines vbpc, vbnc and vbn are shared by every
    cell, and each step of a drain node kicks them through the cascodes'
    gate capacitance. They recover in one to three clocks. A cell whose gate
    opens one clock after a step holds a current set while the lines were
    still away from their rest levels. In scratch copies of the bench at
    ff_hot, a 1 uF capacitor on vbpc alone left 0.045%, and one on each of
    the three lines left 0.0001%. A static sweep of A's drain at tt with
    its gate fixed gave 8.8 Mohm at 2.25 FS carried, which is worth under
    0.01% over the node's swing, so the cell's own settling and output
    resistance are not the cause.

Fix
    The three line generators have lower impedance at the same current
    density: xpcb w=3 nf=2, xnpcc and xnpc w=32 nf=4 (twice the current),
    xnc w=8 nf=4 and xpnc w=64 nf=8 (four times), xpn, xnjc and xnj w=32
    nf=4 (twice). That is about 50 uA more supply current (0.758 mW at tt
    on the high range in the convert deck). The settling change fell to
    0.0024% (tt), 0.0011% (ss_cold) and 0.0008% (ff_hot).

    The kicks had been cancelling about half of A's error at 2.25 FS
    carried, so the memcell bench on the high range now gives 0.129% (tt),
    0.067% (ss_cold) and 0.116% (ff_hot) instead of 0.064%, 0.045% and
    0.058%. The doubling bench gives 0.176% at worst (tt, high range). The
    converter gained from the change: with the range-leg switches of
    range-leg-cascode-gate alone, the eight test inputs at ss_cold on the
    high range converted within 3 LSB, and with the stiffer lines within
    1 LSB at ss_cold, tt and ff_hot (scratch copies of the convert deck,
    high range only).

Residual
    The error that the kicks were hiding is charge injection. With the
    stiffer lines, the memcell bench at tt on the high range gave A +0.27%
    FS at 2.25 FS carried without the dummies, -0.13% with them and -0.53%
    with doubled dummies, and +0.19%, +0.05% and -0.10% at 0.75 FS. The
    one-finger dummy overcompensates at the high end of the range and
    undercompensates at the low end, so the residual moves with the cell's
    gm. Removing the PMOS half of the gate switch changed nothing at tt.
    This residual is the term to reduce next; it uses 86% of
    memcell_transmission at tt.

Later
    The whole run of d03fad8 gave 0.0101% (tt), 0.0024% (ss_cold) and
    0.0079% (ff_hot). At tt the worst change is in frame 0, where A carries
    0.75 FS and settles slowest. In scratch copies at tt with an early form
    of the J mirror of j-mirror-kicks.rst (0.0102%), a 2 nF capacitor on vbn
    or on vbnc left 0.0046% and 0.0037%, while twice the current in the vbn
    or vbnc diode, or 3.2 pF on vbn, made it worse (0.0112% to 0.0202%).
    With the J mirror as built the bench gives 0.0079% (tt), 0.0017%
    (ss_cold) and 0.0069% (ff_hot), schematic.
