.. ------------------------------------------------------------------------------
.. design_notes.rst     design failures met on gadvin, with cause and fix
.. ------------------------------------------------------------------------------

=====================
gadvin design notes
=====================

1. Scope
========

Each note records a failure met while the macro was designed, its cause and
the fix or the reason it is still open. Figures name the bench and corner that
made them, from ``signoff sim signoff/gadvin.toml BENCH --corner C`` unless a
note says otherwise. Notes 2.1 to 2.8 concern the first transistor core, in
which every block was a schematic. From note 2.9 on, the segment is the
resistor-first segment of section 2.9, and stages 1 to 8 of line 0 are drawn:
every bench that holds them (segment40, lines, readout, conversions) simulates
their capacitance-only extraction, and the rest stays schematic with estimated
wire loads. Exploration runs of a six-stage chain of segments are named as
such; they are no sign-off bench.

2. Notes
========

2.1 Stop stage slower than its budget
-------------------------------------

The first segment (2x kit inv_1 driver, 0.15 um output inverter) gave a stop
stage of 150 ps at the cold corner, against the 120 ps of the timing budget.
The output inverter went to minimum length and the first inverter to twice
the width, which brought the stop stage to 94 ps at typical and 142 ps at cold
(segment exploration deck, one stage in a chain of four). The stop stage is
still above the budget at slow and cold. The readout bench at slow and cold
judges whether the cycle still closes.

2.2 Start-up settling moved the long stages
-------------------------------------------

A launch 1 ns after the supply ramp gave line 4 a stage delay 5 ps shorter
than a launch 10 ns later, with the same edges. A launch 3 ns after the ramp
agreed with the later one within 0.1 ps. Every bench now launches at least
3 ns after its supply ramp, and the conversions begin 11 ns after it.

2.3 Tap crossings did not give the decision thresholds
------------------------------------------------------

The first conversions run at typical read 11 at 250.6 ps and 15 at 323.4 ps,
where the thresholds from the line taps gave 12 and 16. The output edge of a
start segment is much slower than that of a stop segment, because its
inverter sees the RC ramp on the MIM node. The arbiter's first input inverter
turns that slope difference into a skew at its latch inputs, which reached
30 ps on the 320 ps stages and 13 ps on the 160 ps stages (lines bench,
typical). Thresholds are now taken at the latch inputs (SD and RD of every
arbiter) in the lines and readout measures, and the MIMs were re-sized on
them. The thresholds at typical then lie within 3 ps of a straight line of
19.9 ps a code.

2.4 Arbiter skew does not track temperature
-------------------------------------------

At the cold corner the start edges slow down more than the stage deltas grow.
The arbiter input skew of the 320 and 640 ps stages grows from 28 ps at
typical to 50 ps at cold (readout bench, cold), so the thresholds of lines 2
to 4 fall late against line 0: threshold 24 lies 18 ps and threshold 28 19 ps
above the straight line, and the smallest spacing of neighbouring thresholds
is 8.2 ps (lines bench, cold), against the 10 ps of the project's
threshold_spacing row. At fast it is 10.0 ps, just short of the row. The slow
corner (same process and supply, 105 C) shows no such offset, and the
conversions still read monotonic codes at all four corners. Sharper start-segment output edges,
or an arbiter input stage less sensitive to slope, are the candidate fixes.
The row is open on the pending list.

2.5 Reset margin at cold
------------------------

The readout bench at cold leaves 0.16 ns between the end of the reset (the
last line, arbiter or RB edge) and the next CLK rising edge, and 0.27 ns at
slow. The row is met, with little room. The lines reset in about 4 ns after
RB falls at 5.9 ns, because the stop stages are slower than their budget
(note 2.1).

2.6 Stage-delta mismatch of the 40 ps segment
---------------------------------------------

The segment40 bench (30 fixed-seed samples, schematic) gave a resolution
sigma of 2.57 ps at typical and 3.91 ps at cold, against the 1.2 ps limit.
The segment320 bench gave 3.69 ps at typical and 6.15 ps at cold, against
4 ps. The stop stage alone
has a sigma of 1.5 ps, so the intrinsic delays of the minimum-length
inverters dominate. The rppd resistor's mismatch acts in ngspice (1.1% sigma
for 0.5 x 5 um over five samples). Larger devices cost stage delay, which the
timing budget does not have at cold. The row is open on the pending list.

2.7 Resistor value
------------------

The rppd of 0.5 x 5 um in each segment is 2.68 kohm at typical, 2.97 kohm at
slow and 2.42 kohm at fast, below the 4 kohm of the plan. The spread of the
code width still meets its target (section 3), so the value was kept.

2.8 Bench faults
----------------

Two benches failed for reasons of their own, not of the circuit. The power
measure of the conversions bench was a netlist .meas with a param
expression; ngspice in batch mode evaluates netlist measures a second time
after a .control run, and the param measure failed there, so power_mw had no
value. The bench now measures power in its .control block. In the readout
bench, START and CLK left their sources together, but the heavier CLK pin rose
7 ps after START, which placed each conversion in the period before. START
now leaves its source 20 ps after CLK.

2.9 Arbiter skew from the MIM ramp (review finding 14)
------------------------------------------------------

The skew of note 2.4 came from the segment's second inverter, which took the
RC ramp of its own MIM and drove both the next stage and the arbiter with an
edge whose slope followed the MIM. The segment was re-cut: the previous
stage's driver feeds the rppd, the MIM node X feeds a receiver (TAP), and the
receiver feeds the driver of the next rppd. The arbiter takes TAP through one
input inverter a side, so neither the arbiter nor the next stage sees an edge
shaped by the MIM. The skew at the latch inputs fell to 0.1 to 6 ps at every
corner (lines bench, skew column of the threshold table).

2.10 Stage sigma from the inverters (review findings 15 and 16)
----------------------------------------------------------------

The kit draws its 2 nm length error once per instance, 1.5% of drive at
0.13 um whatever the width. The receiver and driver are therefore built of
eight separate instances each, which the layout draws as separate devices
and the extraction keeps apart. The receiver's trip point on the X ramp then
dominated (0.94 ps of 1.08 ps in the exploration chain at 2.6 kohm, typical).
Its offset turns into time at the slope of X, so the rppd went back from
2.6 kohm to 1.3 kohm (2.8 um by 14 um, 0.25% mismatch) and the receiver nmos
to 8 x 1.5u/0.2u. The 40 ps stage then gave 1.02 ps at cold and 0.95 ps at
slow on the extracted section (segment40, 30 samples).

2.11 The 320 ps stage on its slow ramp (review finding 22)
-----------------------------------------------------------

With the line-0 receiver, segment320 gave 5.03 ps at cold (30 samples),
against 4 ps. On a 0.5 ns ramp the receiver's trip offset sets the sigma.
Lines 3 and 4 take a receiver of 8 x 1.5u/0.45u, which gave 2.64 ps and, in
the design as it lands, 3.05 ps at cold and 2.87 ps at slow.

2.12 Line latched high at 105 C (review finding 19)
-----------------------------------------------------

A non-inverting line has two stable states. The first parallel reset pulled
X low with an nmos against the previous stage's high OUT through the rppd; at
the slow corner X stayed above the receiver's trip point, and the lines bench
found the stop line high from start-up. A 6u switch cured it but the fight
drew 3.26 mW at typical (conversions). The drivers of a line now take their
source from a rail that RL opens (4 x 10u pmos a rail), so no stage drives its
rppd during the reset, and a 2u switch empties X. The lines reset in about
1 ns at slow and cold (reset exploration deck), and the readout bench left
1.31 ns of margin at cold. The benches drive RL from a kit inv_16, as strong
as the reset driver's 16u/8u output, because RL carries about 1 pF.

2.13 Corner tracking of the long stages (review finding 23)
------------------------------------------------------------

The ratio of a 320 ps delta to a 40 ps delta moves by +2.2% at cold and -1.5%
at slow against typical (exploration chain), because the receiver's delay
after its trip depends on the slope of X. A balanced receiver (pmos twice the
nmos) moved it by -3.2% and -3.8% and slowed the stop stage by half, so the
skewed receiver stays. A 2.6 kohm rppd and a series switch in every driver
each added transistor resistance to the stage and widened the code width
spread to 2.5 (32.85 ps at cold), so both were dropped. The lines bench
remains the judge of the tracking, section 4.

2.14 Shared edge-buffer stage (review finding 20)
--------------------------------------------------

One 64 um stage drove the five first resistors; the start buffer drooped
while it charged five MIMs, and line 4's first threshold moved by +0.58 LSB at
fast and -0.23 LSB at cold against typical. The edge buffer now ends in one
copy of the segment driver a line, plus one for a dummy line input.

2.15 Power of the switched capacitance (review finding 21)
-----------------------------------------------------------

Without the reset fight the macro still draws 2.12 mW at typical
(conversions, the design as it lands), against 1.5 mW. About 8 pF switch each
conversion: 72 segments of about 110 fF (the receiver gate alone is 45 fF),
2.1 pF of MIM, the arbiters and the RL line. The 2.6 kohm version drew
1.45 mW but missed the code width and the 40 ps sigma (notes 2.10 and 2.13).

2.16 Benches that needed the extraction's names
-------------------------------------------------

The extracted section is flat, so an arbiter node xa1.sd is the net xa1_sd.
The lines and readout decks save, and the measures read, those names. Two
signoff runs started at once on the same configuration's extraction raced,
and one of them simulated the schematic; runs that need the extraction are
started one after the other.

2.17 Model stage deck: drive delay into a dummy
-----------------------------------------------

The model bench measures each class of stage on short chains behind two
pairs of edge buffers (model stage deck). In its first form the last stage
of every chain drove the chain's dummy, whose MIM is the smallest, and the
line 1 and line 2 later stages came out 1.7 ps and 2 ps short of the same
stages in the lines bench at typical. The rppd does not hide the next MIM
from the driver: the drive delay grows with the MIM behind the next
resistor. A drive delay is now taken only where the next stage is the class
that follows in a line, each chain carries one more later stage, and front
end 2's line 0 starts with an unmeasured stage, so that its measured later
stages see a segment driver's edge.

