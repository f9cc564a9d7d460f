zebsi converter model
=====================

1. Model
--------

model/zebsi_model.py converts an input current through the same steps as
the transistor circuit, in units of full scale (FS). H samples the input and
holds it, A and B each sample H's current and together push twice it into
ncmp, where the subtractor takes FS away and the comparator decides the bit.
H then samples the doubled residue, less the subtractor current when the bit
is one. Every step adds its own error term, and each held current and
decision can carry a Gaussian noise draw.

The terms are listed below with the equation of each step. i_in is the
source current, i the current that a cell takes into its node while it
samples and r the residue. The input source's resistance R returns to a
fixed voltage v_return, while H holds the input node at a voltage that
follows the current it carries, so part of the source current is lost in R
(or added, where the node sits below v_return). The input equation is
solved for i because the node voltage depends on it.

==========================  ===================================================
step                        equation
==========================  ===================================================
input node                  i = i_in - (v_node - v_return) / (R FS),
                            v_node = node_v + node_v_per_fs i
H holds                     i (1 + h_gain) + h_offset_fs
A and B double              2 r (1 + doubling_gain) + doubling_offset_fs
                            + 2 injection_fs
subtractor                  S = 1 + subtractor_error
comparator                  bit = (A + B - S > comparator_offset_fs)
ncmp excursion              A + B + excursion_negative (S - A - B) where
                            A + B < S, A + B + excursion_positive (A + B - S)
                            where A + B > S, in the residue returned to H
first conversion            H's first sample + first_h_fs, A's first sample
                            + first_a_fs
==========================  ===================================================

The first-conversion terms apply to the first of the eight test inputs
only, which benches/convert.sp converts first after reset. Its operating
point is taken with every switch open, so H starts from a gate voltage that
no sample has set and A from the one that reset left on the dump. On the
low range the first frame opens on the clock that ends reset, and H's
error settles over the first few frames. B's first sample is not measured and carries no such
term.

While A, B and the subtractor sit on ncmp, the node swings with A + B - S
before the clamp holds it, and where the swing takes the stacks on ncmp out
of saturation the held currents of A and B move. The residue that A + B
return to H in the same bit cycle is then off in proportion to the swing,
with a size of its own on either side.

Noise is drawn only when a seed is given. The INL, DNL and agreement figures
are noiseless, and the SNDR figure uses the noise estimate.

2. Parameters
-------------

The model reads one JSON file holding every parameter below. A missing file,
a file that is not JSON, a missing or unknown parameter, a value that is
not a finite number or a full scale or source resistance that is not
positive stops it with a message and exit code 2. The keys
corner, hirange, source and notes may be present and are not used.

=========================  ==================================================
parameter                  block deck of benches/convert.sh
=========================  ==================================================
full_scale_a               10 uA on the low range, 40 uA on the high range
source_ohms,               rin and vreturn of benches/convert.sp, or the
source_return_v            bench parameter vreturn where it is given
node_v, node_v_per_fs      line fit of memcell.sp's node_v (the input node
                           while H samples, clocks 2 to 3) over its five
                           inputs
h_gain, h_offset_fs        line fit of memcell.sp's error of H over its five
                           inputs
injection_fs               offset of the line fit of memcell.sp's error of A
                           against H's current
doubling_gain,             line fit of doubling.sp's error against twice H's
doubling_offset_fs         current, less the two injections
subtractor_error           fs_error_signed_pct of subtractor.sp
first_h_fs, first_a_fs     first_frame_h_lsb and first_frame_a_lsb of
                           benches/model_first.sp
comparator_offset_fs       benches/model_offset.sp
excursion_negative,        benches/model_excursion.sp: the returned residue
excursion_positive         after one excursion of ncmp near -FS (2.5 LSB)
                           and near +FS (253.5 LSB), reset released less
                           reset held, per FS of the first cycle's swing
noise_h_fs, noise_ab_fs    held_noise_lsb of noise.sp with jlegs 2 and 1,
                           half of FS carried, an estimate
noise_comparator_fs        kT/C of ncmp and nref at 0.29 pF each over half a
                           clock, an estimate
=========================  ==================================================

The comparator offset deck steps a bench current into ncmp through nine bit
cycles (-1, -0.5, -0.25, -0.125, 0, 0.125, 0.25, 0.5 and 1 LSB) and takes
the threshold halfway between the highest current decided as zero and the
lowest decided as one. Its resolution is 0.0625 LSB near zero. Decisions
that do not change exactly once within 1 LSB fail the deck.

