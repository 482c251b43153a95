<!-- ------------------------------------------------------------------------------
     README.md     gadvin 5-bit Vernier TDC macro
     ------------------------------------------------------------------------------ -->

# gadvin

gadvin is a 5-bit time-to-digital converter macro in IHP SG13G2 for a
processor's timing-margin monitor. It measures the interval from a launch
edge (START) to the edge returning from a replica critical path (STOP) at a
nominal 20 ps a code over 620 ps, at 100 MS/s, untrimmed. It uses sg13_lv
devices only, from 1.08 to 1.32 V and -20 to 105 C.

Five parallel Vernier delay lines of binary-weighted resolution (40, 80, 160,
320 and 640 ps a segment, set only by a cap_cmim load on each start segment)
each give one Gray bit. Every line's first segment has half its resolution, so
exactly one line fires at each code step. The start lines run against two stop
lines: stop line A (16 stages) serves lines 0 to 2 and stop line B (2 stages)
serves lines 3 and 4, and every start and stop tap of a group carries the same
number of arbiter inputs, dummies where a line has no stage. A segment is a
resistor driven by the previous stage (a kit rppd and, for a quarter of it,
two rsil, whose rise with temperature offsets the receiver's falling trip
point), the MIM node behind it, a receiver whose output feeds the stage's
arbiters, and a driver for the next resistor; start and stop segments differ
only by the MIM. An active-high line reset (RL) clears
every MIM node and opens the drivers' rail at once, so the lines do not reset
as a ripple.
The Gray bits are captured on the falling CLK edge and converted to binary
after the flops. A code-density test mode for production test bins the
conversions into 32 saturating 16-bit counters and shifts them out on SOUT.
The datasheet is `doc/datasheet.rst`.

## 1. Block diagram

The blocks of the macro and their connections are shown below.

```
        +---------+  start   +--------------------------------+  T(31)  +--------+ G(5) +--------+ GQ,VALID +--------+ CODE[4:0]
START ->| edge    |--------->| line 0  40 ps  16 stages       |-------->| parity |----->| output |--------->| gray   |---------->
        | buffer  |   (x5)   | line 1  80 ps   8 stages       |         | gates  |      | flops  |          | to     |
STOP  ->| edge    |--------->| line 2 160 ps   4 stages       |         +--------+      +--------+          | binary |
        | buffer  |   stop   | line 3 320 ps   2 stages       |                          ^    ^            +--------+
        +---------+          | line 4 640 ps   1 stage        |--- DONE (end of line 0) -+    |  VALID --------------->
             ^ RB            +--------------------------------+                               | CLKB, RSTB
CLK ---------+-----------------+ reset driver +-----------------------------------------------+
RST ---------------------------+              |                                          CODE, VALID
TEST_EN, SCLK ------------------------------------------------------------> test-mode logic (32 x 16 bins) --> SOUT
```

Leaf cells (edge_buffer, segment_start, segment_stop, arbiter, arbiter_dummy,
reset_driver) and the drawn section (line40_section) are xschem schematics in
`cells/`. The levels above them are hand-written SPICE in `spice/`, with the
kit's sg13g2 standard cells for the parity gates, the flops and the
Gray-to-binary gates, simulated as transistors. Stages 1 to 8 of line 0 and of
stop line A, with their arbiters, dummy inputs and a dummy stage at each end,
are drawn by the Magic Tcl script `layout/line40_section.tcl`; every bench
that holds them simulates their capacitance-only extraction. The stop taps of
the section are ports to the arbiters of lines 1 and 2, whose start stages 1
to 8 carry wire loads taken from the section's extraction. The layout is
signed off on its own by `signoff/line40_section.toml` (DRC, LVS, extraction
and one row).

