zebsi datasheet
===============

1. Description
--------------

zebsi is an 8-bit current-input cyclic (algorithmic) converter on SKY130 for
the thermal and leakage monitors of a processor's power manager. It converts a
unipolar input current of 0 to 10 uA at 50 kS/s (low range) or 0 to 40 uA at
200 kS/s (high range), selected by the hirange pin, from 1.62 to 1.98 V and
-40 to 125 C. There is no trim.

Each bit cycle doubles the residue by sampling it twice, into the memory cells
A and B, and summing their outputs, so the gain of two does not depend on
device ratios. The loop hold cell H then takes the doubled residue less full
scale when the bit is one. All three are cascoded second-generation memory
cells with a PMOS memory device, a complementary gate switch and a dummy on
each switch device.

2. Pins
-------

The analog top (circuits/zebsi_analog.spice) has the pins below. The
sequencer (rtl/zebsi_sequencer.sv) drives the seventeen l_* controls.

=============  =========  ====================================================
pin            direction  function
=============  =========  ====================================================
iin            in         input current, flowing into the pin
iref           in         10 uA reference, flowing into the pin
hirange        in         range: 0 for 10 uA full scale, 1 for 40 uA
l_in_h, l_in_d in         input to H's node or to the dump node
l_gh l_ga l_gb in         gate switches of H, A and B
l_h_d          in         H's node parked on the dump node
l_a_h l_a_c    in         A to H's node, to the comparator node, to the dump
l_a_d
l_b_h l_b_c    in         B to H's node, to the comparator node, to the dump
l_b_d
l_s_h l_s_c    in         subtractor to H's node, to the comparator node, to
l_s_d                     the dump
l_rst          in         comparator node and reference held at the dump level
l_strobe       in         comparator latch evaluates
bit, bitb      out        decision, valid by the end of the strobe clock
vdd, vss       supply     1.62 to 1.98 V
=============  =========  ====================================================

The sequencer has the ports below.

=============  =========  ====================================================
port           direction  function
=============  =========  ====================================================
clk            in         80 times the sample rate (4 MHz or 16 MHz)
rst_n          in         asynchronous reset, active low
decision       in         the comparator's bit
controls[16:0] out        switch controls, one register each
code[7:0]      out        result, held from the idle clocks of its conversion
valid          out        high in the four idle clocks
=============  =========  ====================================================

3. Operation
------------

A conversion takes 80 clocks: four to sample the input into H, eight bit
cycles of nine clocks, and four idle clocks in which the code is presented.
In a bit cycle A samples H (clock 1), B samples H (clock 3), A, B and the
subtractor join the comparator node under reset (clock 5), the node integrates
2r - FS for a clock (clock 6), the latch decides (clock 7), and H samples
2r less FS when the bit is one (clock 8). Every steering move is
make-before-break, and a gate switch opens a clock before any steering change
on its node. A and B close their gate switches only in their own sampling
clock and while the sequencer is in reset, so a cell parked on the dump node
is a held source there.

The comparator node ncmp carries only the outputs of A, B and the subtractor
and the comparator's own small parts, about 0.2 pF. It and a matched
reference node are held at the dump node through a weak reset and released
together at the rising edge of clock 6, so the residue current integrates for
half a clock before the latch is strobed on the falling edge. A clamp made
sharp by gain holds ncmp inside the saturation window of the stacks on it.
The dump node and ncmp sit at vpark, the middle of that window, which a
replica of the switches and stacks sets at 0.49 V (ss_cold), 0.63 V (tt) and
0.79 V (ff_hot).

4. Blocks
---------

The blocks, one subcircuit a file, are listed below with their supply current
where it was measured.

==================  ========================================================
block               function
==================  ========================================================
zebsi_memcell       cascoded memory cell in four unit legs, J of 1 or 2 FS
zebsi_core          H, A and B with their steering switches
zebsi_subtractor    steered cascoded mirror of iref, one or four legs
zebsi_comparator    reset to dump, clamp, AC-coupled preamplifier, latch
zebsi_bias          bias lines, vmid and vpark from the 10 uA reference
zebsi_dump          shunt regulator holding the dump node at vpark
zebsi_drivers       make-before-break steering drivers, switch phases
zebsi_analog        the analog top
==================  ========================================================

5. Results
----------

The figures are those of the whole sign-off run of commit 6dbdef5 named in
the README, with the project's tolerances. H, A and B with their switches
are the drawn core as extracted; the other blocks are simulated from their
schematics. The row of the core's own bench is marked. Rows not yet met are
listed in signoff/pending.

=========================================  =================  =================
figure (typical corner, 1.8 V, 27 C)       low range          high range
=========================================  =================  =================
full scale                                 10 uA              40 uA
sample rate                                50 kS/s            200 kS/s
worst code error, eight test inputs        0 LSB              1 LSB
supply power while converting              0.50 mW            0.84 mW
held-current error of a cell transfer      0.032% FS          0.139% FS
same, core's own bench                     0.033% FS          0.119% FS
doubled residue against twice the input    0.084% FS          0.194% FS
comparator time from reset release         129.4 ns           35.5 ns
dump node against vpark while converting   18.6 mV            22.3 mV
input node while H samples                 752 mV             762 mV
=========================================  =================  =================

The doubled residue and the comparator time are the worst of 10 mismatch
samples. Over the three corners the worst code error of the eight test
inputs is 1 LSB on either range, supply power while converting is 0.43 to
0.57 mW on the low range and 0.74 to 0.95 mW on the high range, and the
worst comparator time is 130.1 ns (low range) and 36.6 ns (high range),
both at ss_cold. The input node sits at 447 to 453 mV at ss_cold and 1108
to 1119 mV at ff_hot. The bench returns the source's 20 Mohm to 0.76 V. The
curves of the datasheet are not drawn yet (pending datasheet_plots); the
layout plot is doc/zebsi_core_layout.png (make layout-png). The core is
97.8 x 83.8 um, 8194 um2.

6. Limits of this design
------------------------

Not met yet, each with its reason in signoff/pending: the subtractor's
mismatch (up to 0.79% FS at tt against 0.3%), the saturation margin of the
stacks on ncmp after a full-scale step at ff_hot, the memory cell at ff,
125 C and 1.62 V on the high range (0.228% FS), and the run budget of the
sign-off. Power-up takes as long as the bias filter of zebsi_bias,
microseconds; the benches start from the operating point.