2.18 Model thresholds at the TAP
--------------------------------

With arbiter offsets referenced to the TAPs, the model's first-stage
thresholds lay 5% below the lines bench (17 ps on line 4, 8 ps on line 3) at
typical. The start TAP falls more slowly than the stop TAP, the more so
behind a larger MIM, so the arbiters' input inverters add a skew that grows
with the MIM (the review's finding 1). Each segment now carries a latch delay
from its TAP through the arbiter's input inverter, and the arbiter offset is
bisected at the latch inputs. The model's thresholds then lie within 2 ps of
the lines bench at typical, and its mean code width within 0.3%.

2.19 Arbiter bisection at cold
------------------------------

The bisection first searched a source skew of 10 ps either way. At cold, one
sample needed 9.1 ps to bring its latch inputs together (driver and input
inverter mismatch), and the bench failed on its own range check. The range
is now 40 ps either way, with the decision read 850 ps after the edges, so
that a latch near balance settles before it is read. Moving the edge with
alter instead of alterparam and reset kept the old breakpoints and moved the
decisions by up to 1.5 ps, so the bisection reloads the circuit each time.
In the first sign-off run with the model, some latch inputs were read at a
rise during the supply ramp, which gave arbiter sigmas of 2 to 8 ps and
missing codes at fast; the latch inputs are now read only after the edges.
The same run showed that the stage deck ended 50 ps after the last stop
latch input at cold, and three cold samples lost it; the deck now runs to
6 ns.

2.20 Model run time
-------------------

The first model evaluated 31 arbiter functions a conversion and took 36 s of
Icarus for 65,536 conversions. Arrival times summed once at time 0, and one
integer threshold an arbiter, brought the code-density run to about 4 s.

2.21 CI time of the conversions bench
-------------------------------------

The four conversions runs took 85 of the 160 CPU minutes of a sign-off run
at a relative tolerance of 1e-4. The conversions bench judges codes 70 ps
apart and a supply charge, so it now runs at 1e-3, in about a third of the
time (cold: 7 minutes against 22). Two of its 16 conversions at cold moved up
one code, and function_errors stayed 0. The stage, segment, lines and readout
benches keep 1e-4, because their figures are picoseconds: at 1e-3 the stage
deltas of the model's stage deck moved by up to 3 ps.

2.22 Sparse solver
------------------

The KLU solver of ngspice reproduced the default solver's results at
typical: every delay of the model's stage deck to within 0.001 ps, the lines
bench's figures to within 2e-6 ps, and the conversions bench's codes, supply
current and power exactly. It took 60 s against 68 s on the stage deck,
202 s against 237 s on the lines bench and 10.4 against 11.4 CPU minutes on
the conversions bench, so both configurations select it for every simulation.

2.23 Model stages by place, and the spread drawn
------------------------------------------------

The model bench's stage deck held short chains, and one class mean stood for
every later stage of a line. At cold without mismatch the model's line 0 was
about 1% short of the lines bench, and its DNL read 0.69 LSB against 0.38 LSB,
because stages 11 to 15 of line 0 run 0.6 to 1.3 ps slower than stages 10
and 11 of a four-stage chain: they share their rail with more drivers, and
the last stage of a line, which drives the dummy, is faster again. Front end
1 of the stage deck now carries lines 0 to 2 whole, with the start edge
1.1 ns ahead of the stop edge, and each place of those lines has its own
class. Front end 2 keeps the twins that give each group its sigma.

Each model instance takes its means from its own mismatch sample, so a class
mean already carries that sample's mismatch over the square root of its
instance count. Drawing the whole sigma about it again counted the mismatch
of a single-instance class twice. An instance now draws sigma times
sqrt(1 - 1/n) about a mean of n instances, which keeps the measured delay of
a class of one. At cold the worst DNL of 20 instances went from 1.00 LSB to
0.90 LSB with the classes by place and to 0.88 LSB with the drawn spread, and
at fast from 0.96 to 0.95 and 0.78 LSB (model bench on a copy of this version,
section 4.4). The mean code width agrees with the lines bench
within 0.43% at cold and 0.02% at fast. The stage deck holds eight more
stages and runs 0.5 ns longer.

2.24 Energy of each block
-------------------------

The supply energy of each block is measured by ``make power-budget``
(power_budget bench, typical). It runs the four conversions of the quick
conversion deck on gadvin_core_supplies, which ``scripts/split_supplies.py``
writes from gadvin_core with one supply port for each block, and feeds each
block from the macro supply through its own 0 V source at the top level of
the deck. The bench runs on the default solver, because under KLU it stopped
on a timestep too small at 1.7 ns. The energies are the mean of conversions 2
to 4, split at the falling CLK edge that captures the code, and their sum
equals the single-supply energy. The run of this version, with the extracted
section, gave the following table, in pJ a conversion.

=========================================  =======  ================  =====================
Block                                      Energy   START to capture  Capture to next CLK
=========================================  =======  ================  =====================
line 0 (16 stages and a dummy)             7.01     4.38              2.64
line 1 (8 stages and a dummy)              3.76     2.51              1.24
line 2 (4 stages and a dummy)              2.34     1.57              0.77
line 3 (2 stages and a dummy)              1.70     1.19              0.52
line 4 (1 stage and a dummy)               0.70     0.36              0.34
start edge buffer, with the first MIMs     2.10     1.77              0.33
stop edge buffer                           1.18     0.85              0.33
reset driver, with RL and the rail gates   2.28     0.27              2.01
parity gates, flops, Gray to binary        0.47     0.12              0.35
macro                                      21.54    13.02             8.52
=========================================  =======  ================  =====================

With the schematic section the macro draws 21.05 pJ, and the extraction adds
its 0.45 pJ in line 0. The five lines draw 70% of the energy. The attempts on
the power row that follow from this split are in section 4.1.

2.25 RST released in the middle of a conversion
-----------------------------------------------

With RST high from 0.4 to 1.4 ns after a START, while START and STOP were
still high, the period read VALID with code 0 at typical. RB was low only
while RST was high, so when RST fell both arm latches set again at once, both
lines launched together and line 0's end reached the flops before the
capture. At cold the same period read no VALID, because the lines were slower.
The reset driver now has a NAND latch that RST sets and the next reset pulse
clears. RB and RL stay asserted until that pulse ends, so nothing launches in
the period in which RST is released, and when RST falls after the capture the
next period reads no VALID either. The conversions bench carries such a
period ahead of its 16 conversions (row rst_interrupt at every corner), and
the first of the 16 conversions follows it. On the conversions bench at
typical the old reset driver gave interrupted_valid = 1 and the new one 0,
with the 16 codes unchanged; at cold it gave 0.

2.26 Jitter bench under KLU
---------------------------

ngspice refuses .noise with the KLU solver that the configuration selects
("Noise simulation is not (yet) supported with 'option KLU'"), so the jitter
bench stopped as configured. The deck selects the default solver at the top
of its control block, so that its slopes and its noise come from the same
solver. ``make jitter`` then gives the table of the datasheet, section 8
(jitter bench, typical, schematic, an estimate from .noise).

2.27 CPU time of the sign-off run
---------------------------------

A later CI machine may have two cores, so one sign-off run must stay within
about 170 CPU minutes of simulation. The stage, lines, segment and section
decks now stop once the last edge that their measure reads has passed 90% of
the supply. The stop condition waits for a guard time at a corner of the
launch source, so it adds no breakpoint, and the waveforms are an exact
prefix of the whole run: every figure, the model's parameter table included,
was unchanged at cold and at fast with seed 7. The segment and section decks
save only the taps that they measure. At cold a lines run took 146 s against
199 s and a segment40 run 13 s against 21 s. The stage deck gained only 3%,
because its 100 ps step limit already made the tail after the last edge
cheap. Launching the lines earlier after RB rises moved their thresholds by
up to 1.1 ps, so the launches stay where they are.

2.28 Receiver lag by line and corner (linearity review, finding 4)
------------------------------------------------------------------

The review of the linearity issue proposed that a receiver on a fast ramp
switches later after its static trip point than one on a slow ramp, and that
this lag, a larger part of the 40 ps stage than of the long ones, moves with
the corner. ``make receiver-lag`` runs benches/receiver_lag.sp (schematic,
outside CI) at the four corners and at ff, 1.08 V, 105 C: a chain of three
stages and a dummy for each line, stage C measured, and the receivers alone
for their static trip points (TAP equal to X). The lag of a segment runs from
X crossing the trip point to TAP's half swing. The results, from the five
signoff sim runs that make receiver-lag makes, run one by one on this
version, are given in the following table; "ratio k" is the delta of line k's stage over that of line
0's, and the chains use the later stages' MIMs, so the ratios are not the
lines' own.

==========  ===========  ==========  ==========  ==========  =======  =======  =======
Point       trip short   lag start   lag start   lag stop    ratio 2  ratio 3  ratio 4
            (V, of VDD)  line 0      line 2      line 0
==========  ===========  ==========  ==========  ==========  =======  =======  =======
typ         0.404, 0.34  57.4 ps     90.9 ps     43.2 ps     3.966    8.316    8.535
slow        0.370, 0.34  81.7 ps     134.6 ps    59.5 ps     3.940    8.258    8.473
cold        0.431, 0.40  81.8 ps     140.4 ps    58.3 ps     4.042    8.353    8.580
fast        0.420, 0.32  41.9 ps     63.4 ps     32.8 ps     3.987    8.338    8.567
ff, 1.08 V  0.313, 0.29  55.3 ps     84.0 ps     43.5 ps     3.903    8.247    8.460
==========  ===========  ==========  ==========  ==========  =======  =======  =======

The lag is not small on a slow ramp: it grows with the MIM (57 ps on line 0,
91 ps on line 2 and 172 ps on the long receivers of line 3 at typ), because
the skewed receiver (eight 1.5/0.2 um nmos against two 0.5 um pmos) slews
with its input rather than switching at its trip point. The lag difference
of start and stop is 30 to 40% of every line's delta, so the premise of the
hypothesis does not hold as stated. What moves with the ratios is the trip
point as a part of the supply: it follows the nmos threshold, 0.29 of VDD at
ff, 1.08 V, 105 C and 0.40 at cold, and the ratios of lines 2 to 4 are
lowest and highest at those two points (3.90 and 4.04 for line 2, a spread of
3.5%). The driver's edge adds a part of each stage that does not scale with
the MIM, and the trip point sets how much of it a stage carries.

The same five runs were repeated with the receivers' two pmos widened from
0.5 um to 1.5 um and to 3.0 um, in copies of the run folders with the cell
netlists edited by hand (schematic chains only; not adopted). The spread of
each ratio over the five points is given in the following table.

===========  ================  ========  ========  ========
pmos width   trip, of VDD      ratio 2   ratio 3   ratio 4
===========  ================  ========  ========  ========
0.5 um       0.29 to 0.40      3.5%      1.3%      1.4%
1.5 um       0.34 to 0.43      2.9%      2.6%      2.7%
3.0 um       0.38 to 0.44      1.7%      3.0%      3.0%
===========  ================  ========  ========  ========

A wider pmos halves the spread of line 2's ratio and doubles that of the
long receivers' lines 3 and 4, whose order over the corners turns round
(cold highest at 0.5 um, lowest at 3.0 um). Lines 0 to 2 with wide pmos and
lines 3 and 4 as they are would hold every ratio within 1.7% over the five
points, at the cost of about 8 fF more on each X node of lines 0 to 2, and
of new MIMs for every line. That is the next attempt on the systematic DNL
and spacing rows; it is not built in this version.

2.29 Two stop lines
-------------------

The lines now run on two stop lines in place of five (architecture, section
5.4). Stop line A has 16 stop segments and a dummy with the short receiver and
serves lines 0, 1 and 2; stop line B has 2 stop segments and a dummy with the
long receiver and serves lines 3 and 4. Every stop tap of line A carries three
arbiter inputs, the missing ones as an ``arbiter_dummy`` cell (the arbiter's
input inverter and its first latch inverter), and every start tap of lines 0
to 2 carries its own arbiter and two dummies; line B and lines 3 and 4 carry
two. The loads are uniform, so the MIM classes stay as they were. The stop
edge buffer keeps its five outputs: outputs 1, 2 and 4 drive ``vdl_spare``, a
first stop segment with nothing behind it, so that its internal nodes see the
start buffer's loads. The three stop lines that went took their rails and
dummies with them. The drawn section keeps stages 1 to 8 of line 0 and of stop
line A, with its stop taps as ports (TP1 to TP8) to the arbiters of lines 1
and 2 and two dummy inputs on each start tap (note 2.31 for its extraction).

2.30 Wire estimates from the section's extraction
-------------------------------------------------

The schematic segments carry their wires as kit ``cparasitic`` loads on X, TAP
and OUT. With the estimates at the extracted section's net totals (X of a
start stage 7.7 fF, OUT 8.9 fF, a tap with three inputs 17.2 fF), chains of
schematic segments ran about 12 ps a stage slower than the extracted section
at typical, because much of each total couples to nets that move with it. At
half the totals they matched the extracted stop and start stages within 0.4 ps
(96.5 against 96.1 ps and 136.4 against 136.4 ps, six-stage chains at typical,
outside the sign-off). The estimates are therefore half the extracted totals:
3.85 fF on a start X, 3.15 fF on a stop X, 4.45 fF on OUT, 8.6 fF on a tap of
group A and 7.4 fF on a tap of group B. These are the first drawing's
totals; note 2.37 gives those of the redrawn section and why the estimates
stay.

