Corner crossings
================

Each block's shortest bench was run once, outside CI, at three crossings of
process, temperature, supply and passives (make crossings, commit 3af0d39).
Every bench that holds the core simulated the drawn core as extracted. The
corners are ss, -40 C and 1.62 V with low resistance and capacitance
(ss_cold_low_rc, from tests/crossings/zebsi_crossings.toml); ff, 125 C and
1.62 V with high resistance and capacitance (ff_hot_low_supply, from the
locked limits); and tt at 1.62 V (tt_low_supply, from
tests/crossings/zebsi_crossings.toml). ff_hot_low_supply is a sign-off
corner for the memory cell's rows (memcell_transmission, doubling_error and
memcell_loop_stability) and a crossing for every other block. The
comparator and the subtractor ran two mismatch samples each.

The table gives the worst figure of both ranges at each crossing, with the
row's limit. The memloop figure is the worse of H sampling on nh and A
sampling on ncmp.

========================  ==========  ==============  =================  =============
figure                    limit       ss_cold_low_rc  ff_hot_low_supply  tt_low_supply
========================  ==========  ==============  =================  =============
memcell error (% FS)      0.15        0.060           0.117              0.078
memloop margin (deg)      45          51.3            52.5               51.2
dump excursion (mV)       50          34.3            44.6               33.9
switch overdrive (mV)     150         325             279                309
J current error (%)       1           0.37            0.58               0.09
comparator wrong          0           0               0                  0
comparator high (ns)      40          35.5            35.2               35.1
comparator low (ns)       150         130.0           129.5              129.8
subtractor FS error (%)   0.3         0.67            0.43               0.56
========================  ==========  ==============  =================  =============

Every figure but the subtractor's is met at every crossing. The subtractor
misses as it does at the sign-off corners (subtractor_fs in
signoff/pending), in one of its two samples at each crossing.