The first-frame deck starts the bias generator, the core and the
subtractor as the convert deck does. The operating point is taken on the low
range with every switch open, the reset controls (input, H, A and B on the
dump, the gates of A and B closed) hold for three clocks, and the idle
controls follow. hirange is raised at the start, as the sequencer does
while in reset, and three frames of memcell.sp follow from the fifth clock
edge at 2.5 LSB, the first test input. The
gates of A and B stay open on the dump, and A's gate closes only in the
clock in which it samples H, as in the converter. The
first-frame figures are the held-current errors of H and A in the first
frame less those in the third. On the low range H's error has not settled
in the third frame either (it moved by 0.06 LSB at tt from the second), so
the figure is a lower bound of the start-up error.

3. Figures
----------

The convert bench prints the figures below in addition to the transistor
codes and the block parameters (node_mv, node_mv_per_fs, h_gain_pct,
h_offset_lsb, injection_lsb, doubling_gain_pct, doubling_offset_lsb,
subtractor_error_pct, comparator_offset_lsb,
excursion_negative_lsb_per_fs, excursion_positive_lsb_per_fs,
first_h_lsb, first_a_lsb and the noise estimates). source_loss_lsb is the
current that the source resistance takes from the input at zero current
carried, (node_v - source_return_v) / source_ohms, in LSB.

===============  ==============================================================
figure           definition
===============  ==============================================================
inl_lsb          largest INL magnitude over codes 1 to 254, against the
                 endpoint line through the first and last transitions, from a
                 noiseless ramp of 64 inputs per LSB from -2 to 258 LSB
dnl_lsb          largest DNL magnitude over codes 1 to 254, from the same
                 transitions, against the endpoint line's step
sndr_db          sine of 4096 samples and 127 cycles, half an LSB inside
                 either end, through the model with its noise estimate (seed
                 1), against the residual of a three-parameter sine fit
agreement_lsb    worst difference between the model's and the transistor
                 circuit's codes at the eight test inputs
===============  ==============================================================

The transistor codes come from benches/convert.sp, which the convert bench
runs first at its own corner with inputs=0, so the eight test inputs are
converted once a corner and range for both the convert rows and the model.
The code rows' input sets (inputs 1 to 6) convert only. With the parameter
convert=0 the bench runs the block decks alone and prints no
agreement_lsb, which is how the project row model_comparator_offset and its
fault stay short.

4. Results
----------

The block parameters and model figures below are from one run of the model
bench at every corner on both ranges without the transistor conversions
(`signoff sim signoff/zebsi.toml model --corner tt,ss_cold,ff_hot --at
hirange=0,1 --at convert=0 -j 2`, run model2-blocks3). The core is
extracted and the other blocks are schematic. The noise figures are
estimates.

==========================  ========  ========  ========  ========  ========  ========
figure                      tt,       tt,       ss_cold,  ss_cold,  ff_hot,   ff_hot,
                            low       high      low       high      low       high
==========================  ========  ========  ========  ========  ========  ========
node_mv                     745.3     747.3     441.9     442.3     1099.6    1101.3
node_mv_per_fs              74.0      228.9     51.4      109.3     81.8      170.3
source_loss_lsb             -0.019    -0.004    -0.407    -0.102    0.435     0.109
h_gain_pct                  -0.026    -0.054    -0.031    -0.065    -0.025    -0.061
h_offset_lsb                0.024     0.034     0.037     0.046     0.012     0.029
injection_lsb               0.048     0.043     0.048     0.038     0.074     0.034
doubling_gain_pct           -0.035    -0.087    -0.040    -0.068    -0.036    -0.098
doubling_offset_lsb         -0.019    0.024     -0.018    0.020     -0.034    0.111
subtractor_error_pct        0.015     0.005     -0.061    -0.071    0.111     0.091
comparator_offset_lsb       -0.0625   -0.0625   -0.0625   -0.0625   -0.0625   -0.0625
first_h_lsb                 -0.210    -0.006    -0.269    -0.007    -0.117    -0.006
first_a_lsb                 -0.043    -0.024    -0.058    0.033     -0.024    -0.054
noise_h_estimate_lsb        0.69      0.91      0.69      0.87      0.68      0.90
noise_ab_estimate_lsb       0.30      0.38      0.31      0.38      0.30      0.39
inl_lsb                     0.08      0.17      0.09      0.16      0.08      0.20
dnl_lsb                     0.11      0.30      0.14      0.27      0.11      0.30
sndr_db                     40.4      38.3      40.4      38.7      40.6      38.3
==========================  ========  ========  ========  ========  ========  ========