2.31 Drawn stop taps against schematic start taps (review finding 39)
---------------------------------------------------------------------

Lines 1 and 2 compare the drawn stop taps of the section with their own start
stages. The extraction is a set of fixed capacitors, while a ``cparasitic``
estimate follows the kit's capacitor corner (wcs at slow and cold, bcs at
fast), so a start stage of line 1 moved against its drawn stop stage over the
corners, and the error added up over eight stages to T30. With the start
segments of lines 1 and 2 on ``cparasitic`` estimates, a fit of the 13 MIM
classes on the lines bench could not bring every linearity figure within the
landed design's (attempts in section 4.2). The column of stages 1 to 8 of
lines 1 and 2 beside the section is therefore taken from the section's
extraction: ``vdl_start_col`` is the start segment of group A with its wire
estimates as fixed capacitors, as the extraction gives them, and the wiring of
the inputs of lines 1 and 2 on each stop tap (2.4 fF) is fixed alike. The
column is not drawn; a drawn column would carry the same kind of fixed
capacitance. The lines bench prints the shift of T26, T28 and T30 against
lines 1 and 2 on an all-schematic stop line A (stages 1 to 8 built from the
schematic stop segment, with its own pin and buffer): 9.1, 5.0 and 10.5 ps at
typical and 17.6, 10.2 and 20.3 ps at cold (lines bench, attempt 13 of
section 4.2).

2.32 Model bench without shared records (review finding 44)
-----------------------------------------------------------

