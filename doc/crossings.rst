Corner crossings
================

Each block's shortest bench was run once, outside CI, at five crossings of
process, temperature, supply and passives (make crossings, on the circuits
and benches of commit 048df15, whose whole .ci/run the README gives). Every
bench that holds the core simulated the drawn core as extracted. The
crossings are, from tests/crossings/zebsi_crossings.toml unless named
otherwise:

===================  =======  ======  ======  ==================
crossing             process  vdd     temp    resistance and cap
===================  =======  ======  ======  ==================
ss_cold_low_rc       ss       1.62 V  -40 C   low
ff_hot_low_supply    ff       1.62 V  125 C   high (locked limits)
tt_low_supply        tt       1.62 V  27 C    typical
ss_hot_high_supply   ss       1.98 V  125 C   high
tt_hot_low_supply    tt       1.62 V  125 C   typical
===================  =======  ======  ======  ==================

ff_hot_low_supply is a sign-off corner for the memory cell's rows
(memcell_transmission, doubling_error and memcell_loop_stability) and a
crossing for every other block. ss_hot_high_supply and tt_hot_low_supply
are the two neighbours of the sign-off corner ss_hot_low_supply (ss, 1.62 V,
125 C), where the one-clock sampling phases settle slowest. The comparator
and the subtractor ran two mismatch samples each, the comparator's ncmp
window without mismatch.

The table gives the worst figure of both ranges at each crossing, with the
row's limit. The memloop figure is the worse of H sampling on nh and A
sampling on ncmp.

==========================  =======  ========  ========  ========  ========  ========
figure                      limit    ss_cold   ff_hot    tt        ss_hot    tt_hot
                                     low_rc    low_sup.  low_sup.  high_sup. low_sup.
==========================  =======  ========  ========  ========  ========  ========
memcell error (% FS)        0.15     0.055     0.061     0.050     0.068     0.078
settling change (% FS)      0.01     0.0015    0.0006    0.0004    0.0011    0.0019
memloop margin (deg)        45       67.1      67.4      67.7      58.0      60.7
dump excursion (mV)         50       34.3      44.6      33.9      21.0      23.4
switch overdrive (mV)       150      328       238       288       306       197
J current error (%)         1        0.36      0.57      0.09      0.47      0.05
comparator wrong            0        0         0         0         0         0
comparator high (ns)        40       36.0      35.3      35.4      35.7      35.5
comparator low (ns)         150      129.6     129.1     129.3     129.6     129.2
ncmp window (mV)            50       -156      -276      -219      -288      -282
subtractor FS error (%)     0.3      0.68      0.52      0.57      0.39      0.47
==========================  =======  ========  ========  ========  ========  ========

The whole converter was also run once on the high range at the two new
crossings (signoff sim of the convert bench, test inputs only, same
circuits). The eight test inputs convert within 1 LSB at both: codes 3, 37,
73, 109, 146, 182, 218 and 252 at ss_hot_high_supply, and 3, 38, 73, 109,
146, 182, 218 and 253 at tt_hot_low_supply. The model's INL is 0.34 and
0.54 LSB, its agreement with the transistor codes 0 and 1 LSB, and its DNL
0.27 and 0.50 LSB, so the DNL stretch row (0.5 LSB) is missed at
tt_hot_low_supply, by 0.003 LSB.

The subtractor and the ncmp window miss as they do at the sign-off corners
(subtractor_fs and ncmp_window in signoff/pending), and the model's DNL at
tt_hot_low_supply is listed there too. Every other figure is met at every
crossing.
