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

The terms are listed below with the equation of each step. i is the current
that a cell takes into its node while it samples and r the residue.

==========================  ===================================================
step                        equation
==========================  ===================================================
H holds                     i (1 + h_gain) + h_offset_fs
A and B double              2 r (1 + doubling_gain) + doubling_offset_fs
                            + 2 injection_fs
subtractor                  S = 1 + subtractor_error
comparator                  bit = (A + B - S > comparator_offset_fs)
==========================  ===================================================

Noise is drawn only when a seed is given. The INL, DNL and agreement figures
are noiseless, and the SNDR figure uses the noise estimate.

2. Parameters
-------------

The model reads one JSON file holding every parameter below. A missing file,
a file that is not JSON, a missing or unknown parameter or a value that is
not a finite number stops it with a message and exit code 2. The keys
corner, hirange, source and notes may be present and are not used.

=========================  ==================================================
parameter                  source in benches/model.sh
=========================  ==================================================
h_gain, h_offset_fs        line fit of memcell.sp's error of H over its five
                           inputs
injection_fs               offset of the line fit of memcell.sp's error of A
                           against H's current
doubling_gain,             line fit of doubling.sp's error against twice H's
doubling_offset_fs         current, less the two injections
subtractor_error           fs_error_signed_pct of subtractor.sp
comparator_offset_fs       benches/model_offset.sp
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

3. Figures
----------

The model bench prints the figures below in addition to the block
parameters (h_gain_pct, h_offset_lsb, injection_lsb, doubling_gain_pct,
doubling_offset_lsb, subtractor_error_pct, comparator_offset_lsb and the
noise estimates).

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

The transistor codes come from benches/convert.sp, run by the bench at its
own corner with inputs=0. With the parameter convert=0 the bench leaves that
transient out and prints no agreement_lsb, which is how the project row
model_comparator_offset and its fault stay short.

4. Results
----------

The figures below are from `signoff sim signoff/zebsi.toml model` at tt on
both ranges and at ss_cold and ff_hot on the low range, with the core
extracted and the other blocks schematic. No other corner or range has been
run. The noise figures are estimates.

==============================  =========  =========  =========  =========
figure                          tt, low    tt, high   ss_cold,   ff_hot,
                                                      low        low
==============================  =========  =========  =========  =========
h_gain_pct                      -0.026     -0.054     -0.031     -0.025
h_offset_lsb                    0.024      0.034      0.037      0.012
injection_lsb                   0.048      0.043      0.048      0.074
doubling_gain_pct               -0.035     -0.087     -0.040     -0.036
doubling_offset_lsb             -0.019     0.024      -0.018     -0.034
subtractor_error_pct            0.015      0.005      -0.061     0.111
comparator_offset_lsb           -0.0625    -0.0625    -0.0625    -0.0625
noise_h_estimate_lsb            0.69       0.91       0.69       0.68
noise_ab_estimate_lsb           0.30       0.38       0.31       0.30
inl_lsb                         0.08       0.17       0.09       0.08
dnl_lsb                         0.11       0.30       0.14       0.11
sndr_db                         40.4       38.3       40.4       40.5
agreement_lsb                   0          1          0          1
==============================  =========  =========  =========  =========

Noise sets the SNDR estimate. Without it the model gives 49.9 dB at tt on
the low range, and H's estimate alone is near three times the 0.25 LSB of a
transfer that the noise budget assumed. The one-LSB disagreements are the
first conversion on the high range at tt (2.5 LSB converts to 3) and the
upper five test inputs at ff_hot, which the transistor circuit converts one
code low.
