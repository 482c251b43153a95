.. ------------------------------------------------------------------------------
.. datasheet.rst     gadvin 5-bit Vernier TDC macro datasheet
.. ------------------------------------------------------------------------------

=====================================================
gadvin: 5-bit Vernier time-to-digital converter macro
=====================================================

1. Description
==============

gadvin converts the interval between a launch edge (START) and the edge
returning from a replica critical path (STOP) into a 5-bit code, at a nominal
20 ps a code over 620 ps and 100 MS/s, without trimming. It serves a
processor's timing-margin monitor, where a one-code change of the reported
slack must be real. The macro uses only sg13_lv devices of IHP SG13G2, from
1.08 to 1.32 V and -20 to 105 C.

Five Vernier delay lines of binary-weighted resolution (40, 80, 160, 320 and
640 ps a stage) run in parallel. Each stage is a start segment and a stop
segment that differ only by the cap_cmim behind the start segment's resistor
(an rppd and, for a quarter of it, two rsil in series), and an SR-latch
arbiter. The start lines share two stop lines: stop
line A (16 stages) serves lines 0 to 2 and stop line B (2 stages) lines 3
and 4, with equal arbiter loads on every start and stop tap of a group. Each
line's first stage has half the
line's resolution, so exactly one line fires at each code step, and each
line's thermometer parity gives one Gray bit. The Gray bits are captured on
the falling CLK edge and converted to binary after the flops. A code-density
test mode bins the conversions into 32 saturating 16-bit counters and shifts
them out for production test.

The block diagram is shown below.

::

          +---------+  start   +------------------------------+  T(31)  +--------+  G   +--------+ GQ,DONE +--------+
  START ->| edge    |--------->| line 0  40 ps  16 stages     |-------->| parity |----->| output |-------->| Gray   |--> CODE[4:0]
          | buffers |   (x5)   | line 1  80 ps   8 stages     |         | gates  |      | flops  |         | to     |--> VALID
  STOP  ->|         |--------->| line 2 160 ps   4 stages     |         +--------+      +--------+         | binary |
          +---------+   stop   | line 3 320 ps   2 stages     |                            ^             +--------+
               ^ RB            | line 4 640 ps   1 stage      |--- DONE (end of line 0) ---+                  |
               |               +------------------------------+                            | CLKB            v
  CLK ---------+--------------------------------------------------- reset driver ----------+       +----------------+
  RST -------------------------------------------------------------/                               | test-mode logic|--> SOUT
  TEST_EN, SCLK ---------------------------------------------------------------------------------->| 32 x 16 bins   |
                                                                                                   +----------------+

2. Pins
=======

The pins of the macro are listed in the following table.

=========  =========  =========================================================
Pin        Direction  Function
=========  =========  =========================================================
START      input      rising edge starts the interval; a pulse of 0.3 ns or
                      more, low again before RB rises
STOP       input      rising edge ends the interval; the same pulse rules
RST        input      asynchronous reset, active high; released after a CLK
                      rising edge; the period in which it falls reads no
                      VALID, and so does the next one if it falls after
                      the capture
CLK        input      readout clock, 100 MHz, 50% duty
TEST_EN    input      high bins every valid conversion; synchronised to CLK
SCLK       input      scan clock of the shift-out, at most CLK/4
CODE[4:0]  output     binary code, valid from the falling CLK edge plus the
                      Gray-to-binary delay, for one period
VALID      output     a conversion completed in this period
SOUT       output     serial histogram, bin 0 first, MSB first
VDD, VSS   supply     1.08 to 1.32 V
=========  =========  =========================================================

3. Operating conditions
=======================

The conditions over which the characteristics of section 6 hold are listed in
the following table. The sign-off corners combine them as typ (tt, 1.2 V,
27 C), slow (ss, 1.08 V, 105 C), cold (ss, 1.08 V, -20 C) and fast (ff,
1.32 V, -20 C), with the resistor and capacitor corners that go with them.

==========================  =============  ===========  =============
Parameter                   Min            Typ          Max
==========================  =============  ===========  =============
Supply VDD                  1.08 V         1.2 V        1.32 V
Junction temperature        -20 C          27 C         105 C
CLK frequency               ..             100 MHz      100 MHz
STOP after START            -40 ps         ..           1050 ps
START after CLK rising      0 ns           ..           0.5 ns
START, STOP pulse width     0.3 ns         ..           low by 6.6 ns
SCLK frequency              ..             ..           CLK/4
==========================  =============  ===========  =============

