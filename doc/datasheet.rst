zebsi datasheet
===============

1. Description
--------------

zebsi is an 8-bit current-input cyclic (algorithmic) analog-to-digital
converter on SKY130 for the thermal and leakage monitors of a processor's
power manager. It converts a unipolar input current with no trim, from
1.62 to 1.98 V and -40 to 125 C. The hirange pin selects one of the two
ranges below.

==================  ============  ============
quantity            low range     high range
==================  ============  ============
hirange             0             1
full scale (FS)     10 uA         40 uA
LSB                 39.06 nA      156.25 nA
sample rate         50 kS/s       200 kS/s
clock               4 MHz         16 MHz
conversion          20 us         5 us
==================  ============  ============

Each bit cycle doubles the residue by sampling it twice, into the memory
cells A and B, and summing their outputs, so the gain of two does not depend
on device matching. The loop hold cell H then samples the doubled residue,
less full scale when the bit is one. All three are cascoded
second-generation current memory cells with a PMOS memory device, a
complementary gate switch and a dummy on each switch device. A SystemVerilog
sequencer sets the switches through the drivers of the analog top, and the
benches run it inside the ngspice transient through d_cosim.

2. Pins and digital interface
-----------------------------

The analog top (circuits/zebsi_analog.spice) has the pins below. The control
inputs take full-swing logic levels, and each is high to close its switch or
to assert its phase.

==============  =========  ==================================================
pin             direction  function
==============  =========  ==================================================
iin             in         input current, 0 to FS, flowing into the pin
iref            in         10 uA reference, flowing into the pin
hirange         in         range select, 1 for the high range
l_in_h          in         input to H's node nh
l_in_d          in         input to the dump node
l_h_d           in         nh parked on the dump node
l_a_h           in         A to nh
l_a_c           in         A to the comparator node ncmp
l_a_d           in         A to the dump node
l_b_h           in         B to nh
l_b_c           in         B to ncmp
l_b_d           in         B to the dump node
l_s_h           in         subtractor to nh
l_s_c           in         subtractor to ncmp
l_s_d           in         subtractor to the dump node
l_gh            in         gate switch of H closed, H samples
l_ga            in         gate switch of A closed, A samples
l_gb            in         gate switch of B closed, B samples
l_rst           in         ncmp and its reference node held at the dump node
l_strobe        in         comparator latch evaluates
bit             out        decision, 1 when A + B exceed the subtractor current
bitb            out        complement of bit
vdd             supply     1.62 to 1.98 V
vss             supply     ground
==============  =========  ==================================================

The sequencer (rtl/zebsi_sequencer.sv) has the ports below.

==============  =========  ==================================================
port            direction  function
==============  =========  ==================================================
clk             in         conversion clock, 80 clocks a conversion
rst_n           in         reset, active low, asserted asynchronously and
                           released through a two-flop synchroniser
start           in         starts a conversion, and runs conversions back to
                           back while held high
range_request   in         range wanted, 1 for the high range
decision        in         the comparator's bit
controls[16:0]  out        switch levels to the analog top, one register each
hirange         out        range applied to the analog top
code[7:0]       out        result of the last conversion
valid           out        code holds a finished conversion
busy            out        a conversion frame is running
==============  =========  ==================================================

The control bits drive the analog top's pins as listed below.

=====  ==========  =====  ==========  =====  ==========
bit    pin         bit    pin         bit    pin
=====  ==========  =====  ==========  =====  ==========
0      l_in_h      6      l_a_h       12     l_s_h
1      l_in_d      7      l_a_c       13     l_s_c
2      l_gh        8      l_a_d       14     l_s_d
3      l_ga        9      l_b_h       15     l_rst
4      l_gb        10     l_b_c       16     l_strobe
5      l_h_d       11     l_b_d
=====  ==========  =====  ==========  =====  ==========

The sequencer's timing is given below in cycles of clk. Frame clocks are
numbered 0 to 79 from the rising edge that opens a conversion.