The model bench used to keep corner records under build/model, which the first
run of a corner wrote and the others waited for, and it read the code width
that the lines bench kept there. A figure then depended on which run came
first and on what an earlier run had left. Now the locked model rows carry no
samples and the model bench runs once a corner: the stage deck, its copies and
the arbiter deck without mismatch and under the eight characterisation seeds
(101 to 108), then 20 model instances with seeds 1 to 20, each swept and run
through the test-mode logic in Verilator. It prints the worst instance's
figures with the instance that gave them, and each stage class's draw count
beside its sigma. Classes that had fewer than 30 draws (the first and second
stages of each line, line 4's stage) get repeated copies in
``model/section_copies.sp`` and ``model/line_copies.sp``, and the bench fails
on a class with fewer than 30. The model draws each stop line's stage delays
once and gives the same draw to every line that reads the tap. The lines bench
runs the model's stage and arbiter decks without mismatch and one instance
with every sigma zero beside its own deck, and prints
``code_width_error_pct``. ``make model-sim`` builds the Verilator testbenches;
the bench fails when one is missing or older than its sources. A test runs the
record-making code in two empty folders and compares the figures.

2.33 Late conversion (review finding 41)
----------------------------------------

No bench started a conversion later than 0.2 ns after the CLK edge. The late
bench (benches/late.sp) starts one 0.5 ns after the edge, with STOP 1050 ps
later and 5 ns input pulses, on the whole core, and a mid-scale conversion
(310 ps, 0.3 ns pulses) follows it. Both must read their codes (31, and the
code of the thresholds measured in the same run), and the bench prints the
capture slack of line 0's last decision: the falling CLK edge that captures
the code, less the later of the last rise of line 0's stage-16 decision and
the last crossing of G0. The late_conversion row holds it at the four corners.

2.34 The 40 ps stage sigma with three inputs a tap
--------------------------------------------------

With the two stop lines and the MIMs of attempt 12 (section 4.2), a sign-off
run's segment40 bench gave a stage-4 sigma of 1.22 ps at cold and 1.18 ps at
slow (0.71 ps at typical, 0.51 ps at fast), over the 1.2 ps of the row.
Stage 4 of the section now carries three arbiter inputs on its start tap (its
arbiter and two dummies) and three on its stop tap (its arbiter and those of
lines 1 and 2). To find the share of each device, the 30 cold sample decks of
that run were run again with their cell netlists edited (outside the
sign-off; the same fixed seeds, so each draw stays on its device). The
results are listed in the following table.

===  =====================================================  ==========  ============
No.  Edit of the 30 cold decks                              Mean (ps)   Sigma (ps)
===  =====================================================  ==========  ============
1    none                                                   60.99       1.222
2    no mismatch on the input inverters of the six inputs   61.12       1.030
3    no mismatch on their pmos alone                        60.98       0.972
4    no mismatch on their nmos alone                        60.63       1.235
5    input devices at 0.2 um length                         61.22       1.215
6    input pmos at 0.25 um width                            60.71       1.167
7    input pmos at 0.15 um width                            60.70       1.214
8    input pmos at 0.25 um, nmos at 1.0 um width            60.81       1.225
===  =====================================================  ==========  ============

In that set of draws the input pmos of the six inputs (four fingers of
0.5/0.13 um each) carry about 0.66 ps of the sigma at cold, and narrower or
longer input devices do not remove it (rows 5 to 8 move it by 0.06 ps at
most, and not in one direction).

The MIMs of attempt 13 make every side 0.7% larger. With them the clean-clone
CI run of d22761d gave 0.86 ps at cold, 0.82 ps at slow, 0.61 ps at typical
and 0.38 ps at fast, and the row is met. The circuit is the same to within
the MIM sizes, but Magic numbers the devices of the redrawn section in
another order, so the fixed seeds give their draws to other devices. A run of
120 samples at cold on this version (``signoff sim signoff/gadvin.toml
segment40 --corner cold --samples 120``, outside CI; samples 1 to 30 equal
the CI run's) gave 1.15 ps, and its four blocks of 30 samples gave 0.86,
1.27, 1.20 and 1.24 ps. The row is therefore met with the landed draws only:
the stage sigma at cold is about 1.15 ps, against 1.00 ps from 30 samples on
the five stop lines, and three draws of 30 in four would miss the 1.2 ps. The levers
are the arbiter's input stage (a buffered input, so that the latch does not
load the TAP) and the segment's TAP drive.

2.35 The MIM row fault gave no value at cold
--------------------------------------------

In the sign-off run of the working tree with the MIMs of attempt 12 (section
4.2), the planted fault that gives line 0's later stages line 1's MIM was not
caught: at cold the lines bench printed no figures, because the model's stage
deck that runs beside it for the agreement ended at 4.6 ns, before the
slowed line 0 reached stage 16, and the post stopped on the missing edge. A
run that gives no value does not count as a caught fault. The stage deck now
runs to 8 ns, and its stop condition ends every run of the design, as
before, once both edges have left stage 16. A lines run of a patched copy at
cold (signoff sim, outside CI) then read a code width of 47.7 ps, and the
clean-clone CI run of d22761d caught the fault.

2.36 Thresholds at the latch inputs
-----------------------------------

Whole-core conversions at typical, 1.75 ps below and above thresholds 16 (line
4) and 24 (line 3) of the lines bench, read 15, 15, 23 and 23 (the thresholds
bench, first run). The lines measure took each threshold where the latch
inputs SD and RD cross half supply together, from the line inputs, with the
deciding stage's delta averaged over a launch with START and STOP together and
one with START ahead, and so put threshold 16 at 320.49 ps and 24 at 481.20
ps. Direct conversions on the same netlist (outside the sign-off, 20 ps print
step, tolerance 1e-4, intervals at the pins) flip between 325.30 and 325.51 ps
and between 485.14 and 485.35 ps. A start TAP behind a large MIM falls slowly,
so SD rises slowly, and the latch balances later than the instant at which SD
and RD cross together. The model sat on the same crossings: its latch delays
ran to SD and RD, and its arbiter offset was bisected on equal kit inverter
edges.

Every threshold is now taken from the latch outputs, each side arriving alone.
START's side runs from its pin to the fall of Q in the launch where START wins
every arbiter; STOP's side runs from its pin to the stop tap ahead of the
deciding stage in that launch, and from that tap to the fall of QB in a launch
where STOP wins every arbiter. The lines deck's first launch now has STOP 1100
ps ahead in place of both edges together, and its reset and second launch come
1.5 ns later, so that a START path slowed by a wrong MIM still ends before the
reset at cold. Its second launch has START 2000 ps ahead, because under the
planted fault that gives line 0's later stages line 1's MIM the last threshold
lies near 1.5 ns at cold, and with 1100 ps START did not win there and the
bench gave no value (a patched copy at cold now reads a code width of 48.36
ps). The model's stage deck keeps START 1.1 ns ahead, enough for the design's
last threshold of 0.99 ns at cold, so under that fault the agreement cannot be
made; the lines post therefore prints its own figures whatever the agreement
does, and a missing agreement fails its row as not measured. The readout bench
takes STOP's side from its -40 ps conversion, and the late bench gains a third
conversion with STOP 300 ps ahead, which reads 0 at every corner. A first cut
put that STOP 1050 ps ahead, beyond the 0.5 ns before START in which a
conversion's STOP is sought, so the late measure found no pair; and a first
cut of the readout thresholds timed both sides from the pins of their
conversions, so an arm latch that held a launch late would have moved the
thresholds with the code (review finding 12); both sides are now timed from
the line inputs, with the edge buffers of the first conversion. The lines deck
and the core now give threshold 16 at 326.05 ps and 24 at 486.52 ps at
typical, and the thresholds bench's four conversions agree with them
(threshold_conversions row). The thresholds of the whole lines moved by up to
5 ps, and the linearity figures with them (section 4.2).

The fall of each latch node with its side alone is itself a stand-in for the
balance: the new thresholds 16 and 24 lie 0.5 to 0.8 ps and 1.2 to 1.4 ps
above the flips of the direct conversions. A single arbiter on real start and
stop segments (an exploration deck of one start segment with its class's MIM
and one stop segment, each behind a segment driver, bisected outside the
sign-off) flipped 0.3 to 0.5 ps below the threshold of its uncontested latch
outputs on line 0's MIM and 1.0 to 1.7 ps below it on the later MIMs of lines
2 to 4, at typical, slow, cold and fast, while the SD and RD crossings put the
threshold within 0.1 ps on line 0's MIM and 0.1 to 5.1 ps too low on lines 2
to 4. The same deck at cold under 12 seeds gave a sigma of 1.57 ps (line 0's
MIM) and 1.72 ps (line 3's) for the SD to RD skew at the balance, and 0.43 ps
for the balance less the uncontested latch outputs, so the latch outputs carry
most of an arbiter's mismatch on the edges that its taps have.

The model takes the same latch outputs. Its stage deck times each start tap to
the fall of Q, and carries the parity gates on TS and TR as the core does,
since those loads move Q and QB; run once more without mismatch with STOP
alone, it times each stop tap to the fall of QB. The seeds' stage decks let
START win, so a stop latch delay's sigma is that of its delay to RD. The
arbiter deck times each side alone on its kit inverter edges as well as
bisecting the balance, and gives each instance's offset against QB (0.02 ps at
typical without mismatch) and against RD, whose spread over the seeds is the
arbiter sigma. At typical the model's thresholds without mismatch lie within
2.0 ps of the lines bench (threshold 24; the others within 1.5 ps), against
3.2 ps before, and its mean code width within 0.01% (0.34% at worst over the
corners).

2.37 Code width at ff, 1.32 V, 105 C
-----------------------------------

At the fast process the code width falls as the temperature rises, and the
sign-off corners reached the fast process at 105 C only at 1.08 V. The lines
bench at ff, 1.32 V, 105 C gave 12.89 ps, against the 13 ps of the code
width row (code_width_ff_high row, first run), while the cold corner gave
31.82 ps: a spread of 2.47 over the operating range, against the 2.46 that
13 to 32 ps allow, so no scale of the MIMs fits both ends.

The delta of a stage is the time its start segment's MIM adds to the RC
ramp at X before the receiver trips. Two parts of it move with the
transistors. The receiver's trip point, low on the X ramp, falls with
temperature, so the delta falls by 5% from -20 to 105 C at ff, 1.32 V. The
driver of the previous stage, 0.25 kohm against the 1.3 kohm rppd, is in
series with the resistor, and its resistance moves with the process and the
supply. The runs that sorted the parts out are exploration decks outside the
sign-off: the lines deck and the section's stage-4 deck run by hand on copies
of their netlists, the resistor or the devices edited, at four to six of the
six points of the fit (section 4.2). Their figures are listed in the following table; the
stage-4 delta is that of the section's own row, which needs 26 ps at fast.

===  =====================================================  ================  =====================
No.  Change                                                 Code width (ps)   Stage-4 delta, fast
===  =====================================================  ================  =====================
1    none (before)                                          12.89 to 31.82    26.02 ps
2    a quarter of the resistor in rsil (+3100 ppm/K),       13.26 to 31.36    25.28 ps, drawn
     R 1.5% larger
3    receiver pmos 2 x 1.0u, not 2 x 0.5u                   12.92 to 31.60    ..
4    as 2, drivers 8 x 2.5u, not 8 x 1.25u, drawn           13.03 to 29.76    24.94 ps, drawn
5    as 2, drivers 8 x 1.88u, drawn, MIMs fitted (landed)   13.64 to 31.47    26.37 ps, drawn
===  =====================================================  ================  =====================

Attempt 2 flattens the temperature term (12.89 to 13.30 ps at ff, 1.32 V, 105
C), but the rsil's process corners (6.02 and 7.98 ohm a square, against 234
and 286 for the rppd) widen the spread between fast and cold, both at -20 C,
and the section's stage-4 delta fell under its 26 ps (signoff run of
signoff/line40_section.toml on the drawn attempt). Attempt 3 leaves the spread
at 2.45, while the largest DNL rose to 1.23 LSB at fast, more than a tenth
over the systematic DNL row's figure. Attempt 4 cut the spread to 2.29 on the
lines and 2.25 on the section, but the conversions bench drew 2.54 mW at
typical, 16% over the 2.19 mW of the power row's figure. Attempt 5 is the
landed design: 8 x 1.88u drivers (about 0.17 kohm) and the rsil quarter give a
spread of 2.31, the MIMs are fitted again (section 4.2, attempt 14), and the
conversions bench draws 2.40 mW at typical (9.8% more, within the tenth that a
change may add to an open row). The code width is 13.64 to 31.47 ps over the
six points, 13.66 ps at ff, 1.32 V, 105 C (lines bench, signoff sim of this
version), and the section's stage-4 delta 26.37 ps at fast.

The redrawn segment carries the rsil in two rows above the rppd (0.5 um by
12.41 and 9.06 um, out and back), and its pmos row is taller for the wider
driver; the section grew from 159.0 by 45.0 um to 164.8 by 50.4 um, the last
stage's rsil rows reaching past its end. Its extraction gives X 7.3 fF on a
start stage and 5.9 fF on a stop stage, OUT 10.5 fF, a tap with three inputs
17.4 fF, and the string's inner nodes 1.0 and 0.35 fF. The schematic segments'
estimates stay at half the first drawing's totals (note 2.30): at half the new
totals the lines deck's drawn stop stages 1 to 8 ran 18.8 ps ahead of their
all-schematic copy at typical (threshold 30), against 17.1 ps with the
estimates kept and 10.9 ps before the redraw, so the new totals would move the
schematic stages further from the drawn ones. The 40 ps stage sigma is 0.96 ps
at cold with the new devices' draws (segment40, 30 samples), and the reset
margin 1.10 ns at slow and 1.23 ns at cold (readout), against 1.20 and 1.35 ns
before; the TAP that the receiver's 2 x 0.5u pmos restores after the reset now
carries 50% more driver gate.

The first clean-clone CI run of this segment (4f54e6a) failed the arm_clear
row at slow: the edge buffer's line outputs, whose drivers copy the segment's,
were still at 0.20 V 0.45 ns after RB fell, against 0.1 of the supply (0.04 V
with the 8 x 1.25u drivers, edge_buffer bench). The six drivers' gates and
drains load X2 and the outputs 50% more, so the reset path through X1, X2 and
the outputs' pull-downs is scaled alike: n 6u on X1 (4u before), p 36u on X2
(24u) and n 3u on each output (2u). The p 36u alone left 0.15 V and the n 3u
alone 0.16 V; together they clear to 0.019 V at slow and 0.008 V at cold (edge_buffer bench at the
four corners, signoff sim). The launch through the buffer is 31 ps slower at
slow, alike for START and STOP, and the lines bench's DNL and INL moved by
0.03 LSB at most.

3. Sigma budget
===============

The budget of the first core, measured on the schematic netlists with the
kit's mismatch switched off outside one group (segment40, stage 4, 30 samples),
is given in the following table.

