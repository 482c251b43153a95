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
exactly one line fires at each code step. The Gray bits are captured on the
falling CLK edge and converted to binary after the flops. A code-density test
mode for production test is planned and not built yet.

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
RST ---------------------------+              |
```

Leaf cells (edge_buffer, segment_start, segment_stop, arbiter, reset_driver)
and the drawn section of line 0 (line40_section) are xschem schematics in
`cells/`. The levels above them are hand-written SPICE in `spice/`, with the
kit's sg13g2 standard cells for the parity gates, the flops and the
Gray-to-binary gates, simulated as transistors.

## 2. Results

The figures below come from `signoff run signoff/gadvin.toml` and the
`signoff sim` runs named in each row, all on the schematic netlists (nothing
is drawn or extracted yet). Rows that are not met stand in `signoff/pending`.

RESULTS_TABLE

## 3. Use

The sign-off tool `signoff` is a tool this project needs: it must be on PATH,
with ngspice, xschem, Icarus Verilog and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. While
rows stand on the pending list, a run ends in SIGNOFF OPEN.

One typical conversion run, which prints the 16 codes of the sweep from -40
to 1050 ps:

    make conversion

The project's tests, then sign-off of every configuration in `signoff/`:

    make check

`.ci/run` runs the same, after it installs what it needs.

## 4. Layout of the repository

The folders of the project are listed in the following table.

| Folder      | Contents |
|-------------|----------|
| `cells/`    | xschem leaf cells with symbols, and line40_section |
| `spice/`    | hand-written SPICE: lines, parity gates, flops, Gray-to-binary, core |
| `benches/`  | ngspice decks, one per bench |
| `measure/`  | Python measurements that turn bench waveforms into figures |
| `rtl/`      | SystemVerilog: the encoding equations |
| `tests/`    | own tests: the measurements, the encoding proof |
| `signoff/`  | sign-off configuration, the locked limits and the pending list |
| `doc/`      | design review findings and design notes |