4. Conversion cycle
===================

A conversion takes one CLK period. START rises 0 to 0.5 ns after a CLK
rising edge, and STOP follows by -40 to 1050 ps. Each edge buffer sets a
reset-dominant latch, which holds its five line inputs high for as long as
RB stays high. The output flops capture the Gray bits and DONE on the falling
CLK edge. RB then falls and clears the arm latches, and RL opens the drivers'
rail of every line and empties every MIM node at once, so the lines do not
reset as a ripple. START and STOP must be low before RB rises again and must
not rise while it is low. A period without START reads VALID low and CODE 0.
RST clears the output flops and holds RB low, and RB stays low until the end
of the first reset pulse after RST falls. Nothing can launch in the period in
which RST is released, so a conversion interrupted by RST reads no VALID,
whatever START and STOP do after the release.

The timing of the cycle is given in the following table, from the reset
driver bench (schematic) and the readout bench (schematic with the extracted
section) of the sign-off run named in section 6.

===========================================  ==========================
Event                                        After the CLK rising edge
===========================================  ==========================
START at the pins                            0 to 0.5 ns
STOP at the pins                             START - 40 ps to + 1050 ps
capture of the Gray bits and DONE            5.0 ns (falling CLK edge)
RB falls (hold margin of the flops)          5.4 to 5.9 ns (393 to 902 ps after capture)
RL rises (hold margin of the arbiters)       565 to 1257 ps after capture
START and STOP low again                     by 6.6 ns
RB rises                                     7.0 to 8.4 ns
reset margin before the next rising edge     1.27 ns at slow, 1.42 ns at cold
===========================================  ==========================

5. Test mode
============

TEST_EN passes two flops before it enables the bins, so the first conversion
counted is the one captured on the third CLK rising edge after TEST_EN rises.
While it is high, every CLK period with VALID adds one to bin CODE, and a bin
stops at 65,535. While TEST_EN is low, each rising SCLK edge, taken through
two flops and an edge detector, shifts the 512-bit chain of bins one bit
toward SOUT, with zeros shifted in. RST clears every bin. All of the logic
runs on CLK.

The serial format is given in the following table. SOUT holds the first bit
before the first SCLK edge, and each rising SCLK edge presents the next bit
two to three CLK periods later.

==============  ===================================================
Bits            Content
==============  ===================================================
1 to 16         bin 0 (code 0), MSB first
17 to 32        bin 1, MSB first
...             ...
497 to 512      bin 31, MSB first
after 512       zeros
==============  ===================================================

The code-density DNL of a bin k is its count over the mean count of bins 1
to 30, less one; bins 0 and 31 collect every interval beyond the ends and are
left out. With 65,536 conversions spread evenly from -60 to 1100 ps, the
code-density DNL of the model lies within 0.015 LSB of its direct-sweep
DNL at every corner (section 6).

Each bin runs on its own gated clock, which pulses only in a period where
the bin counts or the chain shifts, so the bins and their clock tree are still
while the test mode is off and SCLK is idle. The logic passes the stock
OpenROAD flow of the kit (flow/run.sh): 0 routing violations, setup slack
0.270 ns and hold slack 0.097 ns at the slow (1.08 V, 125 C Liberty) and fast
(1.32 V, -40 C Liberty) corners with a 5% derate.

6. Electrical characteristics
=============================

The characteristics at each corner are listed in the following table. Every
figure comes from ``signoff sim signoff/gadvin.toml BENCH --corner C`` of each
bench on this version, and the CI run on a clean clone (``signoff run
signoff/gadvin.toml`` in ``.ci/run`` at commit 07fa1aa) gave the same figures. The source
column says whether a figure comes from the schematic with the extracted
section (stages 1 to 8 of line 0 and of stop line A drawn and extracted, the
rest schematic with estimated wire loads), or from the model. Model rows give
the worst of 20 mismatch instances at each corner.