The test-mode logic `rtl/gadvin_test.sv` is synthesisable SystemVerilog, taken
through the kit's stock OpenROAD flow by `flow/run.sh`. The timed model
`model/gadvin_model.sv` has the ports of the core. Its model bench runs once a
corner. It measures every stage of the five lines and two stop lines, the edge
buffers and the arbiters on transistors, each latch delay from a TAP to the
fall of its own latch node with its side arriving alone, without mismatch for
the means and under eight fixed characterisation seeds for the sigmas (start
segments grouped by MIM and receiver, stop segments by receiver; sparse
classes have repeated copies, so that each has at least 30 draws). It then
draws 20 model instances with fixed seeds and runs each in Verilator, for a
direct sweep and for 65,536 conversions through the test-mode logic, and
prints the worst instance's figures. Each stop line's stage delays are drawn
once and shared by every line that reads the tap. `make model-sim` builds the
two testbenches before the sign-off, and the bench fails when a binary is
missing or older than its sources. No bench reads what another run wrote. The
lines bench compares the model without mismatch with its own lines deck,
beside its own run.

## 2. Results

The rows of the specification and the project's own rows are listed below
with their worst figure over the corners that each row names, from
`signoff sim` of each bench on this version; the CI run on a clean clone
(`signoff run signoff/gadvin.toml` in `.ci/run` at commit 07fa1aa, 2276 s of
wall time on 8 cores, 219 CPU minutes for the sign-off) gave the same
figures. Stages 1 to 8 of line 0 and
of stop line A are simulated from their extracted layout in every bench that
holds them; the rest is schematic. Model rows are the worst of 20 model
instances at each corner, drawn with fixed seeds in one run of the model
bench a corner.

| Row                      | Bench, figure                   | Limit        | Worst           | Status |
|--------------------------|---------------------------------|--------------|-----------------|--------|
| function_typ             | conversions, function_errors    | 0            | 0 (typ)         | met |
| function                 | conversions, function_errors    | 0            | 0               | met |
| power                    | conversions, power_mw           | 1.5 mW       | 2.40 (typ)      | open |
| power_stretch            | conversions, power_mw           | 1.0 mW       | 2.40 (typ)      | missed (stretch) |
| code_width               | lines, code_width_ps            | 13 to 32 ps  | 13.64 to 31.47  | met |
| segment40_sigma          | segment40, extracted, sigma     | 1.2 ps       | 0.98 (slow)     | met |
| segment320_sigma         | segment320, sigma               | 4 ps         | 2.40 (slow)     | met |
| readout                  | readout, readout_errors         | 0            | 0               | met |
| reset_time               | readout, reset_margin_ns        | 0 ns min     | 1.10 (slow)     | met |
| late_conversion          | late, late_errors               | 0            | 0               | met |
| model_missing_codes      | model, missing_codes            | 0            | 0               | met |
| model_dnl                | model, dnl_lsb                  | 0.9 LSB      | 0.897 (fast)    | met |
| model_dnl_stretch        | model, dnl_lsb                  | 0.6 LSB      | 0.897 (fast)    | missed (stretch) |
| model_inl                | model, inl_lsb                  | 1.2 LSB      | 0.85 (slow)     | met |
| histogram_dnl            | model, histogram_error_lsb      | 0.2 LSB      | 0.015 (fast)    | met |
| model_agreement          | lines, code_width_error_pct     | 5%           | 0.58 (slow)     | met |
| logic_bench              | logic, failures                 | 0            | 0               | met |
| logic_reset              | logic, unknown_outputs          | 0            | 0               | met |
| flow_routing             | flow, route_violations          | 0            | 0               | met |
| flow_setup               | flow, setup_slack_ns            | 0 ns min     | 0.270           | met |
| flow_hold                | flow, hold_slack_ns             | 0 ns min     | 0.097           | met |
| threshold_spacing        | lines, min_spacing_ps           | 10 ps min    | 7.04 (fast)     | open |
| systematic_dnl           | lines, dnl_lsb                  | 0.3 LSB      | 0.495 (fast)    | open |
| systematic_inl           | lines, inl_lsb                  | 0.5 LSB      | 0.484 (fast)    | met |
| threshold_spacing_ff_low | lines at ff, 1.08 V, 105 C      | 10 ps min    | 12.31           | met |
| systematic_dnl_ff_low    | lines at ff, 1.08 V, 105 C      | 0.3 LSB      | 0.29            | met |
| threshold_conversions    | thresholds, disagreements       | 0            | 0 (typ)         | met |
| code_width_ff_high       | lines at ff, 1.32 V, 105 C      | 13 to 32 ps  | 13.66           | met |
| encoder                  | encoder, encoder_errors         | 0            | 0               | met |
| reset_hold               | reset_driver, rb_delay_ps       | 200 ps min   | 393 (fast)      | met |
| line_reset_hold          | reset_driver, rl_delay_ps       | 200 ps min   | 565 (fast)      | met |
| reset_release            | reset_driver, rb_rise_ns        | 6.2 ns min   | 6.98 (fast)     | met |
| reset_after_inputs       | reset_driver, rb_rise_ns        | 6.6 ns min   | 6.98 (fast)     | met |
| reset_during_rst         | reset_driver, rb_rst_ok         | 1            | 1               | met |
| rst_interrupt            | conversions, interrupted_valid  | 0            | 0               | met |
| arm_hold                 | edge_buffer, held               | 1            | 1               | met |
| arm_clear                | edge_buffer, cleared            | 1            | 1               | met |