=======================================  ==========  ===========
Group with mismatch on                   typ (ps)    cold (ps)
=======================================  ==========  ===========
start first inverter                     1.11        2.05
start rppd                               0.55        0.72
start MIM                                0.14        0.18
start second inverter                    1.76        2.38
stop first inverter                      0.93        1.74
stop rppd                                0.22        0.30
stop second inverter                     1.45        2.03
arbiter, loads, drivers                  0.19        0.39
all (resolution_ps)                      2.57        3.91
=======================================  ==========  ===========

The budget of the design as it lands was measured the same way on the
schematic netlists (the drawn section not extracted), with 20 fixed-seed
samples a configuration and the kit standard cells of the benches left with
their mismatch in every row. It is given in the following table. With 20
samples a sigma is known to about -25% and +45%, so differences under about
30% between rows are noise.

=================================  =========  ==========  ==========  ===========
Group with mismatch on             40 typ     40 cold     320 typ     320 cold
=================================  =========  ==========  ==========  ===========
start receiver                     0.55 ps    0.86 ps     1.23 ps     1.93 ps
stop receiver                      0.36 ps    0.54 ps     0.31 ps     0.41 ps
start driver                       0.26 ps    0.34 ps     0.51 ps     0.93 ps
stop driver                        0.26 ps    0.36 ps     0.26 ps     0.29 ps
rppd of both segments              0.27 ps    0.39 ps     0.70 ps     1.05 ps
MIM                                0.18 ps    0.26 ps     0.27 ps     0.45 ps
arbiters, resets, rails, buffers   0.18 ps    0.24 ps     0.31 ps     0.45 ps
kit cells of the bench only        0.15 ps    0.23 ps     0.17 ps     0.16 ps
all (resolution_ps)                0.83 ps    1.22 ps     2.16 ps     3.27 ps
=================================  =========  ==========  ==========  ===========

The start receiver, which meets the slow MIM ramp, holds about 45% of the
40 ps variance and a third of the 320 ps variance. On the 320 ps stage the
groups add up to about 75% of the whole, at the edge of the sampling noise.
The sign-off row judges the 40 ps stage on the extracted section with 30
samples.

4. Attempts on the open rows
============================

Each open row is listed with its attempts, their sizes and figures. The rows
stay on the pending list with their best figure.

4.1 Power
---------

The attempts are listed in the following table (conversions bench, typical).

===  ==========================================================  ==========
No.  Design                                                      power (mW)
===  ==========================================================  ==========
1    first core, ripple reset, minimum-length pairs              0.97
2    resistor-first segment, X switch fighting the rppd          3.26
3    2.6 kohm rppd, driver switch in every segment               1.59
4    2.6 kohm rppd, smaller switches                             1.45
5    1.3 kohm rppd, rail switches, 8 x 1.5u receiver (landed)    2.12
===  ==========================================================  ==========

Attempt 1 missed the 40 ps sigma by a factor of three at cold, and attempt 4
missed the code width at cold (32.85 ps) and gave 0.98 ps of 40 ps sigma at
typical in the exploration chain. The landed design keeps the sigma and code
width rows and leaves power open. The receiver gate (45 fF in each of 72
segments) and the MIMs (2.1 pF) are the largest parts.

Attempts 6 to 13 took the levers that the energy split of note 2.24 points
to, each on a copy of the landed design. Energy is the mean of the last three
of the four conversions of the quick conversion deck at typical (sch: the
schematic section, ext: the extracted section; the landed design draws
21.05 pJ sch and 21.53 pJ ext). Each copy's linearity was judged on the lines
bench at the four corners and at ff, 1.08 V, 105 C, with the MIMs of its 13
classes fitted to the thresholds by a search that minimises the largest ratio
of a DNL, INL or spacing figure to the landed design's figure at the same
condition. The same search on the landed design's own runs gives 1.02, so a
ratio above about 1.03 means that some figure gets worse whatever the MIMs.
The attempts are listed in the following table.

===  ====================================================  ===========  ========================================
No.  Design against the landed one                         Energy (pJ)  Result
===  ====================================================  ===========  ========================================
6    receivers of lines 0 to 2 at 8 x 0.75u/0.2u, light    17.33 sch    ratio 1.46: DNL 0.60 at slow, spacing
     ends on lines 1 to 4, rail switches 2 x 10u                        6.5 ps at fast
7    as 6, with a segment driver of 8 x 0.625u, the        14.0 sch,    code width 44.2 ps at cold against
     arbiter at half width and the long-line receivers     estimated    17.1 ps at fast (spread 2.59), 40 ps
     at half width                                                      sigma 2.37 ps and 320 ps sigma 4.73 ps
                                                                        at cold
8    rail switches 2 x 10u, arbiter latch at half width,   19.29 ext    ratio 1.43: the input skew of lines 2
     light ends on lines 1 to 4                                         and 3 at slow grew from 8 to 18 ps
9    as 8 without the arbiter change                       ..           ratio 1.44: the start rails of the long
                                                                        lines droop twice as far at slow
10   light ends on lines 1 to 4 alone                      20.62 ext    ratio 1.07: spacing 8.06 ps at fast
                                                                        with the landed MIMs
11   receivers of lines 0 to 2 at 8 x 0.75u/0.2u, light    18.59 ext    ratio 1.17: DNL 0.48 LSB at slow and
     ends on lines 1 to 4, line 0's whole dummy kept                    0.44 LSB at cold
12   as 11, long-line receivers at 8 x 0.75u/0.45u         18.1 ext,    ratio 1.05; 320 ps sigma 3.99 ps at
                                                           estimated    cold
13   as 11, long-line receivers at 8 x 1.06u/0.64u         18.28 ext    fit ratio 1.03, then on the extracted
                                                                        lines DNL 0.45 LSB at cold; 40 ps sigma
                                                                        1.38 ps at cold against 1.2 ps
===  ====================================================  ===========  ========================================

In attempt 7 the energies of its three changes were measured one at a time
on top of attempt 6 (driver -1.94 pJ, arbiter -0.85 pJ, long-line receivers
-0.49 pJ) and added, and attempt 12 takes the last of them from attempt 11.
Attempt 13 was applied in full: the section was drawn
again with the smaller receiver and its MIMs (DRC and LVS clean), the MIMs
were fitted twice on the extracted lines bench, and it drew 18.28 pJ
(1.83 mW). After the second fit its lines met every figure of the landed
design at typical, slow, fast and ff, 1.08 V, 105 C (DNL 0.38 LSB at slow,
DNL 0.32 LSB and spacing 9.2 ps at fast, DNL 0.68 LSB and spacing 5.3 ps at
the hot low-supply point, against 0.41 LSB, 0.37 LSB, 8.36 ps, 0.83 LSB and
2.76 ps), and the 320 ps sigma held at 3.03 ps at cold. The cold DNL rose to
0.45 LSB against 0.38 LSB, however, and the 40 ps stage sigma of the
extracted section to 1.38 ps at cold, a locked row that the landed design
meets at 1.02 ps (lines, segment40 and segment320 benches).
None of the attempts is adopted, and the row stays open at 2.14 mW.

The receiver is where the energy, the sigma and the tracking meet. Halving
it lowers the stop segment's trip-offset error, as expected, but its TAP load
(the driver gate and the arbiter input) stays, so its lag after the trip
point grows and carries more of the stage's delay and mismatch. The driver
cannot shrink without a wider code-width spread, the rails without more droop
on the long lines, nor the arbiter latch without a larger input skew. What is
left is structural: a stop line shared by the five lines removes 19 of the 72
segments and four rails (about 3.5 pJ, to 18 pJ) without changing any
segment, and the 15 pJ of the row then also needs a segment whose receiver
drives a light node ahead of the driver, so that a smaller receiver no longer
costs sigma or tracking.

Attempt 14 is the second line organisation (two stop lines, equal tap loads,
notes 2.29 to 2.31), built as the architecture's section 5.4 describes it,
with the segments unchanged. ``make power-budget`` on this version
(power_budget bench, typical, schematic with the extracted section, four
conversions, the mean of conversions 2 to 4) gave the following energies a
conversion.

=========================================  ========  ================  =====================
Block                                      Energy    START to capture  Capture to next CLK
=========================================  ========  ================  =====================
group A: stop line A, lines 0, 1 and 2     13.90 pJ  8.64 pJ           5.27 pJ
group B: stop line B, lines 3 and 4        2.32 pJ   1.50 pJ           0.82 pJ
start edge buffer, with the first MIMs     2.09 pJ   1.76 pJ           0.33 pJ
stop edge buffer, with three spare loads   1.39 pJ   0.91 pJ           0.48 pJ
reset driver, with RL and the rail gates   1.94 pJ   0.27 pJ           1.67 pJ
parity gates, flops, Gray to binary        0.49 pJ   0.13 pJ           0.37 pJ
macro                                      22.13 pJ  13.20 pJ          8.93 pJ
=========================================  ========  ================  =====================

The macro draws 22.13 pJ against 21.54 pJ before (2.19 mW in the conversions
bench of the clean-clone CI run of d22761d, at typical). Taking away 19 stop segments and three
rails saved energy where expected (the reset driver fell from 2.28 to
1.94 pJ with the rails it no longer opens), but the equal loads add dummy
arbiter inputs to the taps of both groups (80 dummy inputs, each a gate on a
tap that swings at every conversion), and the stop buffer now drives three
spare segments. The lines draw 16.22 pJ against 15.51 pJ. Uniform loads were
kept, so that the MIM classes stay as they were; loads that follow the groups (two inputs on taps 5 to
8, one beyond) would save about 0.8 pJ with MIM classes of their own. The row
stays open at 2.19 mW.

The segment of note 2.37, whose drivers are 8 x 1.88u against 8 x 1.25u,
raises the conversions bench's figure to 2.40 mW at typical (signoff sim
of this version), 9.8% more: the wider drivers load every TAP and OUT, and
the edge buffers' reset path is scaled with them. The
table above is that of attempt 14; ``make power-budget`` on this segment gives
24.23 pJ, with group A at 15.28 pJ, group B at 2.55 pJ and the edge buffers at
2.31 and 1.67 pJ (datasheet, section 6.1).

4.2 Systematic DNL and threshold spacing
----------------------------------------

The attempts are listed in the following table (lines bench, no mismatch,
largest DNL magnitude in LSB, smallest threshold spacing in ps).