=================================  ========  =====  =====  =====  =====  ====================
Characteristic                     Limit     typ    slow   cold   fast   Source
=================================  ========  =====  =====  =====  =====  ====================
Function, 16 conversions (errors)  0         0      0      0      0      conversions, sch+ext
Mean code width (ps)               13 to 32  20.53  30.79  31.47  13.64  lines, sch+ext
Systematic DNL (LSB)               0.3       0.24   0.36   0.36   0.50   lines, sch+ext
Systematic endpoint INL (LSB)      0.5       0.24   0.36   0.31   0.48   lines, sch+ext
Smallest threshold spacing (ps)    10 min    15.63  20.09  20.59  7.04   lines, sch+ext
Codes against thresholds 16, 24    0         0      ..     ..     ..     thresholds, sch+ext
40 ps stage sigma (ps)             1.2       0.62   0.98   0.96   0.42   segment40, extracted
320 ps stage sigma (ps)            4         1.58   2.40   2.37   1.00   segment320, sch
Supply power (mW)                  1.5       2.40   ..     ..     ..     conversions, sch+ext
Readout errors                     0         ..     0      0      ..     readout, sch+ext
Reset margin (ns)                  0 min     ..     1.10   1.23   ..     readout, sch+ext
Late conversion errors             0         0      0      0      0      late, sch+ext
Late capture slack (ns)            ..        2.01   0.86   0.89   2.75   late, sch+ext
RB after capture (ps)              200 min   562    877    902    393    reset_driver, sch
RL after capture (ps)              200 min   811    1254   1257   565    reset_driver, sch
RB rise after CLK rising (ns)      6.6 min   7.50   8.27   8.36   6.98   reset_driver, sch
Interrupted period read VALID      0         0      0      0      0      conversions, sch+ext
Model missing codes                0         0      0      0      0      model, 20 instances
Model DNL (LSB)                    0.9       0.58   0.85   0.81   0.90   model, 20 instances
Model endpoint INL (LSB)           1.2       0.44   0.85   0.66   0.84   model, 20 instances
Histogram DNL error (LSB)          0.2       0.010  0.007  0.007  0.015  model, 20 instances
Model code width error (%)         5         0.30   0.58   0.25   0.20   model and lines
=================================  ========  =====  =====  =====  =====  ====================

The source "sch+ext" is the schematic with the extracted section; "sch" is
the schematic alone. A ".." marks a corner that the row does not name. The
stage sigmas are the standard deviation over 30 fixed-seed mismatch samples;
on the segment before the one of the design notes' note 2.37, 120 samples
gave 1.15 ps for the 40 ps stage at cold. The reset driver rows come from the
reset_driver bench of that CI run; the segment of that note does not change
them. The late conversion starts 0.5 ns after the CLK edge with a
1050 ps interval and 5 ns input pulses, and a mid-scale conversion and one
with STOP 300 ps ahead follow it; the slack is that of line 0's last decision
against the capture edge.

A threshold is the interval at which an arbiter decides. Each side is timed
to the fall of its own latch node with that side arriving alone: START from
its pin to the fall of Q where START wins every arbiter, STOP from its pin to
the fall of QB where STOP wins every arbiter, the stop stages ahead of the
deciding one taken where START has won them. The row "codes against
thresholds 16, 24" counts the whole-core conversions, 1.75 ps below and above
thresholds 16 and 24 of the lines deck, that read another code than those
thresholds give (thresholds bench). On the segment before the one of note
2.37, direct conversions at typical (outside the sign-off) flipped 0.5 to
0.8 ps below threshold 16 and 1.2 to 1.4 ps below threshold 24 as measured,
so the latch outputs place a threshold of lines 3 and 4 about 1 ps late
(design notes, note 2.36).

Inside the operating range and at none of the four corners, the lines bench
gives at ff, 1.08 V, 105 C a code width of 16.45 ps, a systematic DNL of
0.29 LSB and a smallest threshold spacing of 12.31 ps, and at ff, 1.32 V,
105 C, where the code is narrowest, a code width of 13.66 ps, a DNL of
0.50 LSB and a spacing of 6.78 ps (sch+ext).

The rows that the design does not meet stand on the project's pending list,
with their attempts in the design notes, section 4: the power, the threshold
spacing at fast, and the systematic DNL at slow, cold and fast. The model DNL
is 0.897 LSB at fast, inside its 0.9 LSB. The drivers that hold the code width at ff, 1.32 V, 105 C (design
notes, note 2.37) raised the power from 2.19 to 2.40 mW.