==============  =============================================================
signal          timing
==============  =============================================================
rst_n           Outputs take their reset values as soon as rst_n falls:
                code 0, valid, busy and hirange low, A and B parked on the
                dump node with their gate switches closed, and the other
                controls at their idle levels. start is first sampled at
                the third rising edge after rst_n rises.
start           Sampled at every rising edge while the sequencer waits and
                at the edge that ends frame clock 79. A high sample opens
                frame clock 0 at that edge. start at any other edge is
                ignored, so a conversion always runs all 80 clocks.
busy            Rises at the edge that opens clock 0 and falls at the edge
                that ends clock 79, unless start is high at that edge.
decision        Registered at the edge that opens clock 7 of each bit cycle.
code            Changes only at the edge that opens clock 76, and holds
                until the next code.
valid           Low from reset until the first code. Falls at the edge that
                opens clock 75 and rises with the new code at clock 76.
hirange         Takes range_request at the edge that opens clock 0 and at
                every edge while the sequencer waits. It never changes
                inside a frame.
controls[15:0]  Change just after the rising edge.
controls[16]    The strobe, high from the falling edge in bit cycle clock 6
                to the falling edge in clock 7.
==============  =============================================================

The sequencer goes through the kit's stock OpenROAD flow on sky130hd (make
flow) with a 62.5 ns clock and a 5% derate, and each corner is timed
alone on the routed design. The figures below are from the sequencer_flow
bench of the whole .ci/run of commit 990bae9. The flow reported no routing
or antenna violation.

================  ====================  ====================
figure            slow, ss_100C_1v60    fast, ff_n40C_1v95
================  ====================  ====================
worst hold slack  0.408 ns              0.186 ns
setup slack       17.0 ns               18.1 ns
================  ====================  ====================

3. Operation
------------

3.1 Conversion
~~~~~~~~~~~~~~

A conversion takes one frame of 80 clocks. In frame clocks 0 to 3 the input
is steered onto nh, and H samples it with its gate switch closed in clocks 0
to 2 and holds from clock 3. Eight bit cycles of nine clocks follow, most
significant bit first, and the code is presented in clocks 76 to 79. Bit
cycle k (0 to 7) takes frame clocks 4 + 9k to 12 + 9k, and the input is
steered to the dump node through all of them. The clocks of a bit cycle are
listed below with the controls that are high in each, besides in_d. The
table names each control by its pin without the ``l_`` prefix.

=====  ===========================  =========================================
clock  controls high                action
=====  ===========================  =========================================
1      ga, a_h, b_d, s_d, rst       A samples H's current on nh, B parked
2      a_h, b_d, s_d, rst           A's gate switch opens and A holds
3      gb, b_h, a_d, s_d, rst       B samples H's current on nh, A parked
4      b_h, a_d, s_d, rst           B's gate switch opens and B holds
5      h_d, a_c, b_c, s_c, rst      A, B and the subtractor join ncmp under
                                    reset, nh parked
6      h_d, a_c, b_c, s_c           reset released at the rising edge, ncmp
                                    integrates 2r - FS, strobe at the
                                    falling edge
7      h_d, a_c, b_c, s_c, rst      bit registered at the rising edge, ncmp
                                    reset again
8      gh, a_h, b_h, s_h or s_d,    H samples 2r, less FS through s_h when
       rst                          the bit is one
9      a_h, b_h, s_h or s_d, rst    H's gate switch opens and H holds the
                                    new residue
=====  ===========================  =========================================

The drivers make each steering move make-before-break, since a steering
switch turns on at once and off about 3 ns later. A gate switch opens a
clock before any steering change on its node. A and B close their gate
switches only in their sampling clock and in reset, so a cell parked on the
dump node holds its current as a source and does not pull the dump node
toward its sampling voltage.