===  ======================================================  =====  =====  =====  =====  ========
No.  Design and MIM setting                                  typ    slow   cold   fast   spacing
===  ======================================================  =====  =====  =====  =====  ========
1    first core, MIMs on typical                             n/a    n/a    0.72   n/a    8.24 cold
2    resistor-first, shared buffer stage, on typical         0.03   fail   0.31   0.60   5.5 fast
3    one driver a line, on typical                           0.06   0.51   0.38   0.23   10.3 fast
4    rail switches, long-line receiver, on typical           0.06   0.58   0.57   0.22   10.3 fast
5    as 4, MIMs centred between the corners (landed)         0.21   0.42   0.39   0.37   8.33 fast
===  ======================================================  =====  =====  =====  =====  ========

In attempt 1 only the cold figure was derived (threshold 24 against 25). In
attempt 2 the slow run stayed latched (note 2.12). Attempt 5 sets each MIM
so that its threshold lies midway between its corner extremes of attempt 4;
that lowers the worst DNL from 0.58 to 0.42 LSB and the worst INL from 0.55
to 0.40 LSB, and costs the spacing at fast. The cause, the tracking of note
2.13, is not removed. The crossing runs show it at its worst at ff, 1.08 V and
105 C: 2.76 ps of spacing and 0.83 LSB of DNL (crossing record, section 3),
while the code width stays within 15.1 and 31.1 ps at every crossing.

Four further runs looked for the cause of that tracking error. Each ran the
lines bench at the four corners (extracted section, the landed MIMs) on a copy
of the netlist with one change, and took the ratio of a later stage's delta
in line k to 2^k times the mean delta of stages 2 to 16 of line 0. The MIMs
were not re-centred, so only the spread of each ratio over the four corners
is compared, in the following table (percent, largest less smallest).

===  ===========================================  =====  =====  =====  =====
No.  Change against attempt 5                     L1.5   L2.3   L3.2   L4.1
===  ===========================================  =====  =====  =====  =====
5    none (landed)                                1.1    2.5    2.6    4.2
6    receiver length 0.3 um on lines 1 to 4       1.3    1.3    4.5    4.6
7    0.45 um on lines 1 and 2, 0.6 um on 3 and 4  3.0    1.7    2.4    3.7
8    rail switches of 12 x 10u, not 4 x 10u       1.1    2.9    5.3    3.2
9    rails tied to the supply (exploration only)  1.6    3.1    3.5    3.0
===  ===========================================  =====  =====  =====  =====

The receiver length moves the ratio of the 320 ps stages at cold (from +2.1%
at 0.3 um to -1.9% at 0.6 um against typical) but leaves it 2.2 to 3.3% low
at slow at every length. The start rails of lines 2 to 4 droop by 43 to
64 mV at slow while their stop rails droop by 3 to 27 mV (attempt 5), yet
stiffer rails, and even rails tied to the supply, leave the slow error in
place. It therefore lies in the delay of a segment against its MIM at ss and
105 C. A spread of 3 to 4% on threshold 16 or 24 is 0.5 to 0.6 LSB between
slow and fast, against the 0.54 LSB that a DNL of 0.3 LSB at slow and a
spacing of 10 ps at fast leave together, so no MIM setting meets both rows.
Attempts 6 to 9 were not adopted, and the rows keep the figures of attempt 5.

Attempts 10 to 13 fitted the 13 MIM classes of the two stop lines (note 2.29)
on the lines bench with the extracted section, at the four corners and at ff,
1.08 V, 105 C. Each fit ran the lines bench on the present MIMs and on a copy
with every MIM 4% larger, took each stage's delta per fF from the pair, and
minimised the largest ratio of a DNL, INL or spacing figure to the landed
design's figure at the same point by sequential linear programs, with the code
width held within 13.4 to 31.5 ps (``scripts/fit_mims.py``). The figures
measured after each fit (signoff sim of the lines bench on a copy of the
working tree) are listed in the following table: the largest DNL magnitude in
LSB at each point, and the smallest spacing where it is below 10 ps. The
landed design gave 0.41 LSB, 8.36 ps, and 0.83 LSB with 2.76 ps at ff,
1.08 V, 105 C.

===  =======================================  ========  ========  ========  ==============  ==============
No.  Start stages 1 to 8 of lines 1 and 2     typ       slow      cold      fast            ff, 1.08 V
===  =======================================  ========  ========  ========  ==============  ==============
10   cparasitic estimates                     0.17      0.35      0.66      0.29, 10.1 ps   0.81, 3.0 ps
11   fixed, from the extraction; fit 1        0.35      0.53      0.36      0.38, 8.31 ps   0.53, 7.36 ps
12   as 11; fit 2, INL held at 0.44 LSB       0.32      0.44      0.34      0.46, 7.50 ps   0.40, 9.30 ps
13   as 12, every side 0.7% larger            0.31      0.44      0.35      0.48, 7.29 ps   0.42, 9.04 ps
===  =======================================  ========  ========  ========  ==============  ==============

Attempt 10 also left the code width at 32.55 ps at cold, over its row, and
attempt 11 an INL of 0.52 LSB at slow, over the 0.5 LSB of the systematic_inl
row; attempt 12 holds both (13.39 to 31.42 ps, INL 0.45 LSB at slow), but
its section gave a stage-4 delta of 25.65 ps at fast, under the 26 ps of the
section's own row. Attempt 13 scales every side of attempt 12 by 0.7% (the
section's stage-4 delta 26.02 ps at fast, code width 13.54 to 31.80 ps, INL
0.46 LSB at worst) and is adopted. Its largest DNL is 0.48 LSB at fast and its
smallest spacing 7.29 ps at fast, worse than the landed design's 0.41 LSB and
8.36 ps, while the low-supply hot point improves from 0.83 LSB and 2.76 ps to
0.42 LSB and 9.04 ps. A fit that also held the section's later stages at
26.7 ps at fast found no better setting than this scale.

The linear model of the fit shows why no setting of the 13 classes reaches the
landed figures. A fit with a class for each later stage of lines 0 and 1
reaches a ratio of 1.00 to the landed figures, one with each later stage of
line 0 alone 1.03, and one with four groups of line 0 and two of line 1 1.09,
against 1.12 for the 13 classes. With every ``cparasitic`` estimate held at
its typical value (a diagnostic copy, not a design) the fit of the 13 classes
predicted 1.00. The error therefore lies between the stages that carry the
kit's capacitor corner (stages 9 to 16 of line 0 and of stop line A, group B)
and those that do not (the extracted section and the column): at slow the wcs
estimates lengthen line 0's later stages against line 1's, and T30 fell 15 ps
below the straight line in attempt 11. Re-sizing stages one by one would fit
that artefact of the mixed extraction rather than the circuit, so it is not
done. The rows keep the figures of attempt 13, and the tracking of the long
stages (note 2.28) is taken up with the energy of the segment.

Every figure of this section took the thresholds at the latch inputs. With
the thresholds at the latch outputs (note 2.36), the MIMs of attempt 13 give
a largest DNL of 0.50, 0.41, 0.50 and 0.64 LSB at typical, slow, cold and
fast, an INL of 0.70 LSB at fast (over the 0.5 LSB of the systematic_inl
row, which the inputs' thresholds met at 0.46 LSB), and a smallest spacing of
9.95 ps at typical and 5.22 ps at fast; at ff, 1.08 V, 105 C the DNL is
0.32 LSB and the spacing 10.70 ps, which meets its row (lines bench, signoff
sim on the version of note 2.36). The MIMs have not been fitted again on the
new thresholds; the circuit did not change with the measurement.

Attempt 14 fitted the 13 classes again for the segment of note 2.37 (rsil
quarter, 8 x 1.88u drivers), on the latch outputs' thresholds and at six
points: the four corners, ff at 1.08 V and 105 C, and ff at 1.32 V and
105 C. The lines decks of the fit ran by hand outside the sign-off, on the
section's extraction and every MIM 2% wider for the slopes; the fit held the
code width within 13.45 to 31.7 ps and the section's later stages at 26.6 ps
at fast, and weighted the INL and the low-supply hot point more than the
rows do (``--inl 0.3 --bounds 0.28 10 0.18 13``). A second step scaled every
side by 0.996 to centre the code width. A third fit, on the wire estimates
at half the redrawn section's totals, moved the first stages by up to 10%
and left 0.55 LSB at slow, outside its linear range, and was not kept (note
2.37 keeps the estimates). The landed figures (signoff sim of the lines
bench on this version) are listed in the following table, against those of
attempt 13 on the latch outputs' thresholds.

===========================  ==================  ==================  ==================
Point                        DNL (LSB)           INL (LSB)           Spacing (ps)
===========================  ==================  ==================  ==================
typ                          0.50 to 0.24        0.44 to 0.24        9.95 to 15.63
slow                         0.41 to 0.36        0.41 to 0.36        17.91 to 20.09
cold                         0.50 to 0.36        0.38 to 0.31        16.88 to 20.59
fast                         0.64 to 0.50        0.70 to 0.48        5.22 to 7.04
ff, 1.08 V, 105 C            0.32 to 0.29        ..                  10.70 to 12.31
ff, 1.32 V, 105 C            ..                  ..                  ..  to 6.78
===========================  ==================  ==================  ==================

The systematic DNL is met at typical and at ff, 1.08 V, 105 C, the INL at
every corner (0.48 LSB at fast), and the spacing at every corner but fast.
At ff, 1.32 V, 105 C the DNL and the INL are 0.50 LSB, where no row but the
code width's applies.

4.3 Segment sigma
-----------------

The 40 ps stage went from 3.91 ps at cold (first core) to 1.35 ps (rail
switches, 1.25u receiver, schematic), then to 1.15 ps (1.5u receiver,
schematic) and 1.02 ps on the extracted section; the 320 ps stage from
6.15 ps (first core) to 5.03 ps (1.3 kohm, line-0 receiver) and 3.05 ps
(long-line receiver). Both rows are met at the corners run (segment40 and
segment320, 30 samples); the sign-off run of the five stop lines held them at
all four. On the two stop lines the clean-clone CI run of d22761d gives
0.86 ps at cold for the 40 ps stage and 2.28 ps at cold for the 320 ps
stage, whose stop line B and its two lines now share their taps. The 40 ps
figure was 1.22 ps with the MIMs of attempt 12, on the same circuit with its
devices in another order, and 120 samples give 1.15 ps at cold (note 2.34),
so the 40 ps row holds only with the landed draws.

The segment of note 2.37 (rsil quarter, wider drivers) draws other devices
in another order: the 40 ps stage gives 0.96 ps at cold on the 30 fixed-seed
samples (segment40, signoff sim of this version).

4.4 Model DNL
-------------

The attempts are listed in the following table (model bench, worst largest
DNL over the instances run; the figures are from the model).

===  ==========================================================  ==================
No.  Model                                                       DNL (LSB)
===  ==========================================================  ==================
1    tap-referenced offsets, one front end per class pair        1.20 typ, 3 runs
2    latch delays, sigma within each class                       0.97 cold, 3 runs
3    latch delays, sigma of twin stages, arbiter read after      1.00 cold, 0.96
     its edges                                                   fast, 20 runs
4    as 3, a class for each place of lines 0 to 2                0.90 cold, 0.95
                                                                 fast, 20 runs
5    as 4, each instance draws the spread left about the means   0.88 cold, 0.78
     of its own transistor run (landed)                          fast, 20 runs
===  ==========================================================  ==================

Attempt 1 placed the first-stage thresholds 5% low (note 2.18). Attempt 2
counted the place of a stage along its chain as mismatch (about 1 ps at cold
without mismatch) and read some arbiter offsets from a rise during the supply
ramp, which gave sigmas of 2 to 8 ps and missing codes at fast in the first
sign-off run. Attempt 3 compares twin stages of the two front ends and reads
the latch inputs only after the edges; the arbiter offset sigma is then 0.3
to 0.5 ps. Attempts 4 and 5 are described in note 2.23. Attempts 4 and 5 ran
at cold and fast only, on the netlists of this version.

On the two stop lines the model bench draws its 20 instances in one run a
corner (note 2.32). In the clean-clone CI run of d22761d the worst instance
reached 0.911 LSB at slow (instance 2; 0.77 LSB at typical, 0.82 at cold and
0.79 at fast), against 0.899 LSB at cold on the five stop lines, so the row
is open again. The systematic DNL and INL at slow are 0.44 and 0.45 LSB
against 0.41 and 0.42 LSB before, and the model's instances add their
mismatch on top; the lever is the linearity of section 4.2.

With the thresholds and the model's latch delays at the latch outputs (note
2.36), the worst instance reaches 1.036 LSB at fast, 1.007 LSB at cold,
0.998 LSB at typical (instance 12 at each) and 0.843 LSB at slow (instance
2), with no missing code and an INL of 0.92 LSB at worst (model bench,
signoff sim at each corner on the version of that note). The model follows
the transistors' systematic DNL, now 0.50 to 0.64 LSB at typical, cold and
fast, and its start latch delays to Q carry the mismatch of the latch on the
edges that each line's TAPs have (0.6 to 1.15 ps at typical, against the
input inverter's alone before).