6.1 Energy by block
-------------------

The supply energy of each block, a conversion at the typical corner, is
given in the following table. It comes from ``make power-budget`` on this
version (the power_budget bench: four conversions with each block of the core
on its own supply branch, the mean of conversions 2 to 4, schematic with the
extracted section). The sum is the macro's 24.2 pJ a conversion, 2.42 mW at
100 MS/s (the conversions bench gives 2.40 mW over its 16 conversions). The
wider drivers of the design notes' note 2.37 and the edge buffers' reset path
scaled with them add 1.6 pJ to the two line groups and 0.5 pJ to the edge
buffers, against 22.1 pJ before.

=========================================  ========  ================  =====================
Block                                      Energy    START to capture  Capture to next CLK
=========================================  ========  ================  =====================
group A: stop line A, lines 0, 1 and 2     15.28 pJ  9.39 pJ           5.88 pJ
group B: stop line B, lines 3 and 4        2.55 pJ   1.63 pJ           0.93 pJ
start edge buffer, with the first MIMs     2.31 pJ   1.88 pJ           0.43 pJ
stop edge buffer, with three spare loads   1.67 pJ   1.07 pJ           0.60 pJ
reset driver, with RL and the rail gates   1.93 pJ   0.27 pJ           1.66 pJ
parity gates, flops, Gray to binary        0.49 pJ   0.13 pJ           0.37 pJ
macro                                      24.23 pJ  14.37 pJ          9.87 pJ
=========================================  ========  ================  =====================

7. Linearity of the model
=========================

The model draws every segment delay and arbiter offset of one instance from
normal distributions whose means and sigmas the model bench measures on
transistors at the same corner. The means come from the stage deck (the five
lines and two stop lines whole, with the drawn section extracted) without
mismatch, one class for each place of lines 0 to 2 and each stage of lines 3
and 4. The sigmas come from the same deck, its copies of the sparse classes
and the arbiter deck under eight fixed characterisation seeds (101 to 108):
each is the spread of the stages of its group about their own delays without
mismatch, a start segment grouped with the others of its MIM and receiver, a
stop segment with the others of its receiver, and every group rests on at
least 30 draws. Each stop line's stage delays are drawn once and shared by
the lines that read the tap. An arbiter decides as the lines bench takes its
threshold: each latch delay runs from a TAP to the fall of that side's latch
node (Q for START, from the stage deck, where START wins every arbiter; QB
for STOP, from a second run of the deck without mismatch with STOP alone),
and the arbiter's offset, bisected on kit inverter edges, is its balance
against those two falls. The bench runs once a corner and draws 20
instances with seeds 1 to 20. Its mean code width without mismatch lies
within 5% of the transistor lines at every corner (model_agreement row), and
its thresholds without mismatch lay within 2.0 ps of the lines bench at
typical on the segment before note 2.37 of the design notes.

The distribution over 200 instances at the cold corner, ten from each of the
20 mismatch samples of the model bench, was generated by
``make model-instances`` on the five stop lines, an earlier version, and is included
below; it has not been run again on the two stop lines.

.. include:: model_instances.rst

Three of the 200 instances exceed 0.9 LSB of DNL and one has a missing code,
so about 1.5% of instances at cold lay beyond the limit on the five stop
lines. On the two stop lines, with the thresholds at the latch outputs and
the segment of the design notes' note 2.37, the worst of the model bench's
20 instances is 0.897 LSB at fast, 0.81 LSB at cold and 0.58 LSB at typical
(instance 12 at each) and 0.85 LSB at slow (instance 2; section 6), no
instance misses a code, and the model DNL row is met at every corner.

The DNL and INL of the instances, and the transfer curve of one of them, are
shown below (model, worst corner; generated by scripts/model_instances.py).

.. image:: plots/model_linearity.png

.. image:: plots/model_transfer.png

The code width over the corners (lines bench, transistors) and a code-density
histogram of model instance 1 at typical are shown below (generated by
scripts/plot_results.py from the clean-clone CI run of 07fa1aa).

.. image:: plots/code_width.png

.. image:: plots/histogram.png

7.1 Transistor lines against the model
--------------------------------------