The comparator node ncmp carries only the outputs of A, B and the subtractor
and the comparator's small parts, about 0.2 pF in an AC estimate of the
schematic at tt (section 11 gives the drawn core's figure). It and a matched
reference node are held at the dump node through a weak reset and released
together at the rising edge of clock 6, so the residue current integrates
for half a clock before the NMOS-input latch is strobed. A clamp made sharp
by gain limits the swing of ncmp, but after a full-scale step ncmp leaves
the saturation window of the stacks on it at every corner (section 11).
The dump node and ncmp sit at vpark, the middle of that window, which a
replica of the switches and stacks sets at 0.49 V (ss_cold), 0.63 V (tt) and
0.79 V (ff_hot).

An input outside 0 to FS converts to code 0 or 255. Note that after an
input of -5 LSB the next mid-scale input converted one code above the other
mid-scale codes at tt, which the convert_repeat row (spread at most 1 LSB)
allows.

3.2 Start and continuous conversion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One high sample of start (section 2) runs one conversion, and start held
high runs conversions back to back at the full sample rate. Because valid
falls one clock before each new code and rises with it, each code begins
with a rising edge of valid. The code then holds until clock 76 of the next
conversion.

3.3 Range change
~~~~~~~~~~~~~~~~

hirange moves only between frames (section 2), so a range change cannot land
inside a conversion. The clock must follow the range (4 MHz on the low
range, 16 MHz on the high range) from the frame that takes the new range.
While the sequencer is in reset or waits for start, hirange follows
range_request directly, so a converter started on the high range changes
range at its first clock and opens its first frame on the fifth clock edge.
With start held high the new range takes effect at the next frame.

The change switches the high-range legs of the cells and the dump holder in
or out. The subtractor's range legs always conduct and are steered at their
drains, to the subtractor output on the high range and to vdd on the low
range, so the reference node does not jump when the range changes, at the
cost of 30 uA on the low range. No wait is needed before start, and the
first conversion on the new range is good in the range-change case
(section 8).

3.4 Power-up
~~~~~~~~~~~~

There is no self-biased block. Every bias is a mirror of iref, and the bias
lines carry filters with time constants of microseconds. In reset the
sequencer closes the gate switches of A and B, so the cells leave reset at a
defined gate voltage. In the start-up case at tt the conversions opened
during the supply ramp were wrong, and on the high range so was the first
one opened after it (section 8).

4. Blocks
---------

The blocks are hand-written SPICE, one subcircuit a file in circuits/, and
the sequencer is in rtl/.

==================  ==========================================================
block               function
==================  ==========================================================
zebsi_memcell       cascoded memory cell in four unit legs, J of 1 or 2 FS
zebsi_core          H, A and B with their steering switches, the drawn block
zebsi_subtractor    steered cascoded NMOS mirror of iref, one or four legs
zebsi_comparator    reset to the dump node, clamp, AC-coupled preamplifier,
                    NMOS-input latch with full-swing outputs
zebsi_bias          bias lines, vmid and vpark from the 10 uA reference
zebsi_dump          shunt regulator holding the dump node at vpark
zebsi_drivers       make-before-break steering drivers and switch phases
zebsi_analog        the analog top
zebsi_sequencer     conversion sequencer
==================  ==========================================================

The range pin scales each current path once. Every device that carries
signal or J is split into unit legs, and hirange switches in one or four of
them. Unused legs are turned off at their cascode gate, so the hold
capacitance and the bias voltages are the same on both ranges. The currents
set by the range are listed below.

==================  ============  ============
current             low range     high range
==================  ============  ============
J of H              20 uA         80 uA
J of A, J of B      10 uA         40 uA
subtractor          10 uA         40 uA
==================  ============  ============

5. Electrical characteristics
-----------------------------

The table gives the minimum, typical and maximum of each figure over the
three corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V,
125 C), with tt as typical. Every figure is from the whole .ci/run of commit
990bae9, the core bench's from its run of signoff/zebsi_core.toml in the
same .ci/run. Extracted means that H, A and B with their switches are the
drawn core as extracted in that bench, with the other blocks schematic, and
schematic means that all blocks of the bench are simulated from their
schematics. Figures whose source is model come from the converter model fed
by the block benches at the same corner (section 9). The doubling,
comparator and subtractor figures are the worst of 10 mismatch samples at
each corner, and a row marked both gives the worse of the two ranges. A
figure in the typ column alone was taken at tt only. The figures of the
later whole .ci/run of commit 048df15 are in the README's results table,
with those of the sign-off corner ss_hot_low_supply (ss, 1.62 V, 125 C),
which this table predates.