Every bench takes a threshold where its arbiter decides: START's side from
its pin to the fall of the latch node Q in a launch that START wins
everywhere, STOP's side from its pin to the fall of QB in one that STOP wins
everywhere, each arriving alone. The thresholds bench checks them with four
whole-core conversions 1.75 ps below and above thresholds 16 and 24 of the
lines deck at typical, which all read the thresholds' codes; direct
conversions put those two thresholds 0.5 to 0.8 ps and 1.2 to 1.4 ps below
the measured ones (design notes, note 2.36). A quarter of each segment's
resistor is rsil, whose rise with temperature offsets the receiver's falling
trip point, and the drivers are 8 x 1.88u, so that their share of the stage's
resistance, which moves with the process and the supply, is smaller; with the
MIMs fitted again on the latch outputs' thresholds, the code width holds 13
to 32 ps at ff, 1.32 V, 105 C (code_width_ff_high row) and at every corner,
at 9.8% more power (design notes, note 2.37).

The sigma rows use 30 fixed-seed mismatch samples at each corner. The 40 ps
row is met with those draws; on the segment before note 2.37, 120 samples at
cold gave 1.15 ps, close to its 1.2 ps (design notes, note 2.34). The late conversion (START 0.5 ns after
CLK, a 1050 ps interval, then a mid-scale conversion and one with STOP 300 ps
ahead) reads right at every corner, with 0.86 ns of capture slack at slow and
0.89 ns at cold. The drawn section passes its own configuration (zero DRC
errors, LVS match, stage-4 delta 26.37 to 59.96 ps against 26 to 64 ps). The
four planted faults (a MIM row slip in line 0, one stage of line 0 at line 1's
MIM, caught on the lines bench by the agreement row, a bin that wraps instead
of stopping, and a missing TopVia1 on the stage-1 MIM of the section) are
caught. The open rows and their attempts are in the design notes, section 4,
and on the pending list, so a run ends in SIGNOFF OPEN. The sign-off took 219
CPU minutes in the CI run of 07fa1aa (GNU time over `make signoff`, the stock
flow included), far over the 170 that a CI machine of two cores allows: the
thresholds bench, the stage deck's run with STOP alone beside every lines run
and in the model bench, and the lines run at ff, 1.32 V, 105 C (about 5
minutes) are what the runs of 9ed600e (173) did not have (design notes,
section 4.5, and the pending list). The crossing runs of `make
crossings` are recorded in `doc/crossings.rst`; they were made on the five
stop lines and have not been run again.

The corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 105 C), cold (ss,
1.08 V, -20 C) and fast (ff, 1.32 V, -20 C), with the resistor and capacitor
corners that go with them.

## 3. Use