The lines bench on transistors and the model ran over 20 fixed mismatch seeds
at cold, at slow and at ff, 1.08 V, 105 C (``make lines-mc``, outside CI) on
the previous segment (commit b37817d: an rppd alone, 8 x 1.25u drivers, the
MIMs of attempt 13 in the design notes, section 4.2), with every threshold
taken at the latch outputs; it has not been run on the present segment. The
plot step of the script, which needs matplotlib, was run again on the same
run folders. A model instance is drawn with the seed's number from
the corner's means and sigmas; it does not share the mismatch of the
transistor sample of that seed, so the two sides compare as distributions. The
record of that run, failures included, is included below, and the code-width
sigma of the transistors and of the model at each point is plotted after it
(generated by scripts/lines_mc.py).

No transistor sample of that run swaps a pair of thresholds at any of its
three points, and none exceeds 0.9 LSB of DNL: the worst are 0.89 LSB at cold,
0.88 LSB at slow and 0.73 LSB at ff, 1.08 V, 105 C, with a smallest spacing of
4.88, 7.69 and 4.36 ps. No model instance misses a code; three exceed 0.9 LSB
at cold (1.01 LSB at worst), none at slow (0.84 LSB) or at ff, 1.08 V, 105 C
(0.82 LSB). These samples are drawn on the lines bench's netlist; a mismatch
sample of another bench with the same seed draws other devices. On the two
stop lines a fixed-seed transistor sample at cold also swaps thresholds 28 and
29, so the code steps back between them; this case fails. It is a sample of
the whole core at cold (ss, 1.08 V, -20 C) with the extracted section and the
rest schematic, run outside the project's benches on a version before the
segment of the design notes' note 2.37 and not on the present segment: direct
conversions across the pair read 27, then 26, then 29 at 899.7, 906.7 and
913.7 ps between the pins. It stands on the pending list. The model's
code-width sigma lies within 36% of the transistors' on the ten widest codes
at cold, 38% at slow and 39% at ff, 1.08 V, 105 C. It is low on codes 15 to 17
and 20 to 22 (0.61 to 0.85 of the transistors'), high on codes 9, 27 and 28
(1.31 to 1.59), and close on codes 1 to 6 (0.63 to 1.13), where the
transistors' thresholds now carry the latch's own mismatch as the model does.
The sigma comparison is not met, and stands on the pending list.

.. include:: lines_mc.rst

.. image:: plots/lines_mc.png

8. Jitter
=========

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the jitter is an estimate from .noise (``make jitter``: the
jitter bench at typical, schematic, run on ngspice's default solver because
its KLU solver refuses .noise), run on the five stop lines and not again on
the two stop lines. Each crossing is held at half supply by a DC input, its output
noise is integrated from 10 MHz to 100 GHz and divided by the slope of the
same node in a transient of line 0. The estimates are given in the following
table.

===============================================  =======  =======
Crossing                                         Start    Stop
===============================================  =======  =======
TAP, receiver held at its trip point             0.10 ps  0.08 ps
OUT, both inverters held (bound)                 0.55 ps  0.45 ps
One stage, both crossings of both paths (bound)  0.72 ps  ..
Threshold 31, 15 stages and a TAP (bound)        2.8 ps   ..
Threshold 31 from the TAP crossings alone        0.40 ps  ..
===============================================  =======  =======

The output crossing held at DC carries the receiver's noise through the gain
of both inverters, so its figure is an upper bound. Even the bound puts
threshold 31 at a small part of an LSB, below the mismatch of a single stage.

9. Layout
=========

Stages 1 to 8 of line 0 and of stop line A, with their arbiters, two dummy
arbiter inputs on each start tap and a dummy stage at each end, are drawn by
layout/line40_section.tcl with the kit's device generators (164.8 by 50.4 um).
Each segment carries its rsil in two rows above the rppd, out and back. The
stop taps leave on Metal5 pads (TP1 to TP8) for the arbiters of lines 1 and
2. The MIMs are matched: one size for each variant, one
orientation, equal surroundings and dummies at both ends of the row. The
section passes its own sign-off (signoff/line40_section.toml: DRC, LVS and a
row on its stage-4 delta), and every bench that holds it simulates its
capacitance-only extraction. The plot below is generated by
scripts/plot_layout.py from the drawn GDS.

.. image:: plots/line40_section.png
