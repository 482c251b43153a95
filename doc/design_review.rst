.. ------------------------------------------------------------------------------
.. design_review.rst     findings against the gadvin plan
.. ------------------------------------------------------------------------------

=================================
gadvin design review findings
=================================

1. Scope
========

The plan of the macro was reviewed against the specification before design
work began, by working concrete cases through it at the worst corner with real
loads. A second reading of the plan added two cases (findings 12 and 13). The
review of the first transistor core added findings 14 to 18, and the changed
plan of the segment, arbiter and line reset (section 3) was reviewed again
from the specification and that plan alone, which added findings 19 to 23.
The review of the core that met both sigma rows added findings 24 to 27, and
the changed plan for energy, line ends and the reset hold was reviewed from
the specification and that plan alone, which added findings 28 to 34.
The review of the transistor linearity added findings 35 to 38, and the
review of the second line organisation (two stop lines, the model drawn in one
run a corner) added findings 39 to 44, which are findings 17 to 22 of the
shared design review. Direct conversions beside two thresholds added
finding 45, and the code width at ff, 1.32 V, 105 C finding 46.
Each finding below names the test or run that covers it. Where that part is
not built yet, or the row is open, the finding stands on the pending list
(``signoff/pending``).

2. Findings
===========

The findings, their severity, the fix taken and the covering test are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A bare MIM-loaded inverter spreads 2.83 in stage delta from fast to
       slow, against the 2.46 that a 13 to 32 ps code width allows.
     - serious
     - Each segment's first inverter drives its node through a kit rppd
       resistor of about 3 kohm, the same in start and stop segments, with
       the MIM at the far end. Typical is centred near 19.9 ps.
     - lines bench, code_width row at all four corners
   * - 2
     - With RB a delayed CLK, a short STOP pulse ended before the arm latch
       held it, and a -40 ps conversion read a valid 31.
     - serious
     - Input inverter and reset-dominant NAND arm latch in each edge buffer.
       RB is a low pulse from the capture clock.
     - readout bench with 0.3 ns input pulses at -40 ps and mid-scale
       (readout row)
   * - 3
     - Slow-corner timing rested on minimum-length stages, and the falling
       deltas of the reset were not budgeted.
     - serious
     - Stop stages are budgeted per stage, rising and falling deltas alike,
       against the timing table of the conversion cycle.
     - readout bench at slow and cold (readout and reset_time rows)
   * - 4
     - An arbiter's load on the line depended on which edge won, which
       shifts threshold 15 against 16 by up to 0.8 LSB.
     - serious
     - Identical two-inverter input stages in the arbiter. The lines bench
       launches both ways and prints the shift.
     - lines bench (win_shift_ps)
   * - 5
     - MIM plate and via parasitics appear only after extraction, in stages
       1 to 8 of line 0, and move threshold 15 toward 16.
     - serious
     - The segment schematics carry the MIM landing as an estimated wire load.
       The drawn stage is to be compared with the schematic stage and
       re-centred once the section is drawn.
     - lines bench (min_spacing_ps) on the extracted section; the section's
       own row in signoff/line40_section.toml
   * - 6
     - The capture clock was inverted twice, so the flops captured after the
       lines had reset and every conversion read 0.
     - serious
     - CLKB comes from the reset driver alone and feeds the flops directly.
     - conversions bench (function_typ row)
   * - 7
     - Absolute mismatch targets met at typical do not hold at slow, where
       stage delays grow by 1.5 to 1.7.
     - serious
     - Sigma targets are set at slow and cold.
     - segment40_sigma and segment320_sigma rows at four corners
   * - 8
     - One unresolved Gray bit ahead of the xor chain could move every binary
       bit.
     - minor
     - The flops capture the Gray bits, and Gray-to-binary follows them.
     - encoding proof; readout bench at 320 ps
   * - 9
     - TEST_EN gated the bin clock unsynchronised and could give a runt clock.
     - minor
     - TEST_EN passes two flops before it enables the bins. Each bin has a
       latch-based clock gate (the kit's sg13g2_lgcp_1 in synthesis) whose
       enable comes from flops on the free CLK.
     - logic bench, with TEST_EN toggled during conversions and gated-clock
       edges counted (logic_bench row); flow setup and hold rows
   * - 10
     - The fault that must move a model figure was missing from the CI time
       budget.
     - minor
     - The budget counts it. The fault is aimed at the agreement row, which
       runs once a corner, not at the 80-run mismatch rows.
     - planted fault on model_agreement; CI CPU time, recorded with each
       landing
   * - 11
     - The encoding proof had no test.
     - minor
     - An Icarus test runs the 32 ideal and 30 swapped states on the
       equations and on the kit-cell netlist.
     - encoding proof (``tests/encoding/run.sh``) in CI
   * - 12
     - An RB pulse released after the next START holds that START's arm
       latch, so it launches late and the code reads low. An expected code
       taken from the tap crossings carries the same error, and a reset
       margin that looks only at the lines passes.
     - serious
     - The readout measure takes its expected code from the interval at the
       macro's pins and thresholds timed from the line inputs, with the edge
       buffers of the first conversion, which a late launch does not move. reset_margin_ns ends at the latest of the
       RB rise, the lines idle and the arbiters idle. The case does not
       hold for the reset driver as built: RB rises 8.3 ns after the CLK edge
       at cold (reset_driver bench), 1.7 ns ahead of the next START.
     - readout bench (readout and reset_time rows); reset_release row
   * - 13
     - A 25 ps skew in one line's START path swaps thresholds 16 and 17, and
       neither code width, the function bench nor the model sees it.
     - serious
     - A binding project row holds min_spacing_ps, the signed smallest
       spacing of neighbouring thresholds, at no less than 10 ps at every
       corner. The row is met at typical, slow and cold and open at fast
       (design notes, sections 2.4 and 4.2), on the lines bench with the
       extracted section in line 0.
     - lines bench (threshold_spacing row)
   * - 14
     - Systematic INL from the arbiter input skew: a start segment's output
       edge followed the RC ramp of its MIM, and the arbiter turned it into a
       skew of 28 ps at typical and 50 ps at cold on the 320 and 640 ps
       stages; threshold 24 lay 0.75 LSB off the line at cold before any
       mismatch.
     - serious
     - The segment now starts with its resistor, driven by the previous
       stage's driver, and the arbiter takes the receiver output (TAP), so
       every arbiter and every next stage sees a buffered edge. The skew at
       the latch inputs is 0.1 to 6 ps at every corner.
     - lines bench, threshold_spacing, systematic_dnl and systematic_inl
       rows at every corner (threshold_spacing and systematic_dnl are open,
       design notes section 4.2)
   * - 15
     - Parallel lines add each line's accumulated error, so the widest code
       width has a sigma of about 4.7 times the stage sigma.
     - serious
     - Stage sigma cut at its cause: devices split into separate instances,
       a receiver sized for its trip point, a 39 um2 rppd.
     - segment40_sigma and segment320_sigma rows at every corner; the
       model rows (model_missing_codes, model_dnl, model_inl) at every corner
   * - 16
     - The four inverters held 95% of the stage variance; the kit's 2 nm
       length error is drawn once per instance.
     - serious
     - Eight separate receiver and driver instances per segment; the sigma
       budget of the design as it lands is in the design notes, section 3.
     - segment40_sigma, segment320_sigma
   * - 17
     - The reset rippled down the lines and left 0.16 ns of margin at cold.
     - serious
     - Parallel line reset: RL clears every MIM node and opens the drivers'
       rail at once.
     - readout bench, reset_time row at slow and cold (1.31 ns at cold)
   * - 18
     - The edge buffers' START-STOP skew (2.4 ps sigma at typical) shifts
       every threshold alike.
     - minor
     - The model draws a START and a STOP buffer delay common to the five
       lines, and a small branch delay for each line, from the model bench's
       two pairs of edge buffers.
     - model rows at every corner
   * - 19
     - The reset pulled each MIM node low against the previous stage's high
       OUT through the rppd; at 105 C the line could stay all high, and the
       fight drew 3.26 mW at typical.
     - serious
     - The drivers of a line take their source from a rail that RL opens, so
       no stage drives its resistor during the reset; X is then emptied by a
       2 um switch.
     - readout bench (reset_time at slow and cold); conversions bench
       (power, open)
   * - 20
     - One shared 64 um buffer stage drove the five first resistors, so the
       first stages did not track the later ones over corners.
     - serious
     - The edge buffer ends in one copy of the segment driver for each line
       and the dummy.
     - lines bench, threshold_spacing and systematic rows at every corner
   * - 21
     - Power above 1.5 mW from the switched capacitance of 72 segments.
     - serious
     - Reset fight removed (finding 19). The row is still open at 2.12 mW.
     - conversions bench, power row (open, design notes section 4)
   * - 22
     - The 320 ps stage sigma rests on the receiver trip point on a slow
       ramp, estimated at 4.2 ps at cold.
     - serious
     - Lines 3 and 4 take a receiver of 8 x 1.5 um / 0.45 um.
     - segment320_sigma row at every corner
   * - 23
     - A receiver trip that follows the nmos threshold moves the code width
       over corners; residual voltage on a large MIM after reset.
     - minor
     - The balanced receiver was simulated and tracked the lines worse over
       corners than the skewed one, so the skewed one stays (design notes,
       section 2.13). The X switch empties the largest MIM in about 0.2 ns
       of a reset pulse of 1.9 ns.
     - lines bench, code_width at every corner; crossings record
   * - 24
     - The segment sized for matching draws 21.5 pJ a conversion at typical
       (2.14 mW against 1.5 mW); the five lines take 15.5 pJ of it, and
       8.5 pJ flow while the lines reset.
     - serious
     - The energy is split by block (design notes, note 2.24). Eight
       attempts on the receivers, line ends, rails, arbiter and driver each
       cost a sigma, code-width or linearity figure (design notes, section
       4.1), so none is adopted; the row stays open at 2.14 mW with what is
       left, a shared stop line and a receiver that drives a light node.
     - conversions bench, power row at typical (open); make power-budget
   * - 25
     - One sign-off run simulates about 250 CPU minutes, so a machine of two
       cores needs more than its 120 minutes.
     - serious
     - Decks stop once the last edge that they read has passed, save only
       the taps that they measure, and the conversions deck takes a 100 ps
       step limit (design notes, note 2.27). The model's sweep and histogram
       run in Verilator, the arbiter, segment and section decks start from
       the operating point, and the readout takes the conversions bench's
       tolerance (design notes, section 4.5). The model bench runs its
       stage and arbiter decks once a corner, without mismatch and under
       eight characterisation seeds, and reads the lines bench's code width
       for its agreement. The clean-clone run of 3da9370 took 156 CPU
       minutes, the model bench 38.8 of them.
     - the CPU time that .ci/run prints for the sign-off, and the design
       notes, section 4.5
   * - 26
     - The configuration selects KLU, and ngspice refuses .noise with KLU, so
       the jitter bench stopped and no command repeated the datasheet's
       jitter table.
     - minor
     - The jitter deck selects the default solver before its analyses.
     - make jitter (jitter bench, typical), datasheet section 8
   * - 27
     - RST released between START and the capture, with both inputs still
       high: both lines launch at the release, and the period reads VALID
       with code 0 at typical.
     - serious
     - A NAND latch in the reset driver, set by RST and cleared by the next
       reset pulse, holds RB low until that pulse ends.
     - conversions bench, row rst_interrupt at every corner; reset_driver
       bench, rb_hold_ok
   * - 28
     - The planned energy changes add up to 16.6 pJ (schematic) or 17.0 pJ
       (extracted), 1.6 to 2.0 pJ above the 15 pJ of the power row.
     - serious
     - None within the plan. A stop line shared by the five lines is the
       lever left; the row stays open (design notes, section 4.1).
     - conversions bench, power row (open)
   * - 29
     - Line 0's start dummy stays a whole segment for DONE while its stop
       dummy is light, so T31 moves by more than 1 LSB at every corner in a
       stand-in deck.
     - serious
     - Taken into attempts 11 to 13: line 0 kept a whole dummy stage on both
       sides. No light end is adopted.
     - lines bench, systematic_dnl, systematic_inl and threshold_spacing at
       every corner
   * - 30
     - A light end takes the receiver output and its load away from behind
       the last stage, which moved the last stop stage by 3 ps in a stand-in
       deck.
     - serious
     - The light end of attempt 10 kept the rppd and the receiver gates on
       both sides. With the landed MIMs the lines bench moved no DNL or INL
       by more than 0.03 LSB, but the spacing at fast fell from 8.36 to
       8.06 ps, so no light end is adopted (design notes, section 4.1).
     - lines bench at the four corners and at ff, 1.08 V, 105 C
   * - 31
     - A halved arbiter input pull-up raises the arbiter offset sigma at
       cold from 1.2 to 1.6 ps.
     - minor
     - The arbiter is kept as it was; halving its latch alone doubled the
       input skew of lines 2 and 3 at slow (attempt 8).
     - model bench, arbiter offsets
   * - 32
     - Changes 1 and 4 alter the receivers and arbiters of the drawn
       section, and a line 0 that mixed old drawn and new schematic stages
       would build up more than 1 LSB by T31.
     - minor
     - In attempt 13 the section was drawn again with the new receivers and
       MIMs and passed DRC and LVS; the attempt is not adopted, so the landed
       section stands.
     - line40_section configuration; lines bench with the extracted section
   * - 33
     - With the reset hold, the period in which RST falls reads no VALID, and
       so does the next one when RST falls after the capture.
     - minor
     - Stated in the datasheet. The benches release RST 1 ns after a CLK
       rising edge and convert from the next period on.
     - conversions bench, rst_interrupt and function rows
   * - 34
     - START at 0.5 ns with a 50% launch clock falls at 5.5 ns and a STOP
       1.05 ns later at 6.55 ns, after the 6.2 ns that the reset_release
       row asks of RB.
     - minor
     - A row reset_after_inputs asks RB to rise at 6.6 ns or later; it rises
       at 6.98 ns at fast.
     - reset_driver bench, reset_after_inputs at every corner
   * - 35
     - At ff, 1.08 V, 105 C, inside the specification's ranges and none of
       the four corners, the lines leave a systematic DNL of 0.83 LSB and
       two thresholds 2.76 ps apart.
     - serious
     - Rows threshold_spacing_ff_low and systematic_dnl_ff_low on the fast
       corner at 1.08 V and 105 C. Not mended in this version; both stand on
       the pending list.
     - lines bench at fast, 1.08 V, 105 C in the sign-off run
   * - 36
     - Over the model's 20 fixed seeds at cold, one transistor sample swaps
       thresholds 28 and 29, a missing code that the model keeps apart.
     - serious
     - make lines-mc runs the lines bench and the model over 20 fixed seeds
       at cold, slow and ff, 1.08 V, 105 C and records every sample; the
       model's instances are drawn from the corner's means and sigmas, and
       none of the 20 at cold misses a code. On the previous segment no
       transistor sample of that run swaps a pair; a whole-core sample at
       cold swaps thresholds 28 and 29 (datasheet, section 7.1). Not mended
       in this version; it stands on the pending list.
     - make lines-mc; the whole-core sample is a run outside the project's
       benches (datasheet, section 7.1)
   * - 37
     - The transistor code-width sigma grows along the scale, and the widest
       codes sit where the systematic DNL is largest.
     - serious
     - The same run compares the model's width sigma with the transistors'
       on the ten widest codes at cold.
     - make lines-mc (datasheet, section 7)
   * - 38
     - Proposed cause of the long stages' tracking error: a receiver lag
       that is a larger part of the 40 ps stage and moves with the corner.
     - minor
     - Measured: the lag grows with the MIM and is 30 to 40% of every
       line's delta, so the premise does not hold as stated; the ratios
       follow the receiver's trip point as a part of the supply (design
       notes, note 2.28). No change made.
     - make receiver-lag, at the four corners and at ff, 1.08 V, 105 C

   * - 39
     - Stop line A's stages 1 to 8 are the drawn section, so T30 of line 1
       compares eight extracted stop stages with eight schematic start
       stages, and a difference of the two wire models adds up along the
       line (shared design review, finding 17).
     - serious
     - The column of stages 1 to 8 of lines 1 and 2 takes its wire loads
       from the section's extraction, as fixed capacitors (``vdl_start_col``,
       design notes, note 2.31), and the 13 MIM classes were fitted on the
       lines bench with the extracted section in place. The column is not
       drawn. The linearity figures after three fits are in the design notes,
       section 4.2: the largest DNL is 0.48 LSB and the smallest spacing
       7.29 ps at fast, against 0.41 LSB and 8.36 ps on the five stop lines,
       and 0.42 LSB with 9.04 ps at ff, 1.08 V, 105 C against 0.83 LSB and
       2.76 ps; the INL holds at 0.46 LSB. Both rows stay open. These
       figures took the thresholds at the latch inputs (finding 45).
     - lines bench at the four corners and at ff, 1.08 V, 105 C in the
       sign-off run, with the shift of T26, T28 and T30 against the
       all-schematic stop line printed
   * - 40
     - Model sigmas of sparse classes rested on 8 to 16 draws (shared design
       review, finding 18).
     - serious
     - Repeated copies of line 4's stage and of the first and second stages
       of each line in the characterisation decks; the model bench prints each
       class's draw count beside its sigma and fails on fewer than 30.
     - model bench at the four corners in the sign-off run (printed counts);
       make lines-mc for the width sigma against the transistors, run on
       b37817d (lines_mc:model_width_sigma on the pending list)
   * - 41
     - No bench started a conversion later than 0.2 ns after the CLK edge;
       with three arbiter inputs on each stop tap, line 0's last decision
       and G0 near the 5 ns capture could read 30 for full scale (shared
       design review, finding 19).
     - serious
     - A late bench: START 0.5 ns after the edge, STOP 1050 ps later, 5 ns
       input pulses, then a mid-scale conversion that must read its own code.
       It prints the capture slack of line 0's last decision: 0.99 ns at
       slow and 0.89 ns at cold (2.07 ns at typical, 2.77 ns at fast), with
       both conversions read right at every corner.
     - late bench, late_conversion row at the four corners
   * - 42
     - The plan's CI table gave its first estimate beside the budget (shared
       design review, finding 20).
     - minor
     - The CI time is measured by GNU time over the sign-off in every
       clean-clone CI run, with the share of each bench (design notes,
       section 4.5).
     - the clean-clone CI run of 9ed600e: 173 CPU minutes for the sign-off,
       over the 170 allowed; the item stands on the pending list
   * - 43
     - A 50% launch clock with START at 0.5 ns and a 1050 ps interval leaves
       STOP high until 6.55 ns, close to RB rising at the fast corner
       (shared design review, finding 21).
     - minor
     - RB stays low until 6.6 ns or later (reset_after_inputs row, 6.98 ns at
       fast), and the late conversion is followed by a mid-scale conversion
       at every corner.
     - reset_driver bench, reset_after_inputs row; late bench at the four
       corners
   * - 44
     - The model bench's runs waited for corner records under build/model and
       read the code width that the lines bench kept there, so a figure
       depended on which run came first (shared design review, finding 22).
     - serious
     - The model rows carry no samples; the model bench runs once a corner
       and keeps nothing for a later run; the lines bench prints the
       agreement beside its own run; make model-sim builds the testbenches
       (design notes, note 2.32).
     - the test that makes the corner's records in two empty folders and
       compares them (test_records_do_not_depend_on_the_folder), and the fault that moves one stage
       of line 0 to line 1's MIM, caught on the lines bench by the
       model_agreement row
   * - 45
     - Thresholds at the latch inputs sat up to 5 ps early on lines 2 to 4.
     - serious
     - Thresholds and model latch delays taken at Q and QB, each side alone.
     - thresholds bench, threshold_conversions row
   * - 46
     - Code width 12.89 ps at ff, 1.32 V, 105 C.
     - minor
     - Rsil quarter offsets the trip point's temperature fall; 8 x 1.88u
       drivers; MIMs refitted.
     - lines bench, code_width_ff_high row