============================================  =====  ======  ======  ======  =========  ==========
figure (unit)                                 range  min     typ     max     source     bench
============================================  =====  ======  ======  ======  =========  ==========
code error, eight test inputs (LSB)           low    0       0       1       extracted  convert
code error, eight test inputs (LSB)           high   1       1       1       extracted  convert
code error at the major transitions (LSB)     low            1               extracted  convert
code error at the major transitions (LSB)     high           1               extracted  convert
code error 2.5 LSB from a threshold (LSB)     low            0               extracted  convert
code error 2.5 LSB from a threshold (LSB)     high           0               extracted  convert
mid-scale spread after other inputs (LSB)     low            1               extracted  convert
mid-scale spread after other inputs (LSB)     high           1               extracted  convert
mid-scale shift, 1.62 to 1.98 V (LSB)         low    0       0       1       extracted  supply
mid-scale shift, 1.62 to 1.98 V (LSB)         high   0       0       0       extracted  supply
supply power while converting (mW)            low    0.434   0.498   0.566   extracted  convert
supply power while converting (mW)            high   0.740   0.840   0.946   extracted  convert
dump node against vpark, converting (mV)      low    18.6    18.6    74.9    extracted  convert
dump node against vpark, converting (mV)      high   22.3    22.3    43.9    extracted  convert
input node while H samples (mV)               low    447     752     1108    extracted  convert
input node while H samples (mV)               high   453     762     1119    extracted  convert
held-current error, memcell bench (% FS)      low    0.032   0.032   0.045   extracted  memcell
held-current error, memcell bench (% FS)      high   0.080   0.139   0.139   extracted  memcell
held-current error, core bench (% FS)         low    0.033   0.033   0.040   extracted  core
held-current error, core bench (% FS)         high   0.067   0.119   0.128   extracted  core
settling, one clock against eight (% FS)      high   0.0016  0.0016  0.0030  extracted  settling
sampling loop phase margin (degrees)          low    88.0    88.0    88.3    extracted  memloop
sampling loop phase margin (degrees)          high   63.2    63.2    64.7    extracted  memloop
doubled residue against twice H (% FS)        low    0.067   0.084   0.097   extracted  doubling
doubled residue against twice H (% FS)        high   0.136   0.193   0.193   extracted  doubling
wrong decisions at 0.5 LSB: missed, see 11    both   --      --      --      extracted  comparator
decision time from reset release (ns)         low    129.4   129.4   130.1   extracted  comparator
decision time from reset release (ns)         high   35.4    35.5    36.6    extracted  comparator
conversions to a good code after start-up     low            1               extracted  convert
conversions to a good code after start-up     high           2               extracted  convert
conversions to a good code, range change      both           1               extracted  convert
dump node under -FS to 2 FS steps (mV)        both   19.2    19.2    34.3    schematic  dump
gate switch overdrive (mV)                    both   293.4   293.4   488.7   schematic  headroom
J and subtractor against range table (%)      both   0.005   0.005   0.72    schematic  currents
subtractor output against iref (% FS)         low            0.79            schematic  subtractor
subtractor output against iref (% FS)         high           0.55            schematic  subtractor
INL (LSB)                                     low    0.08    0.08    0.09    model      model
INL (LSB)                                     high   0.16    0.17    0.20    model      model
DNL (LSB)                                     low    0.11    0.11    0.14    model      model
DNL (LSB)                                     high   0.27    0.30    0.30    model      model
SNDR, noise estimate (dB)                     low    40.4    40.4    40.6    model      model
SNDR, noise estimate (dB)                     high   38.3    38.3    38.7    model      model
model against transistor codes (LSB)          low    0       0       0       model      model
model against transistor codes (LSB)          high   1       1       1       model      model
============================================  =====  ======  ======  ======  =========  ==========

