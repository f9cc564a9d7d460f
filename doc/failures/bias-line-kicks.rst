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

Attempt 1
    The three line generators were given lower impedance at the same
    current density: xpcb w=3 nf=2, xnpcc and xnpc w=32 nf=4 (twice the
    current), xnc w=8 nf=4 and xpnc w=64 nf=8 (four times), xpn, xnjc and
    xnj w=32 nf=4 (twice). That is about 50 uA more supply current. The
    settling change fell to 0.0025% (tt), 0.0083% (ss_cold) and 0.0010%
    (ff_hot). The memcell bench on the high range then gave 0.129% (tt),
    0.066% (ss_cold) and 0.116% (ff_hot) instead of 0.064%, 0.045% and
    0.058%, and one doubling sample at tt went from 0.153% to 0.176%. The
    kicks had been cancelling about half of A's error at 2.25 FS carried.
    The change is not adopted, because it takes memcell_transmission from
    under half its limit to 86% of it.

    The error that the kicks were hiding is charge injection. With the
    attempt's lines, the memcell bench at tt on the high range gave A
    +0.27% FS at 2.25 FS carried without the dummies, -0.13% with them and
    -0.53% with doubled dummies, and +0.19%, +0.05% and -0.10% at 0.75 FS.
    The one-finger dummy overcompensates at the high end of the range and
    undercompensates at the low end, so the residual moves with the cell's
    gm. Removing the PMOS half of the gate switch changed nothing at tt.
    This residual is the term to reduce before the lines are made stiffer.

Fix
    Open. It stands as a listed miss.