The model's codes of the eight test inputs and the transistor codes are
compared in the table below. The transistor codes at ss_cold and ff_hot on
the high range are from run model2-high (`--corner ss_cold,ff_hot --at
hirange=1`) and at ff_hot on the low range from run model2-fflow (`--corner
ff_hot --at hirange=0`), both made before the first-conversion term was
added. Their bench figures are agreement_lsb 1, 1 and 0, and the model with
the term gives the same agreement against those codes. The transistor
conversions at tt and at ss_cold on the low range were not run with this
model, and their codes are those of the earlier model runs. The model bench
of the whole .ci/run of commit 990bae9 ran the transistor conversions at
every corner on both ranges and gave the codes of this table, with
agreement_lsb 0 on the low range and 1 on the high range at each corner.

=====================  ================================  ================================  =========
corner, range          model codes                       transistor codes                  agreement
=====================  ================================  ================================  =========
tt, low                2 37 73 109 146 182 218 253       2 37 73 109 146 182 218 253       0
tt, high               2 37 73 109 146 182 218 252       3 37 73 109 146 182 218 252       1
ss_cold, low           2 37 73 109 146 182 218 253       2 37 73 109 146 182 218 253       0
ss_cold, high          2 37 73 109 146 182 218 253       2 37 73 109 146 182 218 252       1
ff_hot, low            2 37 72 108 145 181 217 252       2 37 72 108 145 181 217 252       0
ff_hot, high           2 37 73 109 146 181 217 252       3 37 73 109 146 181 217 252       1
=====================  ================================  ================================  =========

The source term moves the low-range codes by 0.4 LSB at ss_cold and
ff_hot, and with it the five upper ff_hot codes agree. On the low range the
first conversion starts 0.12 to 0.27 LSB low in H. On the high range the
first frame after the range wait is within 0.01 LSB of the third at every
corner for H, and A's first sample is 0.02 to 0.05 LSB low at tt and
ff_hot, so the wait does not explain the 2.5 LSB input that converts to 3
at tt and ff_hot. A test copy of the convert deck that converted 146.5 LSB
and then 2.5 LSB at tt on the high range gave 146 and 3, so the case is not
tied to the first conversion either.

The cause is the excursion of ncmp, which benches/model_excursion.sp
measures. A + B are fed back to H as in the converter, and the doubled
residue is read once with ncmp's reset held and once released. At 2.5 LSB
every early cycle puts nearly -FS on ncmp. The table below gives the
released reading less the held one in each cycle, the part of it added in
that cycle (the difference less twice the previous one), and the sum of
those parts referred to the input. The runs were made on the block decks'
corner headers of run model2-blocks3, outside the model bench.

==================  =====================================  ===========  ========
corner, range       difference, cycles 1 to 5 (LSB)        ncmp lowest  at input
==================  =====================================  ===========  ========
tt, high            0.57  1.93  4.84  10.57  21.38         0.11 V       +0.33
ff_hot, high        1.29  4.35  10.22  21.49  44.10        0.08 V       +0.69
ss_cold, high       -0.07  -0.17  -0.35  -0.46  -1.51      0.18 V       -0.02
tt, low             -0.01  -0.03  -0.07  -0.15  -0.31      0.20 V       -0.01
==================  =====================================  ===========  ========

The model puts the 3 transition 0.35 LSB above 2.5 LSB at tt and 0.41 LSB
above at ff_hot on the high range, so the excursion accounts for the code 3
at ff_hot and nearly all of it at tt, and for the code 2 at ss_cold. The
model has no term for it yet. Such a term needs the returned residue's
error against the excursion in both signs, and model.sh does not run the
deck. At ss_cold on the high range the transistor circuit converts
253.5 LSB one code lower than the model. At ff_hot on the low range 73.5
LSB converted to 72 in run model2-fflow and to 73 in the earlier model run
from the same deck text. The difference has not been looked into.

Noise sets the SNDR estimate. H's estimate alone is near three times the
0.25 LSB of a transfer that the noise budget assumed.