The comparator's row of wrong decisions is missed: mismatch samples make
wrong 0.5 LSB decisions, and section 11 gives their count. On the high range
the model's DNL is lower than the transistor circuit's at code 128, so the
DNL stretch row is not shown met there.

The eight test inputs are (k + 0.5) LSB for k = 2, 37, 73, 109, 146, 182,
218 and 253, and the ideal code is k. The rows at the major transitions,
2.5 LSB either side of the thresholds of the first two bits and the
mid-scale spread after 0.5, 255.5 and -5 LSB run at tt only. The code error
against input from the transistors at the three corners on both ranges is
plotted in doc/plot_code_error.png, and the comparator's decision time of
each mismatch sample at the three corners in doc/plot_decision_time.png.
Both are drawn by doc/plot_datasheet.py (make plots) from the run folders
of the whole .ci/run of commit 990bae9.

.. figure:: plot_code_error.png

   Code error against input, transistors, three corners, both ranges.

.. figure:: plot_decision_time.png

   Comparator decision time from reset release, mismatch samples at the
   three corners.

6. Input node voltage
---------------------

While H samples, the input node sits at the memory device's gate voltage,
which moves with the corner. A source resistance R returned to V_return
therefore takes (V_node - V_return) / R from the input. The table gives the
node voltage and the code error that this computes to for 10 Mohm, in LSB of
each range, once for a source returned to ground and once for one returned
to 0.76 V, the node's tt voltage and the return of the convert bench's
20 Mohm source. A positive error is current taken from the input, so the
code reads low. The node voltages are the input_node_mv figures of the
convert bench in the whole .ci/run of commit 990bae9 (extracted core). The
errors are computed from them and were not simulated.

=======  =====  =========  ===============  ===============
corner   range  node (mV)  to ground (LSB)  to 0.76 V (LSB)
=======  =====  =========  ===============  ===============
tt       low    752        1.93             -0.02
tt       high   762        0.49             0.00
ss_cold  low    447        1.15             -0.80
ss_cold  high   453        0.29             -0.20
ff_hot   low    1108       2.84             0.89
ff_hot   high   1119       0.72             0.23
=======  =====  =========  ===============  ===============

With the convert bench's 20 Mohm on the low range, make input-return with
the first comparator gave a worst code error of 1 LSB at tt and 2 LSB at
ff_hot with the source returned to ground, and 0 and 1 LSB with it returned
to 0.76 V. The converter model carries the same term (doc/model.rst).

7. Power
--------

Supply power is vdd times the mean supply current from the second to the
last of the convert bench's eight conversions. It includes the 10 uA
reference, which the bench draws from vdd. The table is from the convert
bench of the whole .ci/run of commit 048df15, extracted core. The
specification's limit is 1.0 mW on the high range at tt. The vbnc diode
of the bias generator runs at eight unit currents, so that the cascode
gate lines recover within a sampling clock at ss, 125 C and 1.62 V.

=======  ==========  ==========  ==========  =================
range    tt          ss_cold     ff_hot      ss_hot_low_supply
=======  ==========  ==========  ==========  =================
low      0.662 mW    0.581 mW    0.751 mW    0.592 mW
high     0.952 mW    0.839 mW    1.073 mW    0.847 mW
=======  ==========  ==========  ==========  =================

8. Wake-up and range-change latency
-----------------------------------

The start-up case ramps vdd from 0 to 1.8 V in 10 us with the clock running,
start held high and an input of 146.5 LSB (ideal code 146). The bench's
reference source has about 0.1 V of compliance, so it carries no current
until the supply rises above the reference node. Wake-up is the time from
the start of the ramp to the end of the first conversion within the 2 LSB of
the convert rows after which every conversion stays so. The table is from
the convert bench with inputs=5 at tt in the whole .ci/run of commit
f240b9a, extracted core.

