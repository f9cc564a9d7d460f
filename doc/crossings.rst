Corner crossings
================

Each block's shortest bench was run once, outside CI, at three crossings
that the sign-off corners leave out (make crossings, on the schematic core,
commit 702e65d). The corners are in tests/crossings/zebsi_crossings.toml:
ss, -40 C and 1.62 V with low resistance and capacitance (ss_cold_low_rc);
ff, 125 C and 1.62 V with high resistance and capacitance
(ff_hot_low_supply); and tt at 1.62 V (tt_low_supply). The comparator and
the subtractor ran two mismatch samples each.

The table gives the worst figure of both ranges at each crossing, with the
row's limit.

========================  ==========  ==============  =================  =============
figure                    limit       ss_cold_low_rc  ff_hot_low_supply  tt_low_supply
========================  ==========  ==============  =================  =============
memcell error (% FS)      0.15        0.076           0.229              0.143
memloop margin (deg)      45          64.4            66.6               66.4
dump excursion (mV)       50          34.1            44.6               33.8
switch overdrive (mV)     150         176             126                111
J current error (%)       1           1.7             3.7                2.2
comparator wrong          0           1               0                  0
comparator high (ns)      40          35.8            34.9               34.9
comparator low (ns)       150         129.1           128.9              128.9
subtractor FS error (%)   0.3         0.66            0.39               0.53
========================  ==========  ==============  =================  =============

The memory cell misses at ff, 125 C and 1.62 V on the high range (0.229%
FS), where the sign-off corners reach 0.136% at most. The overdrive, J
current, comparator and subtractor figures miss as they do at the sign-off
corners (signoff/pending). The memory cell's case is
listed in signoff/pending (crossing_memcell_ff_low_supply), not yet kept as
a row.
