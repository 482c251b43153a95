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
made them. Every figure here is from the schematic netlists (xschem leaf cells
with estimated wire loads, hand-written SPICE above them); nothing has been
drawn or extracted yet.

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
-----------------------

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
---------------

Two benches failed for reasons of their own, not of the circuit. The power
measure of the conversions bench was a netlist .meas with a param
expression; ngspice in batch mode evaluates netlist measures a second time
after a .control run, and the param measure failed there, so power_mw had no
value. The bench now measures power in its .control block. In the readout
bench, START and CLK left their sources together, but the heavier CLK pin rose
7 ps after START, which placed each conversion in the period before. START
now leaves its source 20 ps after CLK.

3. Code width over the corners
==============================

The mean code width from the lines bench at the four corners is given in the
following table, against the design target of a spread of at most 2.3.

======  =============  =================
Corner  Code width     Source
======  =============  =================
typ     19.89 ps       lines, schematic
slow    28.69 ps       lines, schematic
cold    29.73 ps       lines, schematic
fast    14.17 ps       lines, schematic
======  =============  =================

The spread from fast to cold is 2.10, within the 2.3 target and the 13 to
32 ps of the specification at every corner.