=====  ==============  ==========================  ===========  ========
range  codes in ramp   codes after the ramp        conversions  wake-up
=====  ==============  ==========================  ===========  ========
low    107             146 (opened at 21 us)       1            41 us
high   0, 2            139 (opened at 10.25 us),   2            20.25 us
                       145, 146, 146
=====  ==============  ==========================  ===========  ========

The conversions column counts the frames opened after the ramp, up to and
including the first good one. The row startup allows 2. Wake-up at ss_cold
and ff_hot has not been run.

The range-change case converts 146.5 LSB of the range in use with start
held high: one low-range frame, three high-range frames and two low-range
frames. The bench asks for the new range half way through the frame before
the change, and changes its clock (4 MHz or 16 MHz) at the frame that takes
it. The table is from the convert bench with inputs=6 at tt in the same
run.

=================  ====================  ===========
change             codes after it        conversions
=================  ====================  ===========
low to high        147, 146, 146         1
high to low        146, 146              1
=================  ====================  ===========

The rows range_change_up and range_change_down allow 2 conversions. While a
frame runs, hirange changes at the edge that opens the next frame, up to 80
clocks after range_request, and that frame converts on the new range. The
bias lines no longer need microseconds to settle after the change, because
the subtractor's range legs are steered at their drains and the reference
node moves by 1.5 mV for under 0.5 us
(doc/failures/range-change-bias-settling.rst). The largest remaining
offset is that of vpark, 3.8 mV after 0.5 us and 0.2 mV after 4.5 us, which
the dump node follows and the comparator's reference node shares. The
convert bench starts every transient with the range set in reset and no
wait, and its first conversion is one of the eight test inputs.

9. Linearity and noise
----------------------

Linearity comes from the converter model (doc/model.rst), which converts
through the same steps as the transistor circuit with each error term taken
from block benches run at the same corner. INL and DNL are the largest
magnitudes over codes 1 to 254 against the endpoint line, from a noiseless
ramp of 64 inputs per LSB. SNDR is taken from a sine of 4096 samples and 127
cycles through the model with its noise terms, against a three-parameter
sine fit. ngspice has no periodic noise analysis, so the noise that a cell
holds is an estimate from .noise, and the noise and SNDR figures below are
estimates. The table is from the model bench of the whole .ci/run of commit
990bae9, core extracted and the other blocks schematic.

==========================================  =======  =======  =======  =======  =======  =======
figure                                      tt       tt       ss_cold  ss_cold  ff_hot   ff_hot
                                            low      high     low      high     low      high
==========================================  =======  =======  =======  =======  =======  =======
INL (LSB)                                   0.08     0.17     0.09     0.16     0.08     0.20
DNL (LSB)                                   0.11     0.30     0.14     0.27     0.11     0.30
SNDR, noise estimate (dB)                   40.4     38.3     40.4     38.7     40.6     38.3
model against transistor codes (LSB)        0        1        0        1        0        1
noise held by H, estimate (LSB rms)         0.69     0.91     0.69     0.87     0.68     0.90
noise held by A or B, estimate (LSB rms)    0.30     0.38     0.31     0.38     0.30     0.39
==========================================  =======  =======  =======  =======  =======  =======

Noise sets the SNDR estimate. With its noise terms set to zero, the model
on the tt parameters of the same run gives 49.8 dB on the low range and
49.7 dB on the high range. The estimate of the noise held by H is near
three times the 0.25 LSB rms a transfer that the design's noise budget
assumed. On the high range the model's DNL is lower than the transistor
circuit's at code 128, so the DNL stretch row is not shown met there.
INL and DNL from the model on each range at the worst corner are plotted
in doc/plot_linearity.png, drawn by doc/plot_datasheet.py from the
parameter files of the same run.

.. figure:: plot_linearity.png

   INL and DNL from the model, each range at its worst corner.

10. Layout
----------