On the segment of note 2.37, with the MIMs of section 4.2, attempt 14, the
worst instance reaches 0.577 LSB at typical, 0.850 LSB at slow, 0.810 LSB at
cold and 0.897 LSB at fast (instance 12 at typical, cold and fast, instance 2
at slow), with no missing code and an INL of 0.85 LSB at worst (model bench,
signoff sim at each corner on this version). The row is met at every corner,
at fast by 0.003 LSB, where the systematic DNL is 0.50 LSB.

4.5 CPU time of the sign-off run
--------------------------------

A CI machine of two cores must finish one run within 120 minutes, so the
simulation of one sign-off run must stay within 170 CPU minutes. The review
of the power issue measured about 250. The attempts are listed in the
following table; each gives its change and what it did to the figures, from
single runs of one bench at one corner on this version (CPU seconds of one
run, before and after).

===  ==================================================  ===============  ===================================
No.  Change                                              CPU (s)          Figures
===  ==================================================  ===============  ===================================
1    decks stop after the last edge read; only the taps  lines 199 to     unchanged at cold and fast
     measured are saved (note 2.27)                      146, segment40
                                                         21 to 13
2    conversions deck with a 100 ps step limit           1131 to 956      same codes and power at typ
3a   model sweep and histogram in Verilator, built once  histogram 11.2   sweep and bins identical (typ,
     for their sources (make model-sim)                  to 0.4           sample 1, seed 1)
3b   arbiter deck from the operating point, runs of      11 to 6          offsets identical to 0.1 fs (typ,
     1.1 ns in place of 1.7 ns                                            nominal, samples 1 and 2)
3c   segment40, segment320 and section decks from the    segment40 14.1   segment40 62.528 ps and section
     armed operating point, launched at 0.2 ns           to 4.8 (cold)    57.512 ps identical; segment320
                                                                          499.13 to 499.02 ps (cold)
3d   readout at a tolerance of 1e-3 and a 100 ps step    657 to 248       codes and VALID unchanged; reset
     limit, as the conversions bench                     (cold)           margin 1.431 to 1.419 ns;
                                                                          thresholds up to 3% shorter
3e   step limits on the reset-driver and encoder decks   46 to 18 and     delays within 1.5 ps
                                                         75 to 37 (cold)
===  ==================================================  ===============  ===================================

Tried and not adopted, because they moved figures that rows rest on:

- The stage deck from the operating point cut its run by 12%, but its
  steps then differ, the stage delays moved by 0.04 ps rms (0.23 ps at
  most), and the model DNL of typ sample 1 went from 0.477 to 0.497 LSB. The
  model DNL at cold is 0.875 LSB against 0.9, so the stage deck stays as it
  is.
- The trapezoidal rule cut the stage deck by 26% and moved its delays by
  0.18 ps rms; a tolerance of 1e-3 cut it by 58% and moved them by up to
  4.3 ps; a maximum order of 3 or 4 for Gear changed nothing.
- A 100 ps step limit on the lines deck saved 5% and moved the smallest
  spacing by 0.4 ps; the lines deck started 2.5 ns earlier from the reset
  state saved 9% and moved the INL at typ from 0.163 to 0.173 LSB; a 100 ps
  limit on the segment40 deck moved its delta by 0.36 ps.

Attempts 4 and 5, on the model bench's stage deck, were run at cold
alone (signoff sim of the model bench, 20 samples and the nominal run, on
the working tree of 3314c31), and neither is adopted yet:

- 4: front end 1 alone, from the operating point with RB low and released at
  0.1 ns, START at 0.6 ns; front end 2 dropped, so every schematic stage
  keeps its transistor sample. One run took 48 CPU seconds against 87 at
  typical (sample 1); the stage delays of front end 1 moved by 0.10 ps rms
  (0.41 ps at most), since its mismatch draws come first in the netlist and
  stay the same. The model DNL at cold reached 0.969 LSB (sample 14, twelve
  samples above 0.6 LSB), so it misses the model DNL row that the design
  meets today, and is not adopted.
- 5: the same stage deck with front end 2 in a deck of its own (the twins
  deck), so the twin classes keep their mean of two and their paired sigma.
  Front end 2's mismatch draws then differ from those of the single deck.
  The model DNL at cold was 0.816 LSB at worst (sample 13, six samples above
  0.6 LSB), and the agreement 0.28%. The CPU time of the two decks at cold
  (sample 13, one at a time) was 44 and 15 seconds against 76 for the single
  deck, a cut of 22%, about 25 CPU minutes over the 88 runs. It has not
  been run at typical, slow and fast, nor in CI, so it is kept off the main
  line.

Attempt 6 is adopted. The model bench no longer runs its stage deck under
each sample's mismatch. It runs the stage deck (front end 1 of attempt 4,
from the operating point) and the arbiter deck once a corner without mismatch,
for the means, and under eight fixed characterisation seeds (101 to 108), for
the sigmas, as the specification describes the model: each segment's delays
drawn from normal distributions whose means and sigmas come from the corner
and mismatch runs. The records are kept under a digest of the corner's header
and of every source that they depend on, and each is made by the first run of
the corner that reaches it; the other runs wait for it. A sigma is the spread
of a group's stages about their own delays without mismatch, pooled over the
eight seeds: start segments by MIM and receiver (the delta that their delay
carries), stop segments by receiver. A run without a seed draws with every
sigma zero, so its model is the circuit without mismatch, which the
model_agreement row compares with the lines bench.

The model bench at each corner (signoff sim of the model bench, 20 samples
and the nominal run, working tree of 9401eef with this change) gave the
following figures; the cold run took 712 CPU seconds for its 21 runs, against
about 1,850 before (a quarter of the model bench's 123.7 CPU minutes in the
CI run of 5e7d2a6).

======  ===============  ===============  ==========  =========
Corner  model DNL worst  model INL worst  nominal     agreement
======  ===============  ===============  ==========  =========
typ     0.649 LSB (13)   0.536 LSB (13)   0.259 LSB   0.23%
slow    0.674 LSB (4)    0.672 LSB (19)   0.356 LSB   0.20%
cold    0.899 LSB (1)    0.874 LSB (1)    0.478 LSB   0.09%
fast    0.835 LSB (5)    0.759 LSB (5)    0.478 LSB   0.33%
======  ===============  ===============  ==========  =========

No sample misses a code. The model DNL row holds at every corner, at cold by
0.001 LSB. Before, the instances of the model took the means of the sample's
own transistors, and the worst at cold was 0.875 LSB (sample 14); the same
records with the sigma pooled over the five groups of the previous bench
(drawn, line 0, line 1, line 2, long) gave 0.860 LSB. The grouping by MIM is
kept, because the sigma of a start segment grows with the MIM that sets its
delay: at cold the start TAP delay's sigma is 0.79 ps for the 40 ps MIM,
1.94 ps for line 2's 160 ps MIM and 2.83 ps for the 320 ps MIM of lines 3
and 4, where the five groups gave 2.48 ps to line 3's first stage and line 4
alike. The transistor lines at cold reach 1.08 LSB in one of the 20 samples
(datasheet, section 7.1), so the model row's margin is the design's, and it
rests on the linearity of the lines (section 4.2).

