Comparator decisions move with the mismatch draws
=================================================

What failed
    With the six-device steering driver (steering-driver-cost.rst),
    comparator_decision with 10 mismatch samples made one wrong decision in
    each of three of its 60 runs: sample 8 at ss_cold and sample 5 at
    ff_hot on the low range, and sample 3 at ss_cold on the high range
    (``signoff sim signoff/zebsi.toml comparator --corner ss_cold,ff_hot
    --samples 10``, extracted core). At tt the 20 runs decided right, and
    with the old driver the whole CI run of commit 990bae9 made no wrong
    decision.

Cause
    The driver's timing is not the cause. The mismatch values of a sample
    are drawn device by device in the order of the deck, and the drivers
    come before the comparator, so four fewer devices in each steering
    driver give every later device of a sample other values. Copies of the
    three failing runs, with signoff's own start-up file, decided right
    with the old driver, and also with the new driver and four unloaded
    devices ahead of it in each steering driver, which restores the old
    draws. The comparator's margin against mismatch is therefore small
    enough that another set of ten samples finds wrong decisions, as
    comparator-zero-at-join.rst found on the low range before.

Fix
    Not made here. Unloaded devices that restore the old draws would only
    hide the margin. The decision needs its own fix in the comparator, for
    example the zero phase ending a clock before the join, as proposed in
    comparator-zero-at-join.rst.