The core holds H, A and B with their memory, cascode and J legs, gate
switches, dummies, hold capacitors and steering switches. It is drawn by
layout/zebsi_core.py and measures 97.8 x 83.8 um, 8194 um2. In the whole
.ci/run of commit 990bae9, signoff/zebsi_core.toml found no DRC error in
KLayout or Magic and a netgen LVS match. The sequencer routed by the stock
flow in the same run takes a die of 7160 um2 with 2664 um2 of cells.

The plot shows the three cells side by side in the same orientation, H on
the left. In each cell the MIM hold capacitor, drawn as a red outline with
its plates hidden, lies over the PMOS memory legs at the top. The PMOS
cascode row, the band of gate switches and dummies and the NMOS J rows follow
below it. H's J rows, at twice the current of those of A and B, are filled
more densely. The steering switches lie along the bottom edge, the NMOS
halves under H and the PMOS halves in a separate well under A. The plot is
drawn by make layout-png.

.. figure:: zebsi_core_layout.png

   Layout of zebsi_core.

11. Limits of this design
-------------------------

The items below are listed as not met in signoff/pending, each with its
reason there.

- The converter has no trim, so the subtractor's copy of iref sets its
  untrimmed gain error. With 10 mismatch samples at tt its output is off
  iref by up to 0.79% FS on the low range and 0.54% on the high range,
  against 0.3% in the subtractor_fs row, with one sigma of the signed error
  0.36% and 0.29% FS (whole .ci/run of commit bc130ee, schematic). Three
  sigma is 1.07% and 0.86% FS, which at the top code is an error of 2.7 and
  2.2 LSB. Three attempts at more area are recorded in doc/failures and
  the row is kept as out of reach.
- At ff, 125 C and 1.62 V the memory cell's rows are met on the extracted
  core (memcell_transmission 0.061% FS, doubling_error 0.102% FS on the
  high range, whole .ci/run of commit 048df15).
- At ss, 125 C and 1.62 V the eight test inputs convert within 2 LSB on
  the high range, the limit itself (2.5 LSB converts to 4), and exactly on
  the low range. The converter model is not made there on the high range:
  with ncmp's reset held the first cycle delivers -0.73 FS into ncmp
  instead of about -FS, because ncmp falls to 0.26 V and the stacks on it
  leave saturation, and the model takes only the first cycle within a
  quarter of FS of -FS or +FS (whole .ci/run of commit 048df15).
- The stacks on ncmp leave saturation after a full-scale step, with a
  least Vds - Vdsat of -217 and -209 mV at tt, +31 and -154 mV at ss_cold
  and -273 and -276 mV at ff_hot, low and high range (comparator bench,
  eight cycles, extracted core, whole .ci/run of commit 048df15). The clamp
  rings after release at small currents (up to 226.5 mV at ss_cold in the
  clamp bench), and of the 20 mismatch runs at each corner one at tt, four
  at ff_hot and one at ss_hot_low_supply made a wrong 0.5 LSB decision,
  none at ss_cold. The convert rows are met, and the model carries the
  returned residue's error as its excursion term.
- On the extracted core ncmp reads 0.25 to 0.38 pF from a known charge at
  tt and ff_hot, and 0.35 to 0.62 pF at ss_cold on the high range, where 8
  of 10 samples lie above the design's 0.5 pF. The decisions and decision
  times are met.
- Start-up after a supply ramp and the range change have been run at tt
  only.
- While converting, the dump node moves up to 74.9 mV from vpark at ff_hot
  on the low range and 43.9 mV on the high range. The dump_hold row (50 mV)
  is held at tt, where it reads 18.6 and 22.3 mV.
- The SNDR estimate of 38.3 to 40.6 dB (section 9) is below the 46 dB of
  the specification's stretch row, which gates nothing.
- The whole .ci/run of commit d1a0dd2 took 31.2 minutes and 214.8
  CPU-minutes on 8 cores with 136 whole-converter conversions, against
  the 30 minutes, 120 CPU-minutes and 120 conversions aimed at.
- One planted fault, the PMOS half of the gate switch on the wrong phase, is
  a listed miss, because the patched schematic no longer matches the
  extracted core.