The sign-off tool `signoff` is a tool this project needs: it must be on PATH,
with ngspice, xschem, Magic, KLayout, Icarus Verilog, Verilator with a C++
compiler, Yosys, OpenROAD, the
IHP SG13G2 kit under `$PDK_ROOT` and OpenROAD-flow-scripts with its
ihp-sg13g2 platform under `$FLOW_HOME`. Only a run whose last line reads SIGNOFF PASS is signed off. While
rows stand on the pending list, a run ends in SIGNOFF OPEN.

A quick conversion run at the typical corner netlists the cells, draws and
extracts the section, and simulates four conversions of the whole core, at
intervals of -40, 200, 440 and 1050 ps. The simulated time is reported every
30 s, and the codes (0, 10, 23 and 31) and function_errors follow. It took
2.5 minutes on one core from a clean clone:

    make conversion

The 16 conversions of the function rows, from -40 to 1050 ps, are run by the
target below, which took 8.4 minutes on one core. That bench reports no
simulated time, so only the elapsed time is printed. Its codes are printed
even while the power row is missed, and make then ends in an error:

    make conversion-full

The measurements read ngspice's raw files with their own reader,
`measure/raw.py`. spicelib 1.6.4 was tried in its place. It read every vector
of five bench files (conversions, readout and three lines runs) exactly as the
own reader does, and files with two plots. It read an ASCII file whose last
value (0.3) was cut to `3.00000000000000` as 3.0, however, accepted trailing
data and misnumbered variable lines, and raised IndexError, KeyError or
ValueError on damaged headers, so the own reader is kept.

The project's tests, then sign-off of every configuration in `signoff/`:

    make check

`.ci/run` runs the same, after it installs what it needs. `make layout`
draws the section into `build/layout`, and `make crossings` runs each block's
shortest bench at the crossing corners outside CI and writes
`doc/crossings.rst`. Further targets are listed in the following table; the
plot scripts need matplotlib (`python3 -m pip install matplotlib`).

| Target                 | What it runs |
|------------------------|--------------|
| `make logic`           | the self-checking bench and the reset test of the test-mode logic, in Icarus |
| `make flow`            | the stock OpenROAD flow of the test-mode logic, with its slack at the slow and fast corners |
| `make jitter`          | the segment jitter estimate from .noise, at typical |
| `make power-budget`    | the energy a conversion of each block, on its own supply branch, over four conversions at typical |
| `make model-sim`       | builds the model's sweep and histogram testbenches in Verilator; the sign-off needs them |
| `make lines-mc`        | the lines bench over the 20 fixed seeds and one model bench run (20 instances) at cold, slow and ff, 1.08 V, 105 C, outside CI; writes `doc/lines_mc.rst` and a plot |
| `make receiver-lag`    | the receiver lag and stage-delta ratios of each line at the four corners and at ff, 1.08 V, 105 C |
| `make model-instances` | 200 model instances at the cold corner; writes `doc/model_instances.rst` and two plots |
| `make plots`           | the layout plot, and the code width and histogram plots from the last sign-off run |

## 4. Layout of the repository

The folders of the project are listed in the following table.

| Folder      | Contents |
|-------------|----------|
| `cells/`    | xschem leaf cells with symbols, and line40_section |
| `layout/`   | Magic Tcl script of the drawn section |
| `spice/`    | hand-written SPICE: lines, parity gates, flops, Gray-to-binary, core |
| `benches/`  | ngspice decks, one per bench, and the stimulus shared by conversions_short and power_budget |
| `measure/`  | Python measurements that turn bench waveforms into figures |
| `rtl/`      | SystemVerilog: the encoding equations, the test-mode logic |
| `model/`    | timed model, its testbenches and the model bench's decks and command |
| `flow/`     | stock OpenROAD flow script and settings of the test-mode logic |
| `tests/`    | own tests: the measurements, the supply split of the core, the model bench's record-making code in two empty folders, the encoding proof, the logic benches; planted faults |
| `crossings/`| configuration of the crossing runs, outside CI |
| `scripts/`  | netlisting of the cells, the supply split of the core, the crossing runs, the logic run, plot generators |
| `signoff/`  | sign-off configuration, the locked limits and the pending list |
| `doc/`      | datasheet and its plots, design review findings, design notes, crossing record |