The clean-clone CI run of attempt 6 alone (747672c) still took 184 CPU
minutes by GNU time, flow included: the model bench fell to about 53, but
the lines deck ran 17 times in all (lines bench, its fault, the model bench
and its fault), and the decks ran about a third slower than at the run of
5e7d2a6. Attempt 7 took four of those lines runs away.

Attempt 7 is adopted with it. The model bench's run without mismatch at a
corner compares the model with the lines deck at that corner, which the lines
bench runs too. The lines bench's measurement now keeps its code width under a
digest of the corner and of every source of the lines deck, and the model
bench reads it there; where it is not there yet (the lines bench has not run,
or a planted-fault run holds the model bench alone), the model bench runs the
deck itself and keeps the figure. At typical (signoff sim of the lines bench,
then of the model bench without samples) the model read 19.5024 ps from the
lines bench's run, and the agreement stayed at 0.227%. It saves four runs of
the lines deck, about 10 CPU minutes.

A line-common part of the mismatch, which a per-stage draw would leave out,
was looked for in the cold records: the sigma of a line's mean stage deviation
over the eight seeds is 0.27 ps on line 0's start side against 0.26 ps for
independent stages, and on no line and side of lines 0 to 2 more than
0.05 ps above the independent figure, so the rail switches add no common part
that the model misses.

The clean-clone CI run of 3da9370 (attempts 6 and 7, 8 cores) took 2381 s of
wall time, and GNU time gave 156 CPU minutes for the whole sign-off (9,329 s
user and 54 s system), the stock flow (13.2 minutes), extraction and faults
included, within the 170 that a two-core machine allows; the run of 884837d
before it, with the same decks, gave 166. The share of each bench, summed
from its run folders' first and last file times (each run one thread, eight
at a time; the model bench from its ngspice folders, since its sample runs
wait for the corner records, and without its Verilator runs of about a
second each), is given in the following table.

=============================================  ====  ===========  =====
Bench                                          Runs  CPU minutes  Share
=============================================  ====  ===========  =====
conversions                                    4     43.3         28%
model (36 stage and 36 arbiter runs)           84    38.8         25%
model under the model-moving fault             4     13.4         9%
flow                                           1     13.2         9%
lines (four corners and ff, 1.08 V, 105 C)     5     11.9         8%
lines under the MIM row fault                  4     9.3          6%
segment40                                      120   8.7          6%
readout                                        2     7.6          5%
segment320                                     120   2.5          2%
encoder, edge_buffer, reset_driver             12    3.9          3%
logic, with its fault                          2     0.6          0%
=============================================  ====  ===========  =====

The folders sum to 153 minutes. The same decks ran slower on this machine
than at the CI run of 5e7d2a6: the lines deck at typical took 152 s in this
run against about 124 s a run then, and 140 s alone on the idle machine. The
CI run of 5e7d2a6 took 2399 s of wall time and 222 CPU minutes, of which the
model bench took 123.7 and its fault run 12.2. Against
it, no row's worst figure moved outside the model bench: the model rows are
drawn anew (model DNL 0.649, 0.674, 0.899 and 0.835 LSB at typ, slow, cold and
fast, against 0.53, 0.73, 0.88 and 0.78; INL 0.874 LSB at worst, at cold;
agreement 0.33% at worst, at fast).

What is left: the budget holds with 14 CPU minutes to spare (4 in the run of
884837d) on days when the machine runs the decks 20 to 30% slower than at
the run of 5e7d2a6, so the margin depends on the machine. The conversions bench is now the largest share
(about 11 minutes a corner at the tolerance of 1e-3); its trapezoidal run
moved codes and is not adopted.

Attempt 8 removed the records of attempts 6 and 7 (note 2.32): the model bench
runs once a corner and reads nothing that another run wrote, and the lines
bench runs the model's stage and arbiter decks and one instance beside its
own deck, about 70 CPU seconds a run. The clean-clone CI run of 9ed600e (two
stop lines, 8 cores, with the same circuits and figures as the run of
d22761d) took 1897 s of wall time, and GNU time gave 173 CPU minutes for the
whole sign-off (10,323 s user and 65 s system), the section's configuration
and the stock flow included, over the 170 that a two-core machine allows. The
share of each bench, summed from its run folders' first and last file times
as before, is given in the following table.

=============================================  ====  ===========  =====
Bench                                          Runs  CPU minutes  Share
=============================================  ====  ===========  =====
model (stage, copy and arbiter decks, 20       4     52.2         30%
instances a corner)
conversions                                    4     37.5         22%
lines, with the agreement                      5     19.0         11%
lines under the MIM row fault                  4     13.7         8%
lines under the model-moving fault             4     13.6         8%
segment40                                      120   10.2         6%
flow                                           1     9.1          5%
readout                                        2     6.0          3%
late                                           4     5.5          3%
segment320                                     120   2.5          1%
encoder, edge_buffer, reset_driver             12    2.6          2%
logic, with its fault; the section             4     0.6          0%
=============================================  ====  ===========  =====

The folders sum to 173 minutes. Against the run of 3da9370 the model bench
is 13.4 minutes larger (its copies of the sparse classes, and the extracted
section in every stage deck), the two circuit faults now both run the lines
bench (27 minutes against 9.3 and 13.4), and the late bench is new. The
sign-off is 3 CPU minutes over its budget, and the item stands on the pending
list. The levers are the stage deck, which 49 runs of a sign-off simulate (36
in the model bench and 13 beside the lines deck), and the conversions bench.

The version of note 2.36, which takes every threshold at the latch outputs,
is no attempt on this budget but moves it. Its last clean-clone CI run
(25f7552, 8 cores, 2341 s of wall time) took 225 CPU minutes for the sign-off
by GNU time (13,454 s user and 74 s system). The benches that did not change
ran close to their speed in the run of 9ed600e (conversions 39.3 minutes
against 37.5, segment40 10.5 against 10.2), so about 50 of the 52 minutes
more are this version's: the thresholds bench (its lines deck and four
conversions at 1e-4), the stage deck's second run with STOP alone and the
parity gates beside each of the 13 lines runs and in the model bench, and
the late bench's third conversion. A run of e9cb1d5 on an earlier, slower
day took 237 minutes (conversions 47.9). The share of each bench, summed
from its run folders' first and last file times as before, is given in the
following table.

=============================================  ====  ===========  =====
Bench                                          Runs  CPU minutes  Share
=============================================  ====  ===========  =====
model (stage, copy and arbiter decks, 20       4     65.2         29%
instances a corner)
conversions                                    4     39.3         18%
lines, with the agreement                      5     26.6         12%
lines under the model-moving fault             4     19.8         9%
lines under the MIM row fault                  4     19.5         9%
thresholds                                     1     11.1         5%
segment40                                      120   10.5         5%
flow                                           1     10.3         5%
late                                           4     8.8          4%
readout                                        2     6.4          3%
segment320                                     120   3.1          1%
encoder, edge_buffer, reset_driver             12    3.4          2%
logic, with its fault                          2     0.4          0%
=============================================  ====  ===========  =====

The folders sum to 224.5 minutes. The sign-off stays over its budget and the
item stands on the pending list. The lines deck with its agreement (13 runs,
66 minutes with the two circuit faults) and the model bench are the levers:
the model's stage deck and its second run with STOP alone are simulated 17
times beside the lines, and the thresholds bench runs the lines deck once
more.

The segment of note 2.37 and the row at ff, 1.32 V, 105 C (code_width_ff_high)
add a sixth lines run. The clean-clone CI run of 07fa1aa (8 cores, 2276 s of
wall time) took 219 CPU minutes for the sign-off by GNU time (13,059 s user
and 67 s system). The run folders give the following shares, which sum to
208 minutes; the stock flow and the logic bench, whose folders hold no
simulation, take the remainder of about 11 minutes.

=============================================  ====  ===========  =====
Bench                                          Runs  CPU minutes  Share
=============================================  ====  ===========  =====
model (stage, copy and arbiter decks, 20       4     58.5         27%
instances a corner)
conversions                                    4     38.6         18%
lines, with the agreement                      6     30.5         14%
lines under the model-moving fault             4     20.0         9%
lines under the MIM row fault                  4     19.9         9%
segment40                                      120   11.0         5%
flow and logic (remainder)                     2     10.8         5%
thresholds                                     1     10.0         5%
late                                           4     7.6          3%
readout                                        2     5.9          3%
segment320                                     120   3.0          1%
encoder, edge_buffer, reset_driver             12    3.0          1%
=============================================  ====  ===========  =====

The sign-off stays over its budget, and the item stands on the pending list.

5. Code width over the corners
==============================

The mean code width from the lines bench (extracted section, the segment of
note 2.37, the MIMs of section 4.2, attempt 14, thresholds at the latch
outputs; signoff sim of the lines bench on this version) is given in the
following table, at the four corners and at the two ff points at 105 C,
against the design target of a spread of at most 2.3.

==================  ==========  ========  ========  ===========
Point               Code width  DNL       INL       Spacing
==================  ==========  ========  ========  ===========
typ                 20.53 ps    0.24 LSB  0.24 LSB  15.63 ps
slow                30.79 ps    0.36 LSB  0.36 LSB  20.09 ps
cold                31.47 ps    0.36 LSB  0.31 LSB  20.59 ps
fast                13.64 ps    0.50 LSB  0.48 LSB   7.04 ps
ff, 1.08 V, 105 C   16.45 ps    0.29 LSB  0.29 LSB  12.31 ps
ff, 1.32 V, 105 C   13.66 ps    0.50 LSB  0.50 LSB   6.78 ps
==================  ==========  ========  ========  ===========

The spread from fast to cold is 2.31, just above the 2.3 target, and the code
width holds 13 to 32 ps at the six points run. The rsil quarter offsets the
trip point's fall with temperature, and the wider driver cuts its share of
the stage's resistance from about 16% to 11%; the receiver's slope term still
scales with the transistors.
